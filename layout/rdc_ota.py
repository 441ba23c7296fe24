import math

import gdstk

from layout import draw as paint

NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"

DEVICES = {
    "unit": (NFET, {"w": 3.5, "l": 1, "nf": 1, "guard": 0, "botc": 0}),
    # matched groups carry a dummy finger at each end of their diffusion
    "pair": (NFET_LVT, {"w": 6, "l": 1, "nf": 6, "guard": 0}),
    "load": (PFET_LVT, {"w": 5, "l": 0.75, "nf": 6, "guard": 0, "topc": 0}),
    "source": (PFET_LVT, {"w": 8, "l": 2, "nf": 10, "guard": 0, "topc": 0}),
    "stack_p1": (PFET_LVT, {"w": 6, "l": 0.75, "nf": 1, "guard": 0, "topc": 0}),
    "own_well": (PFET_LVT, {"w": 4, "l": 0.5, "nf": 1, "guard": 1}),
    "out_p": (PFET_LVT, {"w": 6, "l": 0.75, "nf": 6, "guard": 0, "topc": 0}),
    "out_n": (NFET_LVT, {"w": 3.5, "l": 0.5, "nf": 6, "guard": 0, "botc": 0}),
    "control_n": (NFET_LVT, {"w": 3.5, "l": 0.5, "nf": 1, "guard": 0, "botc": 0}),
    "rc": ("sky130_fd_pr__res_high_po_1p41", {"l": 24, "guard": 1}),
    "cc": ("sky130_fd_pr__cap_mim_m3_1", {"w": 25, "l": 22}),
}

WIDTH = 41.4
HEIGHT = 33.0
RAIL = 1.2
WIRE = 0.3
PORT = 0.5

UNITS = ["dummy", "sink_stack", "sink_ref", "sink_float1", "sink_float2",
         "tail1", "tail2", "diode", "tail3", "tail4", "dummy"]
UNIT_PITCH = 2.3
UNIT_Y = 4.7

TAIL_Y = 2.6
GATE_P_Y = 4.6
MIRROR_Y = 6.6
GATE_N_X = 31.3
GATE_P_X = 31.85
MIRROR_X = 32.65
OUT_Y = 14.3

RC_X, RC_Y = 29.0, 15.45
CC_X, CC_Y = 13.73, 19.5
PAIR_X = 35.415
OUTPUT_X = 37.0
LOAD_X = 37.2
SOURCE_X = 13.85
DUMMY_TIE = 0.3


def middle(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def moved(boxes, x, y):
    return [(x0 + x, y0 + y, x1 + x, y1 + y) for x0, y0, x1, y1 in boxes]


class Device:
    """A kit device placed with its diffusion bottom at a given height, and its met1 terminals in body coordinates."""

    def __init__(self, body, cell, x, bottom):
        diffusion = paint.shapes(cell, "diff")[0]
        y = bottom - diffusion[1]
        body.add(gdstk.Reference(cell, (x, y)))
        self.cell, self.origin = cell, (x, y)
        boxes = moved(paint.shapes(cell, "met1"), x, y)
        self.columns = sorted(box for box in boxes if box[3] - box[1] > 1)
        pads = [box for box in boxes if box[3] - box[1] <= 1]
        self.top = sorted(box for box in pads if box[1] > y)
        self.bottom = sorted(box for box in pads if box[3] < y)
        self.x = [middle(box)[0] for box in self.columns]
        self.low, self.high = bottom, bottom + diffusion[3] - diffusion[1]

    def implant(self, layer):
        return moved(paint.shapes(self.cell, layer), *self.origin)


def contact(cell, x, y, lower, upper):
    # centres on the 0.01 um grid keep every cut its size after snapping
    paint.via(cell, round(x, 2), round(y, 2), lower, upper)


def bridge(cell, column, pad):
    if pad[1] > column[3]:
        paint.rect(cell, "met1", column[0], column[3] - 0.1, column[2], pad[3])
    else:
        paint.rect(cell, "met1", column[0], pad[1], column[2], column[1] + 0.1)
    paint.rect(cell, "met1", min(column[0], pad[0]), pad[1], max(column[2], pad[2]), pad[3])


def strip(cell, pads):
    paint.rect(cell, "met1", pads[0][0], pads[0][1], pads[-1][2], pads[-1][3])


def extend(cell, column, y):
    paint.rect(cell, "met1", column[0], min(y, column[1]), column[2], max(y, column[3]))


def implant(cell, layer, devices):
    # one box over the row, because implants of neighbours closer than 0.38 um must merge
    boxes = [box for device in devices for box in device.implant(layer)]
    paint.rect(cell, layer, min(box[0] for box in boxes), min(box[1] for box in boxes),
               max(box[2] for box in boxes), max(box[3] for box in boxes))


def tap_row(cell, kind, x0, x1, y, skip=None):
    paint.rect(cell, "tap", x0, y - 0.205, x1, y + 0.205)
    paint.rect(cell, "psdm" if kind == "p" else "nsdm", x0 - 0.13, y - 0.335, x1 + 0.13, y + 0.335)
    paint.rect(cell, "li", x0, y - 0.205, x1, y + 0.205)
    count = int((x1 - x0 - 0.4) / 0.5)
    start = round((x0 + x1) / 2 - (count - 1) * 0.25, 2)
    for i in range(count):
        x = start + i * 0.5
        if skip and skip[0] < x < skip[1]:
            continue
        paint.rect(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        paint.rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def port_box(body, ports, name, box):
    ports[name] = ("met2", tuple(paint.rect(body, "met2", *box)))


def draw_body(cells):
    body = gdstk.Cell("rdc_ota_body")
    ports = {}

    def cell(role):
        return cells[paint.name_of(*DEVICES[role])]

    # rails and taps
    ports["vssa"] = ("met1", paint.rect(body, "met1", 0, 0, WIDTH, RAIL))
    ports["vdda"] = ("met1", paint.rect(body, "met1", 0, HEIGHT - RAIL, WIDTH, HEIGHT))
    # the resistor's guard ring brings its own contacts where it overlaps the row
    tap_row(body, "p", 0.4, WIDTH - 0.4, RAIL / 2, skip=(RC_X - 1.6, RC_X + 1.6))
    tap_row(body, "n", 0.4, WIDTH - 0.4, HEIGHT - RAIL / 2)
    paint.rect(body, "nwell", 0, HEIGHT - 1.6, WIDTH, HEIGHT)

    # mirror units
    units = {}
    for i, name in enumerate(UNITS):
        unit = Device(body, cell("unit"), 1.2 + i * UNIT_PITCH, 1.495)
        units.setdefault(name, []).append(unit)
        drain, source = unit.columns
        extend(body, source, 0)
        if name == "dummy":
            extend(body, drain, 0)
            bridge(body, source, unit.top[0])
    strip(body, sorted(unit.top[0] for name in UNITS[1:-1] for unit in units[name]))
    unit = {name: devices[0] for name, devices in units.items()}
    diode = unit["diode"]
    bridge(body, diode.columns[0], diode.top[0])

    # ib under the diode
    x = diode.x[0]
    contact(body, x, diode.low + 0.16, "met1", "met2")
    paint.wire(body, "met2", [(x, 0.5), (x, diode.low + 0.16)], WIRE)
    port_box(body, ports, "ib", (x - PORT / 2, 0, x + PORT / 2, 1.0))

    # input pair, dummy fingers at both ends
    pair = Device(body, cell("pair"), PAIR_X, 2.2)
    implant(body, "nsdm", [pair])

    # each dummy's gate joins its outer diffusion, which joins the drain beside it, so the dummy is off and shorted
    bridge(body, pair.columns[0], pair.top[0])
    bridge(body, pair.columns[-1], pair.top[-1])

    # a vssa strap under the output nmos, fed up the right edge
    strap_low, strap_high = 8.8, 9.6
    paint.rect(body, "met1", pair.columns[0][0], strap_low, WIDTH - 0.3, strap_high)
    paint.rect(body, "met1", WIDTH - 0.3 - DUMMY_TIE, 0, WIDTH - 0.3, strap_high)
    tap_row(body, "p", pair.x[1] + 0.6, WIDTH - 0.6, (strap_low + strap_high) / 2)

    # inp on the outer fingers, inn on the inner ones
    inp_low = pair.bottom[1][1] - 0.39
    for pad in (pair.bottom[1], pair.bottom[4]):
        paint.rect(body, "met1", pad[0], inp_low, pad[2], pad[3])
    paint.rect(body, "met1", pair.bottom[1][0], inp_low, pair.bottom[4][2], inp_low + 0.25)
    x = pair.x[3]
    contact(body, x, inp_low + 0.08, "met1", "met2")
    paint.wire(body, "met2", [(x, 0.5), (x, inp_low + 0.08)], WIRE)
    port_box(body, ports, "inp", (x - PORT / 2, 0, x + PORT / 2, 1.0))
    strip(body, pair.top[2:4])
    x, y = middle(pair.top[3])
    contact(body, x, y, "met1", "met2")
    paint.wire(body, "met2", [(x, y), (WIDTH - PORT, y)], WIRE)
    port_box(body, ports, "inn", (WIDTH - PORT, y - PORT / 2, WIDTH, y + PORT / 2))

    # tail and pair drains
    for name in ("tail1", "tail2", "tail3", "tail4"):
        contact(body, unit[name].x[0], TAIL_Y, "met1", "met2")
    for k in (2, 4):
        contact(body, pair.x[k], TAIL_Y, "met1", "met2")
    paint.wire(body, "met2", [(unit["tail1"].x[0], TAIL_Y), (pair.x[4], TAIL_Y)], WIRE)
    for k in (0, 1, 5, 6):
        contact(body, pair.x[k], GATE_P_Y, "met1", "met2")
    contact(body, pair.x[3], MIRROR_Y, "met1", "met2")
    paint.wire(body, "met2", [(pair.x[3], MIRROR_Y), (MIRROR_X, MIRROR_Y)], WIRE)

    # compensation resistor
    rc = cell("rc")
    body.add(gdstk.Reference(rc, (RC_X, RC_Y)))
    rc_low, rc_high = sorted(moved(paint.shapes(rc, "met1"), RC_X, RC_Y), key=lambda box: box[1])
    y = rc_low[3] - 0.3
    contact(body, RC_X, y, "met1", "met2")
    paint.wire(body, "met2", [(RC_X, y), (RC_X, GATE_P_Y), (pair.x[6], GATE_P_Y)], WIRE)

    # output nmos over the strap
    out_n = Device(body, cell("out_n"), OUTPUT_X, 9.85)
    for column in out_n.columns[0::2]:
        extend(body, column, strap_high - 0.1)
    strip(body, out_n.top)

    # output pmos
    out_p = Device(body, cell("out_p"), OUTPUT_X, 15.1)
    strip(body, out_p.bottom)
    strap_low, strap_high = 21.55, 22.35
    for column in out_p.columns[0::2]:
        extend(body, column, strap_high - 0.1)
    paint.rect(body, "met1", out_p.columns[0][0], strap_low, WIDTH, strap_high)
    tap_row(body, "n", out_p.columns[0][0] + 0.3, WIDTH - 0.6, (strap_low + strap_high) / 2)
    paint.rect(body, "nwell", 31.1, 14.75, WIDTH, HEIGHT)

    # out between the output devices
    for column in out_n.columns[1::2]:
        x = middle(column)[0]
        contact(body, x, column[3] - 0.16, "met1", "met2")
        paint.wire(body, "met2", [(x, column[3] - 0.16), (x, OUT_Y)], WIRE)
    for column in out_p.columns[1::2]:
        x = middle(column)[0]
        contact(body, x, column[1] + 0.16, "met1", "met2")
        paint.wire(body, "met2", [(x, column[1] + 0.16), (x, OUT_Y)], WIRE)
    first = min(out_n.x[1], out_p.x[1])
    paint.wire(body, "met2", [(first, OUT_Y), (WIDTH - PORT, OUT_Y)], WIRE)
    port_box(body, ports, "out", (WIDTH - PORT, OUT_Y - PORT / 2, WIDTH, OUT_Y + PORT / 2))

    # load, dummy fingers at both ends
    load = Device(body, cell("load"), LOAD_X, 26.3)
    implant(body, "psdm", [load])
    for column in load.columns[2:5:2]:
        extend(body, column, HEIGHT - 0.5)
    strip(body, load.bottom[1:5])
    bridge(body, load.columns[3], load.bottom[2])

    bridge(body, load.columns[0], load.bottom[0])
    bridge(body, load.columns[-1], load.bottom[-1])

    # vdda down the right edge to the strap over the output pmos
    x = load.columns[-1][2] + 0.3
    paint.rect(body, "met1", x, strap_low, x + DUMMY_TIE, HEIGHT - 0.5)
    x, y = middle(load.bottom[1])
    contact(body, x, y, "met1", "met2")
    paint.wire(body, "met2", [(MIRROR_X, MIRROR_Y), (MIRROR_X, y), (x, y)], WIRE)

    # gate_p to load and output
    load_gate_p_y = load.low + 1.0
    for k in (0, 1, 5, 6):
        contact(body, load.x[k], load_gate_p_y, "met1", "met2")
    paint.wire(body, "met2", [(GATE_P_X, GATE_P_Y), (GATE_P_X, load_gate_p_y), (load.x[6], load_gate_p_y)], WIRE)
    pads = out_p.bottom[0]
    paint.rect(body, "met1", GATE_P_X - 0.2, pads[1], pads[0] + 0.1, pads[3])
    contact(body, GATE_P_X, middle(pads)[1], "met1", "met2")

    # compensation capacitor
    # mirrored, so that its bottom plate's met4 strip sits at the left edge and the top plate reaches rc on met4
    cc = cell("cc")
    body.add(gdstk.Reference(cc, (CC_X, CC_Y), rotation=math.pi, x_reflection=True))
    bottom_plate = paint.shapes(cc, "met3")[0]
    top_plate = max(paint.shapes(cc, "met4"), key=lambda box: box[2] - box[0])
    tab_x = 27.45
    paint.rect(body, "met3", CC_X - bottom_plate[0] - 0.03, OUT_Y - 0.185, tab_x + 0.185, OUT_Y + 0.185)
    contact(body, tab_x, OUT_Y, "met1", "met3")
    paint.wire(body, "met1", [(tab_x, OUT_Y), (first, OUT_Y)], WIRE)
    contact(body, first, OUT_Y, "met1", "met2")

    # miller to the resistor
    miller_y = 28.5
    contact(body, RC_X, miller_y, "met1", "met4")
    paint.rect(body, "met3", RC_X - 0.25, miller_y - 0.25, RC_X + 0.25, miller_y + 0.25)
    paint.rect(body, "met4", CC_X - top_plate[0] - 1.0, miller_y - 0.3, RC_X + 0.2, miller_y + 0.3)

    # xsource_float, xref, xsource_stack, xsource_float by drain column, between dummies tied to vdda
    source = Device(body, cell("source"), SOURCE_X, 23.5)
    for column in source.columns[1::2] + [source.columns[0], source.columns[-1]]:
        extend(body, column, HEIGHT - 0.5)
    strip(body, source.bottom[1:-1])
    bridge(body, source.columns[4], source.bottom[4])
    bridge(body, source.columns[0], source.bottom[0])
    bridge(body, source.columns[-1], source.bottom[-1])
    stack_p1 = Device(body, cell("stack_p1"), 1.3, 24.5)
    implant(body, "psdm", [stack_p1, source])
    extend(body, stack_p1.columns[1], HEIGHT - 0.5)
    bridge(body, stack_p1.columns[0], stack_p1.bottom[0])
    paint.rect(body, "nwell", 0, 23.3, 27.3, HEIGHT)

    # own-well pmos, rings to sources
    stack_p2 = Device(body, cell("own_well"), unit["sink_stack"].x[0] + 0.395, 16.5)
    float_p = Device(body, cell("own_well"), unit["sink_float1"].x[0] + 0.395, 16.5)
    for device in (stack_p2, float_p):
        column = device.columns[1]
        x, y = column[2] + 0.62, (device.low + device.high) / 2
        contact(body, x, y, "li", "met1")
        paint.rect(body, "met1", column[0], y - 0.15, x, y + 0.15)
    bridge(body, stack_p2.columns[0], stack_p2.bottom[0])
    pad = stack_p2.bottom[0]
    paint.rect(body, "met1", pad[0], pad[1], float_p.bottom[0][2], pad[3])

    # xstack_n1, xstack_n2, xfloat_n
    gap = (unit["sink_float2"].x[1] + unit["tail1"].x[0]) / 2
    stack_n1, stack_n2, float_n = [Device(body, cell("control_n"), gap + 0.395 + i * 1.5, 9.9) for i in range(3)]
    implant(body, "nsdm", [stack_n1, stack_n2, float_n])
    bridge(body, stack_n1.columns[1], stack_n1.top[0])
    bridge(body, stack_n2.columns[1], stack_n2.top[0])
    paint.rect(body, "met1", stack_n1.columns[1][0], 11.45, stack_n2.columns[0][2], 11.75)
    paint.rect(body, "met1", stack_n2.top[0][0], stack_n2.top[0][1], float_n.top[0][2], float_n.top[0][3])

    # vssa for xstack_n1 through the gap
    x = stack_n1.x[0]
    contact(body, x, stack_n1.low + 0.3, "met1", "met2")
    contact(body, x, RAIL / 2, "met1", "met2")
    paint.wire(body, "met2", [(x, stack_n1.low + 0.3), (x, RAIL / 2)], WIRE)

    # stack_p and bias_p up from the sinks
    x = unit["sink_stack"].x[0]
    contact(body, x, UNIT_Y, "met1", "met2")
    contact(body, x, stack_p2.low + 0.2, "met1", "met2")
    paint.wire(body, "met2", [(x, UNIT_Y), (x, stack_p2.low + 0.2)], WIRE)
    x, y = unit["sink_ref"].x[0], middle(source.bottom[1])[1]
    contact(body, x, UNIT_Y, "met1", "met2")
    contact(body, x, y, "met1", "met2")
    paint.wire(body, "met2", [(x, UNIT_Y), (x, y)], WIRE)

    # gate_n to the output gates
    gate_n_y = 12.0
    for name in ("sink_float1", "sink_float2"):
        contact(body, unit[name].x[0], UNIT_Y, "met1", "met2")
    contact(body, float_p.x[0], float_p.low + 1.4, "met1", "met2")
    paint.wire(body, "met2", [(float_p.x[0], UNIT_Y), (float_p.x[0], float_p.low + 1.4)], WIRE)
    x = unit["sink_float2"].x[0]
    paint.wire(body, "met2", [(x, UNIT_Y), (x, gate_n_y)], WIRE)
    contact(body, float_n.x[1], gate_n_y, "met1", "met2")
    y = middle(out_n.top[0])[1]
    paint.wire(body, "met2", [(float_p.x[0], gate_n_y), (GATE_N_X, gate_n_y), (GATE_N_X, y)], WIRE)
    contact(body, GATE_N_X, y, "met1", "met2")
    paint.rect(body, "met1", GATE_N_X - 0.2, out_n.top[0][1], out_n.top[0][0] + 0.1, out_n.top[0][3])

    # stack_p_mid from xstack_p1 down to xstack_p2
    y = float_p.low + 2.6
    contact(body, stack_p1.x[0], middle(stack_p1.bottom[0])[1] - 0.05, "met1", "met2")
    contact(body, stack_p2.x[1], y, "met1", "met2")
    paint.wire(body, "met2", [(stack_p1.x[0], middle(stack_p1.bottom[0])[1]), (stack_p1.x[0], y), (stack_p2.x[1], y)],
               WIRE)

    # stack_n down from xsource_stack
    low, high = float_n.top[0][1] + 0.16, source.low + 0.3
    x = source.x[6]
    paint.rect(body, "met1", float_n.top[0][0], float_n.top[0][1], x + 0.16, float_n.top[0][3])
    contact(body, x, high, "met1", "met2")
    contact(body, x, low, "met1", "met2")
    paint.wire(body, "met2", [(x, high), (x, low)], WIRE)

    # gate_p across the sources
    top = 30.0
    for k in (2, 8):
        contact(body, source.x[k], top, "met1", "met2")
    paint.wire(body, "met2", [(source.x[2], top), (GATE_P_X, top), (GATE_P_X, load_gate_p_y)], WIRE)
    y = float_p.low + 1.7
    contact(body, float_p.x[1], y, "met1", "met2")
    paint.wire(body, "met2", [(source.x[2], top), (source.x[2], 22.6), (float_p.x[1], 22.6), (float_p.x[1], y)], WIRE)
    y = 12.6
    contact(body, float_n.x[0], y, "met1", "met2")
    paint.wire(body, "met2", [(source.x[8], top), (source.x[8], y), (float_n.x[0], y)], WIRE)

    return body, ports


def draw(folder):
    specs = {paint.name_of(*spec): spec for spec in DEVICES.values()}
    return draw_body(paint.magic_devices(specs, folder))


if __name__ == "__main__":
    paint.write_block("rdc_ota", draw)
