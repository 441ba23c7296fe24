"""Remove Magic's metal4-to-metal3 coupling through capm from an extracted netlist.

Magic's extraction with the kit's tech file does not treat capm as a shield, so wherever metal4 lies over
metal3 with capm between them it adds the metal4-metal3 overlap capacitance between the two plates of a
MIM capacitor, beside the device that the kit's model already counts. The term removed here is that
overlap area, taken from the GDS for each capm shape, times the tech file's metal4-metal3 area
capacitance. The fringe of the top plate's edge over the bottom plate (about 4 fF of the 55 fF that one
25 x 25 um unit shows alone) stays in the netlist.

Run as `python3 -m rdc.mim_plates GDS NETLIST --out NETLIST`.
"""

import argparse
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

from rdc import records

MET3 = (70, 20)
MET4 = (71, 20)
CAPM = (89, 44)
MIM = "sky130_fd_pr__cap_mim_m3_1"
TECH = Path("sky130A/libs.tech/magic/sky130A.tech")
AREA_RULE = re.compile(r"\s*defaultoverlap\s+allm4\s+metal4\s+allm3\s+metal3\s+([0-9.]+)\s*")

# shapes of one size group may differ by this share of their overlap area
SPREAD = 0.01


class PlateError(ValueError):
    """A GDS, tech file or netlist that can't give the term."""


def area_capacitance(tech=None):
    """Metal4-metal3 overlap capacitance of the tech file's default extraction style, in F/um2.

    The extract section gives each rule under a "variants" line; the default style is the variant ().
    """
    if tech is None:
        tech = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / TECH
    tech = Path(tech)
    if not tech.is_file():
        raise PlateError(f"{tech}: no such tech file")
    found, variants, extract = [], ["*"], False
    for line in tech.read_text(errors="replace").splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "extract":
            extract = True
        elif extract and words[0] == "end":
            break
        elif extract and words[0] == "variants":
            variants = "".join(words[1:]).split(",")
        elif extract:
            match = AREA_RULE.fullmatch(line)
            if match and ("()" in variants or variants == ["*"]):
                found.append(float(match.group(1)))
    if len(found) != 1:
        raise PlateError(f"{tech}: expected one metal4-metal3 overlap rule in the default style, found {len(found)}")
    return found[0] * 1e-18


def overlaps(gds):
    """{(short side, long side) of a capm rectangle in um: [metal4 and metal3 area over it in um2, ...]}."""
    gds = Path(gds)
    if not gds.is_file():
        raise PlateError(f"{gds}: no such GDS file")
    library = gdstk.read_gds(str(gds))
    tops = library.top_level()
    if len(tops) != 1:
        raise PlateError(f"{gds}: expected one top cell, found {len(tops)}")
    flat = tops[0].copy(tops[0].name + "_flat").flatten()

    def layer(key):
        return [polygon for polygon in flat.polygons if (polygon.layer, polygon.datatype) == key]

    metal3, metal4 = layer(MET3), layer(MET4)
    found = defaultdict(list)
    for capm in layer(CAPM):
        (x0, y0), (x1, y1) = capm.bounding_box()
        if abs(capm.area() - (x1 - x0) * (y1 - y0)) > 1e-6:
            raise PlateError(f"{gds}: a capm shape at ({x0:.3f}, {y0:.3f}) is not a rectangle")

        def near(polygons):
            return [p for p in polygons if p.bounding_box()[0][0] < x1 and p.bounding_box()[1][0] > x0
                    and p.bounding_box()[0][1] < y1 and p.bounding_box()[1][1] > y0]

        over = gdstk.boolean(gdstk.boolean(capm, near(metal4), "and"), near(metal3), "and")
        size = tuple(sorted((round(x1 - x0, 2), round(y1 - y0, 2))))
        found[size].append(sum(polygon.area() for polygon in over))
    if not found:
        raise PlateError(f"{gds}: no capm shape")
    return dict(found)


def spice_value(text):
    try:
        return records.spice_number(text)
    except ValueError:
        raise PlateError(f"{text!r} is not a capacitance") from None


def parse(netlist):
    """The netlist's lines, its MIM devices as (top, bottom, size), and its capacitors by line index."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise PlateError(f"{netlist}: no such netlist")
    lines = netlist.read_text().splitlines()
    devices, capacitors = [], {}
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        if words[0][0] in "Xx" and MIM in words:
            where = words.index(MIM)
            params = dict(word.split("=", 1) for word in words[where + 1:] if "=" in word)
            if where != 3 or not {"w", "l"} <= set(params):
                raise PlateError(f"{netlist}:{index + 1}: a MIM device needs two nodes, w and l: {line!r}")
            size = tuple(sorted((round(spice_value(params["w"]), 2), round(spice_value(params["l"]), 2))))
            devices.append((words[1], words[2], size))
        elif words[0][0] in "Cc":
            # magic marks a floating node with a trailing comment
            if len(words) > 4 and words[4].startswith("*"):
                words = words[:4]
            if len(words) != 4:
                raise PlateError(f"{netlist}:{index + 1}: expected C name node node value: {line!r}")
            capacitors[index] = (words[1], words[2], spice_value(words[3]))
    if not devices:
        raise PlateError(f"{netlist}: no {MIM} device")
    return lines, devices, capacitors


def terms(devices, areas, coefficient):
    """{frozenset of the two plate nets: capacitance to remove, F}."""
    counts = defaultdict(int)
    for _, _, size in devices:
        counts[size] += 1
    removed = defaultdict(float)
    for size, count in counts.items():
        if size not in areas:
            raise PlateError(f"no capm shape of {size[0]} x {size[1]} um in the GDS for {count} MIM devices")
        shapes = areas[size]
        if len(shapes) != count:
            raise PlateError(f"{count} MIM devices of {size[0]} x {size[1]} um, but {len(shapes)} capm shapes")
        if max(shapes) - min(shapes) > SPREAD * max(shapes):
            raise PlateError(f"capm shapes of {size[0]} x {size[1]} um differ in overlap ({min(shapes):.2f} to "
                             f"{max(shapes):.2f} um2), so a device's term is not known")
    for top, bottom, size in devices:
        if top == bottom:
            raise PlateError(f"a MIM device has both plates on {top}")
        removed[frozenset((top, bottom))] += areas[size][0] * coefficient
    return dict(removed)


def remove(netlist, gds, out, tech=None):
    """Write the netlist without the over-capm term and return {(net, net): (before, after)} in F."""
    lines, devices, capacitors = parse(netlist)
    removed = terms(devices, overlaps(gds), area_capacitance(tech))
    changed = {}
    for pair, amount in removed.items():
        found = [index for index, (a, b, _) in capacitors.items() if frozenset((a, b)) == pair]
        if len(found) != 1:
            raise PlateError(f"{netlist}: expected one capacitor between {' and '.join(sorted(pair))}, "
                             f"found {len(found)}")
        index = found[0]
        a, b, value = capacitors[index]
        if value < amount:
            raise PlateError(f"{netlist}: {a}-{b} holds {value * 1e15:.2f} fF, less than the "
                             f"{amount * 1e15:.2f} fF to remove")
        name = lines[index].split()[0]
        lines[index] = f"{name} {a} {b} {value - amount:.6g}"
        changed[tuple(sorted(pair))] = (value, value - amount)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    header = f"* {Path(netlist).name} without the metal4-metal3 term through capm, written by rdc/mim_plates.py"
    out.write_text("\n".join([header] + lines) + "\n")
    return changed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Remove the metal4-metal3 coupling through capm from a netlist.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--tech", type=Path)
    args = parser.parse_args(argv)
    try:
        changed = remove(args.netlist, args.gds, args.out, args.tech)
    except (PlateError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    total = 0.0
    for (a, b), (before, after) in sorted(changed.items()):
        total += before - after
        print(f"{a} {b}: {before * 1e15:.2f} fF, {after * 1e15:.2f} fF after removing {(before - after) * 1e15:.2f} fF")
    print(f"removed_ff = {total * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
