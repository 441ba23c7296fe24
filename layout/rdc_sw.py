import gdstk

from layout.draw import magic_devices, name_of, rect, shapes, via, write_block

RESISTOR = ("sky130_fd_pr__res_high_po_0p35", {"l": 25, "nx": 10, "guard": 1})
NMOS_VEXR = ("sky130_fd_pr__nfet_01v8_lvt", {"w": 2, "l": 0.15, "nf": 1, "guard": 1, "topc": 0, "botc": 1})
NMOS_VTH = ("sky130_fd_pr__nfet_01v8_lvt", {"w": 0.42, "l": 0.15, "nf": 1, "guard": 1, "topc": 0, "botc": 1})
PMOS_VEXR = ("sky130_fd_pr__pfet_01v8_lvt", {"w": 2, "l": 0.35, "nf": 2, "guard": 1, "topc": 0, "botc": 1})
PMOS_VTH = ("sky130_fd_pr__pfet_01v8_lvt", {"w": 0.42, "l": 0.35, "nf": 2, "guard": 1, "topc": 0, "botc": 1})

PORTS = ["vdda", "vssa", "vcm", "vhi", "vlo", "q", "qb", "vexr", "vth"]

# halves of the four units mirrored about the row centre (A1 B1 C1 D1 D2 C2 B2 A2), so every unit has its centroid there
BODIES = [None, "xrh1", "xrh2", "xrl1", "xrl2", "xrl2", "xrl1", "xrh2", "xrh1", None]
UNIT_ENDS = {"xrh1": ("vcm", "tap_hi"), "xrh2": ("tap_hi", "vhi"), "xrl1": ("vcm", "tap_lo"), "xrl2": ("tap_lo", "vlo")}

# switch row from left to right: device, source and drain nets, gate nets
SWITCHES = [
    (PMOS_VEXR, ["vhi", "vexr", "vlo"], ["qb", "q"]),
    (NMOS_VEXR, ["vhi", "vexr"], ["q"]),
    (NMOS_VEXR, ["vexr", "vlo"], ["qb"]),
    (NMOS_VTH, ["tap_lo", "vth"], ["q"]),
    (NMOS_VTH, ["vth", "tap_hi"], ["qb"]),
    (PMOS_VTH, ["tap_lo", "vth", "tap_hi"], ["qb", "q"]),
]

# met2 track levels, counted upward, over the switches and under the dividers
SWITCH_LEVEL = {"vexr": 0, "vth": 0, "vhi": 1, "tap_lo": 1, "vlo": 2, "tap_hi": 2}
DIVIDER_LEVEL = {"vcm": 0, "tap_lo": 0, "vlo": 1, "vhi": 2, "tap_hi": 3}
LEFT_PORTS = ["vexr", "vlo", "vhi", "vcm"]

PITCH = 0.5
TRACK = 0.3
STUB = 0.23
PAD = 0.32
RAIL = 1.0
PORT = 0.5
PORT_CLEAR = 1.6
PORT_PITCH = 2.0
MARGIN = 0.2
NWELL_TO_TAP = 0.34
PSDM_GAP = 0.38
BAND_GAP = 0.8
HEAD_CLEAR = 0.5
DUMMY_CLEAR = 0.7


def moved(box, x, y):
    return (box[0] + x, box[1] + y, box[2] + x, box[3] + y)


def middle(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def outline(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return (x0, y0, x1, y1)


def ring(cell):
    boxes = shapes(cell, "tap")
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def ring_side(cell):
    left = min(shapes(cell, "tap"), key=lambda box: (box[0], box[1] - box[3]))
    return left[2] - left[0]


def gap(left, right):
    if left is right:
        # equal nmos cells share one side of their tap rings
        return -(2 * (ring(left)[0] - outline(left)[0]) + ring_side(left))
    nmos = [cell for cell in (left, right) if not shapes(cell, "nwell")]
    if len(nmos) == 2:
        return PSDM_GAP
    return NWELL_TO_TAP - (ring(nmos[0])[0] - outline(nmos[0])[0])


def mos_pins(cell):
    """Source and drain strips and gate pads of a generated MOSFET, each from left to right."""
    metal = shapes(cell, "met1")
    top = max(box[3] for box in metal)
    strips = sorted((box for box in metal if box[3] == top), key=middle)
    pads = sorted((box for box in metal if box[3] < top), key=middle)
    return strips, pads


def stub(cell, x, y0, y1, width=STUB):
    rect(cell, "met1", x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def tracks(cell, points, levels, reach=()):
    """A met2 track for each net on its level, with a via at every (net, x) of points, reaching out to those of reach."""
    spans = {}
    for net, x in list(points) + list(reach):
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net, (low, high) in spans.items():
        rect(cell, "met2", low - PAD / 2, levels[net] - TRACK / 2, high + PAD / 2, levels[net] + TRACK / 2)
    for net, x in points:
        via(cell, x, levels[net], "met1", "met2")


def draw(folder):
    specs = {name_of(*spec): spec for spec in [RESISTOR] + [switch[0] for switch in SWITCHES]}
    cells = magic_devices(specs, folder)
    body = gdstk.Cell("rdc_sw_body")

    # switch row, with the q track passing under the bottom sides of its rings
    qb_y = RAIL + 0.4
    q_y = qb_y + PORT_CLEAR
    row_y = q_y - 0.3
    row = []
    shared = []
    x = MARGIN
    for index, (spec, nets, gates) in enumerate(SWITCHES):
        cell = cells[name_of(*spec)]
        if index:
            previous = cells[name_of(*SWITCHES[index - 1][0])]
            x += gap(previous, cell)
            if previous is cell:
                shared.append(index - 1)
        dx = x - outline(cell)[0]
        dy = row_y - outline(cell)[1]
        body.add(gdstk.Reference(cell, (dx, dy)))
        strips, pads = mos_pins(cell)
        row.append({
            "strips": [(middle(box)[0] + dx, box[3] + dy, net) for box, net in zip(strips, nets)],
            "gates": [(middle(box)[0] + dx, box[1] + dy, net) for box, net in zip(pads, gates)],
            "ring": moved(ring(cell), dx, dy),
            "side": ring_side(cell),
        })
        x += outline(cell)[2] - outline(cell)[0]
    width = x + MARGIN
    left, right = row[0], row[-1]
    switch_y = max(item["ring"][3] for item in row) + 0.35
    switch_levels = {net: switch_y + level * PITCH for net, level in SWITCH_LEVEL.items()}
    divider_y = max(switch_levels.values()) + BAND_GAP
    divider_levels = {net: divider_y + level * PITCH for net, level in DIVIDER_LEVEL.items()}

    # divider row beside the riser of vcm
    resistor = cells[name_of(*RESISTOR)]
    vhi_x, vexr_x, vlo_x = (strip[0] for strip in left["strips"])
    vcm_x = 2 * vlo_x - vexr_x
    bodies = sorted(shapes(resistor, "poly"), key=middle)
    terminals = shapes(resistor, "met1")
    terminal_width = terminals[0][2] - terminals[0][0]
    shift_x = vcm_x + DUMMY_CLEAR - middle(bodies[0])[0]
    shift_y = max(divider_levels.values()) + HEAD_CLEAR - min(box[1] for box in terminals)
    body.add(gdstk.Reference(resistor, (shift_x, shift_y)))
    columns = [middle(box)[0] + shift_x for box in bodies]
    bottom_y = min(box[1] for box in terminals) + shift_y
    top_y = max(box[3] for box in terminals) + shift_y
    arc_y = top_y + HEAD_CLEAR
    arc_top = arc_y + (len(UNIT_ENDS) - 1) * PITCH
    height = arc_top + PAD / 2 + 0.3 + RAIL

    # equal stubs on every body, dummies tied to the guard ring at both ends
    low_level = min(divider_levels.values())
    for x in columns:
        stub(body, x, bottom_y, low_level, terminal_width)
        stub(body, x, top_y, arc_top, terminal_width)
    resistor_ring = moved(ring(resistor), shift_x, shift_y)
    half_side = ring_side(resistor) / 2
    for x in (columns[0], columns[-1]):
        via(body, x, resistor_ring[1] + half_side, "li", "met1")
        via(body, x, resistor_ring[3] - half_side, "li", "met1")

    # halves joined at the top, the widest pair highest
    halves = {unit: [c for c, name in enumerate(BODIES) if name == unit] for unit in UNIT_ENDS}
    nested = sorted(UNIT_ENDS, key=lambda unit: halves[unit][1] - halves[unit][0])
    arc_levels = {unit: arc_y + level * PITCH for level, unit in enumerate(nested)}
    tracks(body, [(unit, columns[c]) for unit, pair in halves.items() for c in pair], arc_levels)

    # outer ends of the units on the divider tracks
    tap_lo_x, vth_x, tap_hi_x = (strip[0] for strip in right["strips"])
    divider_points = [(UNIT_ENDS[unit][end], columns[pair[end]]) for unit, pair in halves.items() for end in (0, 1)]
    divider_points += [("vhi", vhi_x), ("vlo", vlo_x), ("vcm", vcm_x), ("tap_lo", tap_lo_x), ("tap_hi", tap_hi_x)]
    tracks(body, divider_points, divider_levels)

    # switch tracks
    switch_points = []
    for item in row:
        for x, y, net in item["strips"]:
            switch_points.append((net, x))
            stub(body, x, y, switch_levels[net])
    tracks(body, switch_points, switch_levels)

    # risers from the outer pmos cells to the ports and divider tracks
    port_y = max(divider_levels.values()) + PORT_CLEAR
    risers = {"vhi": vhi_x, "vexr": vexr_x, "vlo": vlo_x, "vcm": vcm_x}
    ports = {}
    for index, net in enumerate(LEFT_PORTS):
        y = port_y + index * PORT_PITCH
        x = risers[net]
        stub(body, x, divider_levels[net] if net == "vcm" else switch_levels[net], y)
        via(body, x, y, "met1", "met2")
        ports[net] = ("met2", rect(body, "met2", 0, y - PORT / 2, x + PAD / 2, y + PORT / 2))
    for net, x in (("tap_lo", tap_lo_x), ("tap_hi", tap_hi_x)):
        stub(body, x, switch_levels[net], divider_levels[net])
    stub(body, vth_x, switch_levels["vth"], port_y)
    via(body, vth_x, port_y, "met1", "met2")
    ports["vth"] = ("met2", rect(body, "met2", vth_x - PAD / 2, port_y - PORT / 2, width, port_y + PORT / 2))

    # gate tracks out to the right edge
    gate_levels = {"q": q_y, "qb": qb_y}
    gate_points = []
    for item in row:
        for x, y, net in item["gates"]:
            gate_points.append((net, x))
            stub(body, x, y, gate_levels[net])
    tracks(body, gate_points, gate_levels, [(net, width - PAD / 2) for net in gate_levels])
    for net, y in gate_levels.items():
        ports[net] = ("met2", rect(body, "met2", width - PORT, y - PORT / 2, width, y + PORT / 2))

    # rails and well ties
    ports["vssa"] = ("met1", rect(body, "met1", 0, 0, width, RAIL))
    ports["vdda"] = ("met1", rect(body, "met1", 0, height - RAIL, width, height))
    for x, item in ((left["ring"][0] + left["side"] / 2, left), (right["ring"][2] - right["side"] / 2, right)):
        y = middle(item["ring"])[1]
        via(body, x, y, "li", "met1")
        stub(body, x, y, height - RAIL / 2)
    for index in shared:
        item = row[index]
        x = item["ring"][2] - item["side"] / 2
        y = item["ring"][1] + item["side"] / 2
        via(body, x, y, "li", "met1")
        stub(body, x, y, RAIL / 2)

    # divider guard ring to ground through the left dummy and the ring below it
    landing = row[1]["ring"][3] - row[1]["side"] / 2
    via(body, columns[0], landing, "li", "met1")
    stub(body, columns[0], low_level, landing, terminal_width)

    return body, {name: ports[name] for name in PORTS}


if __name__ == "__main__":
    write_block("rdc_sw", draw)
