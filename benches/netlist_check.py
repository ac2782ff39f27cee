"""Parasitic capacitors in a drawn block's bench netlist."""

import re
from pathlib import Path

from model.spice import SimulationError, statements, subcircuits

VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_value(word):
    """A SPICE number with its scale letter; trailing unit letters are ignored, as ngspice does."""
    match = VALUE.match(word)
    if not match:
        raise SimulationError(f"{word!r} is not a SPICE number")
    scale = match.group(2)
    return float(match.group(1)) * (SCALE[scale.lower()] if scale else 1.0)


def read_netlist(path, within=()):
    """A netlist's text with every .include replaced by the file that it names.

    signoff hands a cell with a netlist key to the bench as an .include line, so
    the cell is only seen once the line is followed.
    """
    path = Path(path).resolve()
    if path in within:
        raise SimulationError(f"{path} includes itself")
    if not path.is_file():
        raise SimulationError(f"netlist {path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split(maxsplit=1)
        if words and words[0].lower() in (".include", ".inc"):
            if len(words) < 2:
                raise SimulationError(f"{path.name}: .include without a file")
            target = Path(words[1].strip().strip("\"'"))
            lines.append(read_netlist(target if target.is_absolute() else path.parent / target, within + (path,)))
        else:
            lines.append(line)
    return "\n".join(lines)


def parasitic_capacitors(netlist_text, cell):
    """Plain capacitors (C elements) of one subcircuit, as (name, node, node, farads).

    Kit capacitors such as the MIM are X instances and are not counted.
    """
    cells = subcircuits(netlist_text)
    if cell not in cells:
        raise SimulationError(f"the netlist has no subcircuit {cell}")
    found = []
    for line in statements(cells[cell]):
        words = line.split()
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise SimulationError(f"{cell}: capacitor without nodes and value: {line}")
        farads = spice_value(words[3])
        if not farads > 0:
            raise SimulationError(f"{cell}: capacitor of {words[3]}: {line}")
        found.append((words[0], words[1], words[2], farads))
    return found


def require_parasitics(netlist_text, cell):
    """The cell's parasitic capacitors; a cell with none is refused, as a schematic without wire loads."""
    found = parasitic_capacitors(netlist_text, cell)
    if not found:
        raise SimulationError(f"{cell} holds no parasitic capacitors: the bench got its schematic, "
                              f"not its extracted netlist")
    return found
