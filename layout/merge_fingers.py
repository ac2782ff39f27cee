"""Joins the fingers of an extracted netlist into one device each, for the loop benches."""

import re
import sys
from pathlib import Path

from benches.netlist_check import spice_value

SIZES = ("w", "l", "ad", "as", "pd", "ps")


def merge(text):
    """Magic writes each finger as a device of its own, which made the pump's benches 8 to 25
    times slower than its schematic. Fingers of one model, terminals, length and finger width
    become one device with nf fingers, their summed width, and the diffusion area and
    perimeter that each net got. Every other line passes unchanged."""
    lines, groups = [], {}
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        model = next((word for word in words if re.fullmatch(r"sky130_fd_pr__[np]fet\w*", word)), None)
        if not words or words[0][0] not in "xX" or model is None:
            lines.append(line)
            continue
        nets = words[1:words.index(model)]
        sizes = dict(re.findall(r"(\w+)=(\S+)", line))
        if len(nets) != 4 or set(sizes) != set(SIZES):
            raise ValueError(f"a transistor line that is not drain, gate, source, body and {', '.join(SIZES)}: {line}")
        drain, gate, source, body = nets
        sizes = {key: spice_value(value) for key, value in sizes.items()}
        key = (model, gate, body, frozenset((drain, source)), sizes["l"], sizes["w"])
        if key not in groups:
            groups[key] = {"name": words[0], "drain": drain, "source": source, "fingers": 0, "area": {}, "perimeter": {}}
            lines.append(key)
        group = groups[key]
        group["fingers"] += 1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + sizes[area]
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + sizes[perimeter]

    written = []
    for line in lines:
        if isinstance(line, str):
            written.append(line)
            continue
        model, gate, body, _, length, width = line
        group = groups[line]
        drain, source = group["drain"], group["source"]
        # a finger whose drain and source are one net puts both areas on it
        share = 2 if drain == source else 1
        written.append(f"{group['name']} {drain} {gate} {source} {body} {model} w={width * group['fingers']:.6g} l={length:.6g} "
                       f"nf={group['fingers']} ad={group['area'][drain] / share:.6g} as={group['area'][source] / share:.6g} "
                       f"pd={group['perimeter'][drain] / share:.6g} ps={group['perimeter'][source] / share:.6g}")
    return "\n".join(written) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    source, target = map(Path, argv[1:])
    if not source.is_file():
        sys.exit(f"{source} does not exist: run signoff extract first")
    text = source.read_text()
    if ".subckt" not in text.lower():
        sys.exit(f"{source} holds no subcircuit")
    target.write_text(merge(text))
    print(f"wrote {target}")


if __name__ == "__main__":
    main(sys.argv)
