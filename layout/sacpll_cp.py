"""Layout of the charge pump sacpll_cp, written to build/gds/sacpll_cp.gds."""

import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "circuits" / "sacpll_cp.spice"
OUTPUT = ROOT / "build" / "gds" / "sacpll_cp.gds"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "met2_label": (69, 5), "met2_pin": (69, 16), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "boundary": (235, 4),
}

# Finger pitch is the gate length plus one contacted source/drain stripe
STRIPE = 0.29
# Gap between separate diffusions in a row
ISLAND_GAP = 1.2
# Rail centre to diffusion edge, on the plain side and on the gate side
PLAIN_SIDE, GATE_SIDE = 0.6, 1.1
STRAP = 0.36
TRACK, TRACK_PITCH = 0.4, 0.8
STUB, STUB_SPACE = 0.4, 0.3
# rows start here, right of the supply risers
LEFT = 3.0
# least width of a device's straps, so that its stubs and those passing by fit
FOOTPRINT = 4.0
# MIM capacitors, left to right: the replica loop's pole, the idle node's reservoir, and the
# idle follower's Miller capacitor, whose bottom plate is idle rather than vss
CAPACITORS = ("xrepcap", "xidlecap", "xbufcomp")


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.stubs = []        # (net, x0, y0, x1, y1) on met3
        self.blocked = []      # met3 keep-out boxes

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        layer, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))

    def cuts(self, layer, size, space, x0, y0, x1, y1):
        """An array of square cuts centred in a box."""
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        pitch = size + space
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        left = (x0 + x1) / 2 - (columns - 1) * pitch / 2 - size / 2
        bottom = (y0 + y1) / 2 - (rows - 1) * pitch / 2 - size / 2
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)

    def label(self, text, x, y):
        layer, texttype = LAYERS["met2_label"]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=texttype))
        self.box("met2_pin", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


class Terminal:
    """A horizontal met2 strap that a stub can land on anywhere between x0 and x1."""

    def __init__(self, net, x0, x1, y):
        self.net, self.x0, self.x1, self.y = net, x0, x1, y


def contact_row(drawing, x0, x1, y, with_diffusion=None):
    """licon, li, mcon, met1 and via1 along a horizontal stripe centred at y, met2 strap on top."""
    if with_diffusion:
        drawing.box(with_diffusion, x0, y - 0.145, x1, y + 0.145)
    # the stripe is too thin for the tap to enclose a contact by 0.12 um across it, so the
    # ends keep that enclosure along it
    drawing.cuts("licon", 0.17, 0.17, x0 + 0.13, y - 0.085, x1 - 0.13, y + 0.085)
    drawing.box("li", x0, y - 0.17, x1, y + 0.17)
    drawing.cuts("mcon", 0.17, 0.19, x0 + 0.06, y - 0.085, x1 - 0.06, y + 0.085)
    drawing.box("met1", x0, y - 0.2, x1, y + 0.2)
    drawing.cuts("via1", 0.15, 0.35, x0 + 0.1, y - 0.075, x1 - 0.1, y + 0.075)
    drawing.box("met2", x0, y - STRAP / 2, x1, y + STRAP / 2)


def transistor(drawing, device, x0, edge, flip):
    """A fingered MOS with shared source/drain stripes, its gates joined by a contacted poly bar.

    edge is the diffusion's plain side; with flip the diffusion grows down and the gate bar is below.
    Returns the terminals: gate, drain and source straps."""
    width, length, fingers = device["w"] / device["nf"], device["l"], int(device["nf"])
    pitch = length + STRIPE
    x1 = x0 + fingers * pitch + STRIPE
    sign = -1 if flip else 1

    def y(distance):
        return edge + sign * distance

    n_type = device["model"].startswith("sky130_fd_pr__nfet")
    drawing.box("diff", x0, y(0), x1, y(width))
    drawing.box("nsdm" if n_type else "psdm", x0 - 0.125, y(-0.125), x1 + 0.125, y(width + 0.125))
    if device["model"].endswith("_lvt"):
        drawing.box("lvtn", x0 - 0.18, y(-0.18), x1 + 0.18, y(width + 0.18))

    # source/drain stripes, sources on even columns
    drain_y, source_y = (y(max(width - 0.22, width / 2 + 0.28)), y(min(0.22, width / 2 - 0.28))) if width < 1.2 else (y(width - 0.5), y(0.5))
    for column in range(fingers + 1):
        cx = x0 + column * pitch + STRIPE / 2
        drawing.cuts("licon", 0.17, 0.17, cx - 0.085, y(0.09), cx + 0.085, y(width - 0.09))
        drawing.box("li", cx - 0.085, y(0), cx + 0.085, y(width))
        drawing.cuts("mcon", 0.17, 0.19, cx - 0.085, y(0.07), cx + 0.085, y(width - 0.07))
        drawing.box("met1", cx - 0.13, y(0), cx + 0.13, y(width))
        strap_y = source_y if column % 2 == 0 else drain_y
        drawing.box("via1", cx - 0.075, strap_y - 0.075, cx + 0.075, strap_y + 0.075)
    # a narrow device gets longer straps, so that three stubs fit on it
    reach = max(0.0, (FOOTPRINT - (x1 - x0)) / 2)
    for strap_y in (drain_y, source_y):
        drawing.box("met2", x0 - reach, strap_y - STRAP / 2, x1 + reach, strap_y + STRAP / 2)

    # gates and the bar that joins them; poly contacts keep further from P
    # diffusion, whose implant they must clear
    offset = width + (0.19 if n_type else 0.235)
    first, last = x0 + STRIPE, x1 - STRIPE
    for finger in range(fingers):
        gx = x0 + STRIPE + finger * pitch
        drawing.box("poly", gx, y(-0.13), gx + length, y(offset + 0.25))
    bar = offset + 0.085
    drawing.box("poly", first, y(offset - 0.08), last, y(offset + 0.25))
    drawing.box("npc", first - 0.05, y(offset - 0.1), last + 0.05, y(offset + 0.27))
    drawing.cuts("licon", 0.17, 0.17, first + 0.05, y(bar) - 0.085, last - 0.05, y(bar) + 0.085)
    drawing.box("li", first - 0.03, y(bar) - 0.085, last + 0.03, y(bar) + 0.085)
    drawing.cuts("mcon", 0.17, 0.19, first + 0.06, y(bar) - 0.085, last - 0.06, y(bar) + 0.085)
    gate_y = y(offset + 0.25)
    drawing.box("met1", min(first, x0 + 0.1), y(offset - 0.03), max(last, x1 - 0.1), y(offset + 0.43))
    drawing.cuts("via1", 0.15, 0.35, min(first, x0 + 0.1) + 0.1, gate_y - 0.075, max(last, x1 - 0.1) - 0.1, gate_y + 0.075)
    drawing.box("met2", x0 - reach, gate_y - STRAP / 2, x1 + reach, gate_y + STRAP / 2)

    drain, gate, source = device["nets"][:3]
    ends = (x0 - reach, x1 + reach)
    return x1 + reach, [Terminal(gate, *ends, gate_y), Terminal(drain, *ends, drain_y), Terminal(source, *ends, source_y)]


def read_schematic(path):
    devices = {}
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].startswith("x"):
            continue
        values = {key: float(value) for key, value in re.findall(r"(\w+)=([\d.]+)", line.split("$")[0])}
        model = next(word for word in words if word.startswith("sky130_fd_pr__"))
        nets = words[1:words.index(model)]
        devices[words[0]] = {"model": model, "nets": nets, **values}
    return devices


def dummy(beside, devices, supply):
    """One finger of a neighbour's size with every terminal on the supply."""
    device = devices[beside]
    return {"model": device["model"], "nets": [supply] * 4, "w": device["w"] / device["nf"], "l": device["l"], "nf": 1}


def main():
    devices = read_schematic(SCHEMATIC)
    drawing = Drawing("sacpll_cp")

    # Rows from the bottom. Each entry is a device name, or ("dummy", neighbour).
    rows = [
        # DAC: the reference and every leg in one row and one orientation, so the
        # binary ratios see the same surroundings; dummies close both ends
        {"type": "n", "flip": False, "devices": [("dummy", "xbias"), "xbias", "xleg0", "xleg1", "xleg2", "xleg3",
                                                    "xleg4", "xleg5", "xleg6", ("dummy", "xleg6")]},
        # tail mirrors together, DAC bit switches beside them
        {"type": "n", "flip": False, "devices": ["xtaildiode", "xamptail", "xbuftail", "xbufsink", "xbit6", "xbit5",
                                                    "xbit4", "xbit3", "xbit2", "xbit1", "xbit0"]},
        # Down switches at the left end next to cp. The sink sits beside its replica
        # between dummies, and both pairs keep their twins side by side. The row is
        # flipped so that the dn and dnb gates face away from cp.
        {"type": "n", "flip": True, "devices": ["xdnon", "xdnidle", "xnrepsw", ("dummy", "xnsnk"), "xnsnk", "xnrep",
                                                   "xndiode", ("dummy", "xndiode"), "xampref", "xampin", "xbufin",
                                                   "xbufout"]},
        # Up switches at the left end above the down switches, loads beside them
        {"type": "p", "flip": False, "devices": ["xupon", "xupidle", "xprepsw", "xampload", "xampout", "xampdummy",
                                                    "xbufload", "xbufmirror", "xbufsrc"]},
        # PMOS mirror: the output source beside its replica, dummies at both ends
        {"type": "p", "flip": False, "devices": [("dummy", "xptail"), "xptail", "xpfeed", "xpref", "xpsrc", "xprep",
                                                    ("dummy", "xprep")]},
    ]

    # the sense resistor lies in the channel between the N and P rows, its cp end at the switches
    resistor_channel = 3
    # cp and the switch drives keep to their own channels
    channel_of = {"cp": 3, "up": 4, "upb": 4, "dn": 2, "dnb": 2, "replica": 3}
    draw(drawing, devices, rows, resistor_channel, channel_of)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("sacpll", unit=1e-6, precision=5e-9)
    library.add(drawing.cell)
    library.write_gds(OUTPUT)
    print(f"wrote {OUTPUT.relative_to(ROOT)}")


def draw(drawing, devices, rows, resistor_channel, channel_of):
    ports = SCHEMATIC.read_text().split(".subckt sacpll_cp")[1].splitlines()[0].split()
    supplies = {"n": "vss", "p": "vdd"}

    # widths and heights
    for row in rows:
        row["items"] = []
        for entry in row["devices"]:
            if isinstance(entry, tuple):
                row["items"].append(dummy(entry[1], devices, supplies[row["type"]]))
            else:
                row["items"].append(devices[entry])
        row["height"] = PLAIN_SIDE + max(item["w"] / item["nf"] for item in row["items"]) + GATE_SIDE

    # nets by channel, from where their terminals are, to size the channels
    def rough(row_index, flip, side):
        return row_index + (0.9 if (side == "gate") != flip else 0.5)

    spots = {}
    for index, row in enumerate(rows):
        for item in row["items"]:
            drain, gate, source = item["nets"][:3]
            for net, side in ((drain, "sd"), (gate, "gate"), (source, "sd")):
                spots.setdefault(net, []).append(rough(index, row["flip"], side))
    spots.setdefault("cp_sense", []).append(resistor_channel)
    spots.setdefault("cp", []).append(resistor_channel)
    spots.setdefault("replica", []).append(resistor_channel)
    channels = {index: [] for index in range(len(rows) + 1)}
    for net, places in spots.items():
        if net in supplies.values():
            continue
        if net not in channel_of:
            channel_of[net] = min(channels, key=lambda channel: (sum(abs(place - channel) for place in places), channel))
        channels[channel_of[net]].append(net)
    # cp keeps the track next to the resistor band, away from the channel's other nets
    for nets in channels.values():
        nets.sort(key=lambda net: (net != "cp", net))

    # vertical stack: channel, rail, row, rail, channel, ...
    y = 0.0
    channel_y, row_y = {}, []
    resistor_band = 3.0
    for index in range(len(rows) + 1):
        band = resistor_band if index == resistor_channel else 0.0
        start = y + 0.7
        channel_y[index] = {net: start + band + (at + 0.5) * TRACK_PITCH for at, net in enumerate(channels[index])}
        if index == resistor_channel:
            channel_y[index]["_resistor"] = start + band / 2
        y = start + band + len(channels[index]) * TRACK_PITCH + 0.7
        if index < len(rows):
            row_y.append(y)
            y += rows[index]["height"]

    # devices
    terminals = []
    right = 0.0
    for index, row in enumerate(rows):
        bottom = row_y[index]
        top = bottom + row["height"]
        x = LEFT
        for item in row["items"]:
            edge = top - PLAIN_SIDE if row["flip"] else bottom + PLAIN_SIDE
            span = item["nf"] * (item["l"] + STRIPE) + STRIPE
            x += max(0.0, (FOOTPRINT - span) / 2)
            x_end, found = transistor(drawing, item, x, edge, row["flip"])
            terminals.extend(found)
            x = x_end + ISLAND_GAP
        row["right"] = x - ISLAND_GAP + 1.0
        right = max(right, row["right"])

    # MIM capacitors side by side beyond the rows' right end, their plates over the top
    # rail of the last N row
    last_n = max(index for index, row in enumerate(rows) if row["type"] == "n")
    n_top = row_y[last_n] + rows[last_n]["height"]
    capacitors = []
    cap_x0 = right + 3.0
    for name in CAPACITORS:
        cap = devices[name]
        cap_y0 = n_top + 1.5
        plate = (cap_x0 - 1.0, n_top - 0.4, cap_x0 + cap["w"] + 0.5, cap_y0 + cap["l"] + 1.0)
        capacitors.append((cap, cap_x0, cap_y0, plate))
        cap_x0 = plate[2] + 4.5
    right_edge = capacitors[-1][3][2] + 4.0

    # rails: taps on both sides of every row, run out under the capacitor and
    # joined at both ends of the rows
    rails = {}
    for index, row in enumerate(rows):
        net = supplies[row["type"]]
        tap_implant = "psdm" if row["type"] == "n" else "nsdm"
        for rail_y in (row_y[index], row_y[index] + row["height"]):
            contact_row(drawing, 0.5, right_edge - 0.5, rail_y, with_diffusion="tap")
            drawing.box(tap_implant, 0.375, rail_y - 0.27, right_edge - 0.375, rail_y + 0.27)
            rails.setdefault(net, []).append(rail_y)
    for net, levels in rails.items():
        for x in (1.6, right - 0.4):
            stub(drawing, net, x, min(levels), max(levels))
            for level in levels[1:-1]:
                drawing.box("via2", x - 0.1, level - 0.1, x + 0.1, level + 0.1)
        drawing.label(net, 1.6, levels[0])
    p_rows = [index for index, row in enumerate(rows) if row["type"] == "p"]
    drawing.box("nwell", 0.0, row_y[p_rows[0]] - 0.6, right_edge, row_y[p_rows[-1]] + rows[p_rows[-1]]["height"] + 0.6)

    # bottom plates on vss to the rail below them, any other bottom plate down to its net's
    # track; top plates out to the right
    tongues, bottoms = [], []
    for cap, cap_x0, cap_y0, plate in capacitors:
        drawing.box("met3", *plate)
        drawing.box("capm", cap_x0, cap_y0, cap_x0 + cap["w"], cap_y0 + cap["l"])
        if cap["nets"][1] == "vss":
            drawing.cuts("via2", 0.2, 0.2, plate[0] + 0.2, n_top - 0.1, plate[2] - 0.2, n_top + 0.1)
        else:
            bottoms.append((cap["nets"][1], plate[0] + 0.4, plate[1] + 0.3))
        drawing.cuts("via3", 0.2, 0.2, cap_x0 + 0.3, cap_y0 + 0.3, cap_x0 + cap["w"] - 0.3, cap_y0 + cap["l"] - 0.3)
        drawing.box("met4", cap_x0 + 0.15, cap_y0 + 0.15, cap_x0 + cap["w"] - 0.15, cap_y0 + cap["l"] - 0.15)
        tongue_x = plate[2] + 2.0
        tongue_y = cap_y0 + cap["l"] / 2
        drawing.box("met4", cap_x0 + cap["w"] - 1.0, tongue_y - 0.5, tongue_x + 0.4, tongue_y + 0.5)
        drawing.box("via3", tongue_x - 0.1, tongue_y - 0.1, tongue_x + 0.1, tongue_y + 0.1)
        drawing.blocked.append((plate[0] - 1.5, plate[1] - 1.5, plate[2] + 1.5, plate[3] + 1.5))
        tongues.append((cap["nets"][0], tongue_x, tongue_y))

    # sense resistor, horizontal, cp end on the left
    resistor = devices["xsenseres"]
    ry = channel_y[resistor_channel]["_resistor"]
    head = 2.08
    rx0 = LEFT
    rx1 = rx0 + 2 * head + resistor["l"]
    half = resistor["w"] / 2
    drawing.box("poly", rx0, ry - half, rx1, ry + half)
    drawing.box("polyres", rx0 + head, ry - half, rx1 - head, ry + half)
    drawing.box("rpm", rx0 - 0.2, ry - half - 0.29, rx1 + 0.2, ry + half + 0.29)
    drawing.box("psdm", rx0 - 0.2, ry - half - 0.29, rx1 + 0.2, ry + half + 0.29)
    drawing.box("npc", rx0 - 0.095, ry - half - 0.095, rx1 + 0.095, ry + half + 0.095)
    for net, start in ((resistor["nets"][0], rx0), (resistor["nets"][1], rx1 - head)):
        inner = start + 0.08 if start == rx0 else start
        drawing.box("licon", inner, ry - 0.095, inner + 2.0, ry + 0.095)
        drawing.box("li", inner - 0.08, ry - half, inner + 2.08, ry + half)
        drawing.cuts("mcon", 0.17, 0.19, start + 0.1, ry - half + 0.07, start + head - 0.1, ry + half - 0.07)
        drawing.box("met1", start + 0.03, ry - half + 0.05, start + head - 0.03, ry + half - 0.05)
        drawing.cuts("via1", 0.15, 0.2, start + 0.2, ry - 0.075, start + head - 0.2, ry + 0.075)
        drawing.box("met2", start + 0.03, ry - STRAP / 2, start + head - 0.03, ry + STRAP / 2)
        terminals.append(Terminal(net, start + 0.03, start + head - 0.03, ry))

    # stubs: each terminal drops a met3 stub onto its net's track
    reach = {}
    for terminal in sorted(terminals, key=lambda t: (t.x1 - t.x0, t.x0)):
        if terminal.net in rails:
            nearest = min(rails[terminal.net], key=lambda level: abs(level - terminal.y))
            place_stub(drawing, terminal.net, terminal.x0, terminal.x1, terminal.y, nearest)
            continue
        track_y = channel_y[channel_of[terminal.net]][terminal.net]
        x = place_stub(drawing, terminal.net, terminal.x0, terminal.x1, terminal.y, track_y)
        low, high = reach.get(terminal.net, (x, x))
        reach[terminal.net] = (min(low, x), max(high, x))
    # each top plate's stub comes down from its tongue
    for net, tongue_x, tongue_y in tongues:
        stub(drawing, net, tongue_x, channel_y[channel_of[net]][net], tongue_y, via_top="via3")
        low, high = reach[net]
        reach[net] = (low, max(high, tongue_x))
    # a bottom plate is met3 itself, so its stub needs no via at the plate
    for net, x, plate_y in bottoms:
        stub(drawing, net, x, channel_y[channel_of[net]][net], plate_y, via_top=None)
        low, high = reach[net]
        reach[net] = (low, max(high, x))

    # tracks, and the port labels on them
    for net, (low, high) in reach.items():
        track_y = channel_y[channel_of[net]][net]
        if high - low < 1.0:
            low, high = (low + high) / 2 - 0.5, (low + high) / 2 + 0.5
        drawing.box("met2", low - 0.3, track_y - TRACK / 2, high + 0.3, track_y + TRACK / 2)
        if net in ports:
            drawing.label(net, (low + high) / 2, track_y)
    missing = [port for port in ports if port not in reach and port not in rails]
    if missing:
        sys.exit(f"ports with no track: {missing}")

    drawing.box("boundary", 0.0, 0.0, right_edge, y)


def stub(drawing, net, x, y0, y1, via_top="via2"):
    low, high = sorted((y0, y1))
    grow = max(0.2, (0.7 - (high - low)) / 2)
    low, high = low - grow, high + grow
    drawing.box("met3", x - STUB / 2, low, x + STUB / 2, high)
    drawing.box("via2", x - 0.1, y0 - 0.1, x + 0.1, y0 + 0.1)
    if via_top:
        drawing.box(via_top, x - 0.1, y1 - 0.1, x + 0.1, y1 + 0.1)
    drawing.stubs.append((net, x - STUB / 2, low, x + STUB / 2, high))


def place_stub(drawing, net, x0, x1, y, track_y):
    """The stub nearest the strap's middle whose met3 keeps clear of every other stub."""
    low, high = sorted((y, track_y))
    grow = max(0.2, (0.7 - (high - low)) / 2)
    middle = (x0 + x1) / 2
    steps = int((x1 - x0 - 0.6) / 0.1) // 2
    for step in sorted(range(-steps, steps + 1), key=abs):
        x = snap(middle + step * 0.1)
        box = (x - STUB / 2 - STUB_SPACE, low - grow - STUB_SPACE, x + STUB / 2 + STUB_SPACE, high + grow + STUB_SPACE)
        clashes = any(overlaps(box, rest) for _, *rest in drawing.stubs)
        if not clashes and not any(overlaps(box, keep) for keep in drawing.blocked):
            stub(drawing, net, x, y, track_y)
            return x
    sys.exit(f"no room for a stub of {net} between x = {x0:.2f} and {x1:.2f}")


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


if __name__ == "__main__":
    main()
