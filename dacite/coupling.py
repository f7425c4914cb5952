# ----------------------------------------------------------------------
# coupling.py   extracted coupling into NF and VL
# ----------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

CELL = "dac_core"
VICTIMS = ("NF", "VL")
SOURCES = ("XDRV", "ODRV", "VP")
GATES = ("G1", "G1D", "G1H", "G2", "G2D", "G2H", "G3", "G3D", "G4", "G4D")

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?", re.I)


class NetlistError(ValueError):
    """A netlist that is missing, garbled or lacks the cell or a net."""


def value(text):
    """A SPICE number with its scale suffix, in farads."""
    match = NUMBER.fullmatch(text.removeprefix("c=").removeprefix("C="))
    if not match:
        raise NetlistError(f"cannot read the capacitance {text!r}")
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


def cell_lines(path, cell=CELL):
    """The joined lines of one .subckt of a netlist file."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line)
    inside, body = False, []
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            if inside or body:
                raise NetlistError(f"{path}: .subckt {cell} appears twice")
            inside, body = True, [line]
        elif inside:
            body.append(line)
            if words[0].lower() == ".ends":
                inside = False
    if not body:
        raise NetlistError(f"{path}: no .subckt {cell}")
    if inside:
        raise NetlistError(f"{path}: .subckt {cell} has no .ends")
    return body


def capacitors(lines):
    """(net, net, farads) of every capacitor element of the cell."""
    found = []
    for line in lines[1:-1]:
        words = line.split()
        if words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise NetlistError(f"capacitor line with too few fields: {line}")
        found.append((words[1].upper(), words[2].upper(), value(words[3])))
    return found


def coupling(found, one, other):
    """Total capacitance between two nets, in either order."""
    pair = {one, other}
    return sum(farads for a, b, farads in found if {a, b} == pair)


def coupling_figures(lines):
    """Coupling in aF into each victim from each source and each gate line,
    and the worst gate line."""
    nets = set(lines[0].upper().split()[2:])
    missing = [net for net in (*VICTIMS, *SOURCES, *GATES) if net not in nets]
    if missing:
        raise NetlistError(f"the cell has no port {', '.join(missing)}")
    found = capacitors(lines)
    if not found:
        raise NetlistError("the cell holds no capacitor: it is not an extracted netlist")

    figures = {}
    for victim in VICTIMS:
        for source in SOURCES:
            figures[f"{source.lower()}_{victim.lower()}_af"] = coupling(found, source, victim) * 1e18
    for victim in VICTIMS:
        gates = {gate: coupling(found, gate, victim) * 1e18 for gate in GATES}
        for gate, attofarads in gates.items():
            figures[f"{gate.lower()}_{victim.lower()}_af"] = attofarads
        figures[f"gate_{victim.lower()}_af"] = max(gates.values())
    return figures


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        print("error: SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    try:
        figures = coupling_figures(cell_lines(netlist))
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
