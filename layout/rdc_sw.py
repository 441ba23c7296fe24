import gdstk

from layout.draw import magic_devices, name_of, rect, shapes, via, write_block

RESISTOR = ("sky130_fd_pr__res_high_po_0p69", {"l": 25, "nx": 18, "guard": 1})
NMOS_VEXR = ("sky130_fd_pr__nfet_01v8_lvt", {"w": 2, "l": 0.15, "nf": 1, "guard": 1, "topc": 0, "botc": 1})
NMOS_VTH = ("sky130_fd_pr__nfet_01v8_lvt", {"w": 0.42, "l": 0.15, "nf": 1, "guard": 1, "topc": 0, "botc": 1})
PMOS_VEXR = ("sky130_fd_pr__pfet_01v8_lvt", {"w": 2, "l": 0.35, "nf": 2, "guard": 1, "topc": 0, "botc": 1})
PMOS_VTH = ("sky130_fd_pr__pfet_01v8_lvt", {"w": 0.42, "l": 0.35, "nf": 2, "guard": 1, "topc": 0, "botc": 1})
PMOS_GSEL = ("sky130_fd_pr__pfet_01v8_lvt", {"w": 0.42, "l": 0.35, "nf": 1, "guard": 1, "topc": 0, "botc": 1})

PORTS = ["vdda", "vssa", "vcm", "vhi", "vlo", "q", "qb", "gsel", "vexr", "vth"]

# halves from the outside in, each with the nets at the outer ends of its left and right bodies. The two
# bodies of a half are mirrored about the row centre, so every half has its centroid there.
HALVES = [
    ("xrh1", "vcm", "quarter_hi"),
    ("xrl1", "vcm", "quarter_lo"),
    ("xrh4", "vhi", "tap_hi2"),
    ("xrl4", "vlo", "tap_lo2"),
    ("xrh3", "tap_hi2", "tap_hi"),
    ("xrl3", "tap_lo2", "tap_lo"),
    ("xrh2", "tap_hi", "quarter_hi"),
    ("xrl2", "tap_lo", "quarter_lo"),
]
BODIES = [None] + [half for half, _, _ in HALVES] + [half for half, _, _ in reversed(HALVES)] + [None]

# switch row from left to right: device, source and drain nets, gate nets
SWITCHES = [
    (PMOS_VEXR, ["vhi", "vexr", "vlo"], ["qb", "q"]),
    (NMOS_VEXR, ["vhi", "vexr"], ["q"]),
    (NMOS_VEXR, ["vexr", "vlo"], ["qb"]),
    (NMOS_VTH, ["level_lo", "vth"], ["q"]),
    (NMOS_VTH, ["vth", "level_hi"], ["qb"]),
    (PMOS_VTH, ["level_lo", "vth", "level_hi"], ["qb", "q"]),
]

# the gsel row above it, each device over the switch of the same outline
LEVELS = [
    (PMOS_VTH, ["tap_lo", "level_lo", "tap_lo2"], ["gsel", "gselb"]),
    (NMOS_VTH, ["tap_lo", "level_lo"], ["gselb"]),
    (NMOS_VTH, ["level_lo", "tap_lo2"], ["gsel"]),
    (NMOS_VTH, ["tap_hi", "level_hi"], ["gselb"]),
    (NMOS_VTH, ["level_hi", "tap_hi2"], ["gsel"]),
    (PMOS_VTH, ["tap_hi", "level_hi", "tap_hi2"], ["gsel", "gselb"]),
]

# the gselb inverter between the rows, over the switch row's first two devices, each source tied to its own ring
INVERTER = [
    (PMOS_GSEL, ["vdda", "gselb"], ["gsel"]),
    (NMOS_VTH, ["gselb", "vssa"], ["gsel"]),
]

# met2 track levels, counted upward, over each row and under the dividers
SWITCH_LEVEL = {"vexr": 0, "vth": 0, "vhi": 1, "level_lo": 1, "vlo": 2, "level_hi": 2}
GSEL_LEVEL = {"level_lo": 0, "level_hi": 0, "tap_lo": 1, "tap_hi": 1, "tap_lo2": 2, "tap_hi2": 2}
DIVIDER_LEVEL = {"vcm": 0, "quarter_lo": 0, "vhi": 1, "tap_hi2": 1, "vlo": 2, "quarter_hi": 2, "tap_lo2": 3,
                 "tap_lo": 4, "tap_hi": 5}
LEFT_PORTS = ["vexr", "vlo", "vhi", "vcm"]

# met3 risers over the rows for the references, gsel and the threshold levels, and gselb's met1 join of its two tracks
RISER_X = {"vhi": 1.035, "vexr": 1.735, "vlo": 2.435, "gsel": 3.135, "gselb": 2.8, "level_lo": 7.0,
           "level_hi": 11.3}

# the dividers reach over the comparator beside the switches, so their tracks start above its 19.3 um
DIVIDER_FLOOR = 20.5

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
NWELL_SPACE = 1.27
PSDM_GAP = 0.38
BAND_GAP = 0.8
HEAD_CLEAR = 0.5
DUMMY_CLEAR = 0.7
RING_CLEAR = 0.35
GSEL_PIN_Y = 0.4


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


def riser(cell, x, y0, y1):
    rect(cell, "met3", x - TRACK / 2, min(y0, y1), x + TRACK / 2, max(y0, y1))


def arrange(cells, devices):
    """Left edges of a row's devices, the indices whose right ring side the next device shares, and the row's width."""
    edges, shared = [], []
    x = MARGIN
    for index, (spec, _, _) in enumerate(devices):
        cell = cells[name_of(*spec)]
        if index:
            previous = cells[name_of(*devices[index - 1][0])]
            x += gap(previous, cell)
            if previous is cell:
                shared.append(index - 1)
        edges.append(x)
        x += outline(cell)[2] - outline(cell)[0]
    return edges, shared, x + MARGIN


def place(body, cells, devices, edges, row_y):
    """Devices with their bottom edges on row_y, and their strips, gate pads and rings in the block's coordinates."""
    row = []
    for x, (spec, nets, gates) in zip(edges, devices):
        cell = cells[name_of(*spec)]
        dx = x - outline(cell)[0]
        dy = row_y - outline(cell)[1]
        body.add(gdstk.Reference(cell, (dx, dy)))
        strips, pads = mos_pins(cell)
        row.append({
            "strips": [(middle(box)[0] + dx, box[3] + dy, net) for box, net in zip(strips, nets)],
            "gates": [(middle(box)[0] + dx, box[1] + dy, net) for box, net in zip(pads, gates)],
            "ring": moved(ring(cell), dx, dy),
            "side": ring_side(cell),
            "top": outline(cell)[3] + dy,
        })
    return row


def gate_tracks(body, row, levels, reach=()):
    points = []
    for item in row:
        for x, y, net in item["gates"]:
            points.append((net, x))
            stub(body, x, y, levels[net])
    tracks(body, points, levels, reach)


def draw(folder):
    devices = [RESISTOR, PMOS_GSEL] + [device[0] for device in SWITCHES + LEVELS]
    cells = magic_devices({name_of(*spec): spec for spec in devices}, folder)
    body = gdstk.Cell("rdc_sw_body")

    # switch row, with the q track passing under the bottom sides of its rings
    qb_y = RAIL + 0.4
    q_y = qb_y + PORT_CLEAR
    edges, shared, width = arrange(cells, SWITCHES)
    row = place(body, cells, SWITCHES, edges, q_y - 0.3)
    left, right = row[0], row[-1]
    switch_y = max(item["ring"][3] for item in row) + RING_CLEAR
    switch_levels = {net: switch_y + level * PITCH for net, level in SWITCH_LEVEL.items()}
    switch_top = max(switch_levels.values())

    # inverter between the rows, its well clear of the switch row's
    inverter_gate_y = max(switch_top + PITCH, max(item["top"] for item in row) + NWELL_SPACE + 0.3)
    inverter = place(body, cells, INVERTER, [MARGIN, edges[1]], inverter_gate_y - 0.3)

    # gsel row over the switch row, with gselb under its rings and gsel under their bottom sides
    output_y = max(item["ring"][3] for item in inverter) + RING_CLEAR
    gselb_y = output_y + PITCH
    gsel_y = max(gselb_y + PITCH, max(item["top"] for item in inverter) + NWELL_SPACE + 0.3)
    levels = place(body, cells, LEVELS, edges, gsel_y - 0.3)
    level_y = max(item["ring"][3] for item in levels) + RING_CLEAR
    level_levels = {net: level_y + level * PITCH for net, level in GSEL_LEVEL.items()}
    strap_y = max(level_levels.values()) + PITCH
    divider_y = max(strap_y + BAND_GAP, DIVIDER_FLOOR)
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
    arc_top = arc_y + (len(HALVES) - 1) * PITCH
    height = arc_top + PAD / 2 + 0.3 + RAIL
    resistor_ring = moved(ring(resistor), shift_x, shift_y)
    full_width = max(width, outline(resistor)[2] + shift_x + MARGIN)

    # equal stubs on every body, dummies tied to the guard ring at both ends
    low_level = min(divider_levels.values())
    for x in columns:
        stub(body, x, bottom_y, low_level, terminal_width)
        stub(body, x, top_y, arc_top, terminal_width)
    half_side = ring_side(resistor) / 2
    for x in (columns[0], columns[-1]):
        via(body, x, resistor_ring[1] + half_side, "li", "met1")
        via(body, x, resistor_ring[3] - half_side, "li", "met1")

    # bodies of a half joined at the top, the widest pair highest
    pairs = {half: [c for c, name in enumerate(BODIES) if name == half] for half, _, _ in HALVES}
    nested = sorted(pairs, key=lambda half: pairs[half][1] - pairs[half][0])
    arc_levels = {half: arc_y + level * PITCH for level, half in enumerate(nested)}
    tracks(body, [(half, columns[c]) for half, pair in pairs.items() for c in pair], arc_levels)

    # outer ends of the halves on the divider tracks, the low taps dropping at the gsel row's first pmos
    # and the high taps down their own left bodies
    tap_lo_x, tap_lo2_x = levels[0]["strips"][0][0], levels[0]["strips"][2][0]
    ends = [(net, columns[pairs[half][side]]) for half, *nets in HALVES for side, net in enumerate(nets)]
    drops = {"tap_lo": tap_lo_x, "tap_lo2": tap_lo2_x}
    for net in ("tap_hi", "tap_hi2"):
        drops[net] = min(x for name, x in ends if name == net)
    divider_points = ends + [("vcm", vcm_x), ("tap_lo", tap_lo_x), ("tap_lo2", tap_lo2_x)]
    tracks(body, divider_points, divider_levels,
           [(net, RISER_X[net]) for net in ("vhi", "vlo")])

    # switch tracks
    switch_points = []
    for item in row:
        for x, y, net in item["strips"]:
            switch_points.append((net, x))
            stub(body, x, y, switch_levels[net])
    reach = [(net, RISER_X[net]) for net in ("vhi", "vexr", "vlo", "level_lo", "level_hi")]
    tracks(body, switch_points, switch_levels, reach)

    # gsel row tracks, and the taps from them up to the divider tracks
    level_points = []
    for item in levels:
        for x, y, net in item["strips"]:
            level_points.append((net, x))
            stub(body, x, y, level_levels[net])
    for net in ("tap_hi", "tap_hi2"):
        if all(abs(x - drops[net]) > PAD for name, x in level_points if name == net):
            level_points.append((net, drops[net]))
    tracks(body, level_points, level_levels, [(net, RISER_X[net]) for net in ("level_lo", "level_hi")])
    for net, x in drops.items():
        stub(body, x, level_levels[net], divider_levels[net])

    # threshold levels down to the switch row on met3
    for net in ("level_lo", "level_hi"):
        x = RISER_X[net]
        via(body, x, switch_levels[net], "met2", "met3")
        via(body, x, level_levels[net], "met2", "met3")
        riser(body, x, switch_levels[net], level_levels[net])

    # inverter: sources to their rings, drains on a track of their own that joins gselb above it
    output_points = []
    for item in inverter:
        ring_top = item["ring"][3] - item["side"] / 2
        for x, y, net in item["strips"]:
            if net == "gselb":
                output_points.append((net, x))
                stub(body, x, y, output_y)
            else:
                stub(body, x, y, ring_top)
                via(body, x, ring_top, "li", "met1")
    tracks(body, output_points, {"gselb": output_y}, [("gselb", RISER_X["gselb"])])
    gate_tracks(body, inverter, {"gsel": inverter_gate_y})
    via(body, RISER_X["gselb"], output_y, "met1", "met2")
    stub(body, RISER_X["gselb"], output_y, gselb_y)

    # gsel row gates, and gsel from the bottom edge to both gate tracks on met3
    gate_tracks(body, levels, {"gselb": gselb_y, "gsel": gsel_y}, [("gsel", RISER_X["gsel"])])
    via(body, RISER_X["gselb"], gselb_y, "met1", "met2")
    x = RISER_X["gsel"]
    for y in (GSEL_PIN_Y, inverter_gate_y, gsel_y):
        via(body, x, y, "met2", "met3")
    riser(body, x, GSEL_PIN_Y, gsel_y)
    ports = {"gsel": ("met2", rect(body, "met2", x - PORT / 2, 0, x + PORT / 2, GSEL_PIN_Y + PORT / 2))}

    # left ports, the references on met3 risers from the switch tracks, vcm on met1 from its divider track
    port_y = max(divider_levels.values()) + PORT_CLEAR
    for index, net in enumerate(LEFT_PORTS):
        y = port_y + index * PORT_PITCH
        if net == "vcm":
            x = vcm_x
            stub(body, x, divider_levels[net], y)
            via(body, x, y, "met1", "met2")
        else:
            x = RISER_X[net]
            via(body, x, switch_levels[net], "met2", "met3")
            if net in divider_levels:
                via(body, x, divider_levels[net], "met2", "met3")
            via(body, x, y, "met2", "met3")
            riser(body, x, switch_levels[net], y)
        ports[net] = ("met2", rect(body, "met2", 0, y - PORT / 2, x + PAD / 2, y + PORT / 2))

    # vth out to the right edge between the switch tracks and the inverter's
    vth_x = right["strips"][1][0]
    vth_y = switch_top + 2 * PITCH
    stub(body, vth_x, switch_levels["vth"], vth_y)
    via(body, vth_x, vth_y, "met1", "met2")
    ports["vth"] = ("met2", rect(body, "met2", vth_x - PAD / 2, vth_y - PORT / 2, width, vth_y + PORT / 2))

    # q and qb out to the right edge
    q_levels = {"q": q_y, "qb": qb_y}
    gate_tracks(body, row, q_levels, [(net, width - PAD / 2) for net in q_levels])
    for net, y in q_levels.items():
        ports[net] = ("met2", rect(body, "met2", width - PORT, y - PORT / 2, width, y + PORT / 2))

    # rails, with the left pmos rings tied up to vdda and the right ones to a strap across the rows
    ports["vssa"] = ("met1", rect(body, "met1", 0, 0, width, RAIL))
    ports["vdda"] = ("met1", rect(body, "met1", 0, height - RAIL, full_width, height))
    left_x = left["ring"][0] + left["side"] / 2
    right_x = right["ring"][2] - right["side"] / 2
    for item in (left, levels[0], inverter[0]):
        via(body, left_x, middle(item["ring"])[1], "li", "met1")
    for item in (right, levels[-1]):
        via(body, right_x, middle(item["ring"])[1], "li", "met1")
    stub(body, left_x, middle(left["ring"])[1], height - RAIL / 2)
    stub(body, right_x, middle(right["ring"])[1], strap_y)
    rect(body, "met2", left_x - PAD / 2, strap_y - TRACK / 2, right_x + PAD / 2, strap_y + TRACK / 2)
    for x in (left_x, right_x):
        via(body, x, strap_y, "met1", "met2")

    # shared nmos ring sides down to vssa, those of the gsel row and the inverter through the switch row's
    for index in shared:
        item = row[index]
        x = item["ring"][2] - item["side"] / 2
        low = item["ring"][1] + item["side"] / 2
        via(body, x, low, "li", "met1")
        stub(body, x, low, RAIL / 2)
        high = item["ring"][3] - item["side"] / 2
        top = levels[index]["ring"][1] + levels[index]["side"] / 2
        via(body, x, high, "li", "met1")
        via(body, x, top, "li", "met1")
        stub(body, x, high, top)
    tie = inverter[1]
    via(body, tie["ring"][2] - tie["side"] / 2, middle(tie["ring"])[1], "li", "met1")

    # divider guard ring to ground through the left dummy and the gsel row's ring below it
    landing = levels[1]["ring"][3] - levels[1]["side"] / 2
    via(body, columns[0], landing, "li", "met1")
    stub(body, columns[0], low_level, landing)

    return body, {name: ports[name] for name in PORTS}


if __name__ == "__main__":
    write_block("rdc_sw", draw)
