"""Couplings of the threshold and the summing node, in fF, from Magic's flat netlist of the core.

Every C element of the netlist is wiring capacitance. An X instance of a kit capacitor (sky130_fd_pr__cap_*,
the MIM units) is a device, and the nets on its other terminals are the plates of sen_sum's own devices
(cbot in the core). A C element between sen_sum and such a plate is Magic's metal4-to-metal3 coupling
through capm, which repeats part of the device, so it is printed on its own (sen_sum_cbot_ff) and left out
of sen_sum_other_ff. Capacitance between sen_sum and the op-amp's nets (tail, mirror) is wiring too, since
Magic writes no device capacitance as a C element, and it counts.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from rdc import records

CAPACITOR_DEVICE = re.compile(r"sky130_fd_pr__cap_", re.IGNORECASE)
NEEDED = ("vth", "vdda", "sen_sum")


class NetlistError(ValueError):
    """The netlist is missing, garbled, or lacks a net that a figure needs."""


def value_of(word):
    return records.spice_number(word)


def net_name(node):
    """The core's net of a node: the node itself, or its last part under an instance path (x1/vth, x1.vth)."""
    return re.split(r"[/.]", node.lower())[-1]


def statements(text):
    """Lines with continuations joined and comments dropped, as (line number, text)."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]", " " + line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number}: a continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))
    return joined


def scope(lines, cell):
    """The statements of subcircuit cell, or of the top level in a netlist without subcircuits."""
    inside, top, depth, current, names = [], [], 0, None, set()
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            depth += 1
            if depth == 1:
                current = words[1].lower()
                names.add(current)
        elif keyword == ".ends":
            if depth == 0:
                raise NetlistError(f"line {number}: .ends without .subckt")
            depth -= 1
        elif depth == 0:
            top.append((number, line))
        elif depth == 1 and current == cell.lower():
            inside.append((number, line))
    if depth:
        raise NetlistError(".subckt without .ends")
    if not names:
        return top
    if cell.lower() not in names:
        raise NetlistError(f"no subcircuit {cell}")
    return inside


def read(path, cell="rdc_core"):
    """Wiring capacitors as (net, net, farad), the terminal nets of each capacitor device, and every net seen."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    capacitors, devices, nets = [], [], set()
    for number, line in scope(statements(path.read_text(errors="replace")), cell):
        words = line.split()
        kind = words[0][0].lower()
        if kind == ".":
            continue
        if kind == "c":
            if len(words) != 4:
                raise NetlistError(f"{path}:{number}: a capacitor needs two nodes and a value: {line[:80]!r}")
            try:
                farad = value_of(words[3])
            except ValueError:
                raise NetlistError(f"{path}:{number}: {words[3]!r} is not a capacitance") from None
            first, second = net_name(words[1]), net_name(words[2])
            capacitors.append((first, second, farad))
            nets.update((first, second))
        elif kind == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise NetlistError(f"{path}:{number}: an instance needs nodes and a model: {line[:80]!r}")
            terminals = [net_name(node) for node in nodes[:-1]]
            nets.update(terminals)
            if CAPACITOR_DEVICE.match(nodes[-1]):
                devices.append(terminals)
        elif not kind.isalpha() or len(words) < 3:
            raise NetlistError(f"{path}:{number}: not a netlist line: {line[:80]!r}")
    if not capacitors:
        raise NetlistError(f"{path}: no capacitors in {cell}")
    return capacitors, devices, nets


def between(capacitors, first, second):
    return sum(farad for a, b, farad in capacitors if {a, b} == {first, second} and a != b)


def figures(capacitors, devices, nets):
    """The printed figures in fF, by name."""
    for net in NEEDED:
        if net not in nets:
            raise NetlistError(f"no net {net}")
    plates = {net for terminals in devices if "sen_sum" in terminals for net in terminals} - {"sen_sum"}
    if not plates:
        raise NetlistError("no capacitor device on sen_sum, so this is not the integrator")

    found = {"vth_vdda_ff": between(capacitors, "vth", "vdda") * 1e15}
    for plate in sorted(plates):
        found[f"sen_sum_{plate}_ff"] = between(capacitors, "sen_sum", plate) * 1e15
    others = {}
    for a, b, farad in capacitors:
        if "sen_sum" in (a, b) and a != b:
            other = b if a == "sen_sum" else a
            if other not in plates:
                others[other] = others.get(other, 0) + farad
    for net in sorted(others):
        found[f"sen_sum_to_{re.sub(r'[^a-z0-9_]', '_', net)}_ff"] = others[net] * 1e15
    found["sen_sum_other_ff"] = sum(others.values()) * 1e15
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Couplings of vth and sen_sum in an extracted core netlist.")
    parser.add_argument("netlist", nargs="?", type=Path, help="Magic's flat netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--cell", default="rdc_core", help="subcircuit that holds the core")
    args = parser.parse_args(argv)

    path = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    try:
        if not path:
            raise NetlistError("no netlist given and SIGNOFF_NETLIST is not set")
        found = figures(*read(path, args.cell))
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
