import gdstk

from layout import draw as drawing

NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"

# device kinds as (device, w, l, side of the gate contact)
TAIL = (NFET, 5, 1, "top")
INPUT = (NFET_LVT, 4, 0.5, "top")
PAIR = (NFET_LVT, 2, 0.15, "top")
MIRROR = (NFET, 2, 1, "top")
NBIAS = (NFET, 0.42, 1, "top")
LOAD = (PFET_LVT, 2, 0.35, "bottom")
CROSS = (PFET_LVT, 1, 0.35, "bottom")
CROSS_HALF = (PFET_LVT, 0.5, 0.35, "bottom")
SOURCE = (PFET_LVT, 4, 0.35, "bottom")
PBIAS = (PFET_LVT, 0.42, 1, "bottom")
INVERTERS = [
    ("drive_q", (NFET, 1, 0.15, "top"), (PFET, 2, 0.15, "bottom")),
    ("pass", (NFET, 0.5, 0.15, "top"), (PFET, 1, 0.15, "bottom")),
    ("first_output", (NFET, 0.42, 0.15, "top"), (PFET, 0.84, 0.15, "bottom")),
    ("first_rail", (NFET, 0.42, 0.15, "top"), (PFET, 0.84, 0.15, "bottom")),
    ("first_feedback", (NFET, 0.42, 0.15, "top"), (PFET, 0.84, 0.15, "bottom")),
    ("second", (NFET, 0.5, 0.15, "top"), (PFET, 1, 0.15, "bottom")),
    ("drive_qb", (NFET, 1, 0.15, "top"), (PFET, 2, 0.15, "bottom")),
    ("osc", (NFET, 0.65, 0.15, "top"), (PFET, 1.3, 0.15, "bottom")),
]
KINDS = [TAIL, INPUT, PAIR, MIRROR, NBIAS, LOAD, CROSS, CROSS_HALF, SOURCE, PBIAS]
KINDS += [kind for _, nmos, pmos in INVERTERS for kind in (nmos, pmos)]

WIDTH = 38.2
HEIGHT = 19.3
RAIL = 1.2
VSSA_TAP = (0.395, 0.805)
VDDA_RAIL = 18.1
VDDA_TAP = (18.5, 18.91)
EDGE_TAP = 0.3

# preamp rows, bottom to top
ROW_A = 1.8
TAIL_TRACK = 8.0
ROW_B_TOP = 10.85
LEVELS = (11.65, 12.15, 12.65, 13.15)
ROW_C = 13.95
PAD_BAR = (ROW_C - 0.48, ROW_C - 0.16)
BAR_Y = ROW_C - 0.32
PMOS_WELL = 13.0

# preamp columns
GAIN_LEFT = 3.3
STAGE_LEFT = round(GAIN_LEFT + 8.175, 3)
STAGE_PITCH = 4.8
TAIL_LEFT = round(GAIN_LEFT + 8.445, 3)

# output corner
OUTPUT_N = 1.6
OUTPUT_P = 5.1
OUTPUT_X = (1.5, 2.6, 3.7, 4.8, 5.9, 7.0, 8.05, 9.1)
RING_LEFT = (0.3, 0.71)
PTAP_RIGHT = round(GAIN_LEFT + 6.975, 3)
NTAP_RIGHT = round(GAIN_LEFT + 6.6, 3)
PTAP_TOP = (3.2, 3.61)
NTAP_BOTTOM = (3.95, 4.36)
NTAP_TOP = (7.4, 7.81)
OUTPUT_WELL = (0.12, 3.77, 7.99)
GAIN_TAP = (8.15, 8.56)
CHANNEL = (3.3, 3.8, 4.3)
EARLY_B_TRACK = 2.9
DECIDE_JOG = 7.6

STRAP = 0.41
WIRE = 0.2
TRACK = 0.32
PORT = 0.5
PORT_DEPTH = 0.6


def spec(kind):
    device, w, l, gate = kind
    params = {"w": w, "l": l, "nf": 1, "guard": 0, "topc": int(gate == "top"), "botc": int(gate == "bottom")}
    return drawing.name_of(device, params), (device, params)


def centre(box):
    return round((box[0] + box[2]) / 2, 3)


def moved(box, x, y):
    return (round(box[0] + x, 3), round(box[1] + y, 3), round(box[2] + x, 3), round(box[3] + y, 3))


class Device:
    def __init__(self, body, cell, x, y):
        body.add(gdstk.Reference(cell, (x, y)))
        self.x = x
        strips, pads = [], []
        for box in drawing.shapes(cell, "met1"):
            (strips if box[3] - box[1] > box[2] - box[0] else pads).append(moved(box, x, y))
        self.left, self.right = sorted(strips)
        self.pad = pads[0]
        self.diff = moved(drawing.shapes(cell, "diff")[0], x, y)

    def strip(self, side):
        return self.left if side == "left" else self.right


class Layout:
    def __init__(self, folder):
        self.body = gdstk.Cell("rdc_cmp_body")
        self.cells = drawing.magic_devices(dict(spec(kind) for kind in KINDS), folder)
        self.tracks = {}
        self.ports = {}

    def place(self, kind, x, bottom=None, top=None):
        cell = self.cells[spec(kind)[0]]
        (_, y0, _, y1), = drawing.shapes(cell, "diff")
        y = bottom - y0 if bottom is not None else top - y1
        return Device(self.body, cell, x, round(y, 3))

    def rect(self, layer, x0, y0, x1, y1):
        drawing.rect(self.body, layer, x0, y0, x1, y1)

    def via(self, x, y):
        drawing.via(self.body, x, y, "met1", "met2")

    def line(self, x, y0, y1):
        drawing.wire(self.body, "met2", [(x, y0), (x, y1)], WIRE)

    def wire(self, *points):
        drawing.wire(self.body, "met2", list(points), WIRE)

    def extend(self, device, side, y):
        x0, y0, x1, y1 = device.strip(side)
        self.rect("met1", x0, min(y, y1), x1, max(y, y0))

    def bridge(self, first, second, y):
        self.rect("met1", first.right[0], y - 0.16, second.left[2], y + 0.16)

    def gate_via(self, device, x=None):
        # keep the via flush with the pad's lower edge, or its met1 comes too close to the strips below
        x = device.x if x is None else x
        y = round(device.pad[1] + 0.16, 3)
        self.via(x, y)
        return x, y

    def track(self, net, level, *xs):
        self.tracks.setdefault((net, level), []).extend(xs)
        for x in xs:
            self.via(x, level)

    def taps(self, x0, y0, x1, y1, implant, metal=None, span=None):
        # metal and span are (low, high) along the strip: where met1 goes, and where contacts may sit
        self.rect("tap", x0, y0, x1, y1)
        self.rect("li", x0, y0, x1, y1)
        self.rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        along = x1 - x0 >= y1 - y0
        start, stop = (x0, x1) if along else (y0, y1)
        low, high = span or (start + 0.12, stop - 0.12)
        across = drawing.snap((y0 + y1) / 2 if along else (x0 + x1) / 2)
        if metal:
            self.rect("met1", *((metal[0], y0, metal[1], y1) if along else (x0, metal[0], x1, metal[1])))
        count = int((high - low - 0.17) / 0.36 + 1e-6) + 1
        first = drawing.snap((low + high) / 2 - (count - 1) * 0.18)
        for i in range(count):
            c = round(first + i * 0.36, 3)
            x, y = (c, across) if along else (across, c)
            self.rect("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            if metal and metal[0] + 0.06 <= c - 0.085 and c + 0.085 <= metal[1] - 0.06:
                self.rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    def port(self, name, x0, y0, x1, y1):
        box = drawing.rect(self.body, "met2", x0, y0, x1, y1)
        self.ports[name] = ("met2", box)


def rails(layout):
    layout.rect("met1", 0, 0, WIDTH, RAIL)
    layout.taps(EDGE_TAP, VSSA_TAP[0], WIDTH - EDGE_TAP, VSSA_TAP[1], "psdm", (0, WIDTH))
    layout.rect("met1", 0, VDDA_RAIL, WIDTH, HEIGHT)
    layout.taps(EDGE_TAP, VDDA_TAP[0], WIDTH - EDGE_TAP, VDDA_TAP[1], "nsdm", (0, WIDTH))
    layout.rect("nwell", OUTPUT_WELL[0], PMOS_WELL, WIDTH - OUTPUT_WELL[0], HEIGHT)
    layout.ports["vdda"] = ("met1", (0, VDDA_RAIL, WIDTH, HEIGHT))
    layout.ports["vssa"] = ("met1", (0, 0, WIDTH, RAIL))


def bias_row(layout):
    names = ["pbias_sink", "tail4a", "tail4b", "tail3a", "tail3b", "bias", "tail2a", "tail2b", "tail1a", "tail1b"]
    row = {name: layout.place(TAIL, TAIL_LEFT + 1.85 * i, bottom=ROW_A) for i, name in enumerate(names)}

    # gates and sources
    bias = row["bias"]
    layout.rect("met1", row["pbias_sink"].pad[0], bias.pad[1], row["tail1b"].pad[2], bias.pad[3])
    for device in row.values():
        layout.extend(device, "right", RAIL - 0.1)
    layout.extend(bias, "left", bias.pad[3])

    # drains to tail tracks
    drains = {}
    for name in names[1:5] + names[6:]:
        x = centre(row[name].left)
        layout.via(x, row[name].left[3] - 0.5)
        layout.line(x, row[name].left[3] - 0.5, TAIL_TRACK)
        drains.setdefault(name[4], []).append(x)

    # ib port below the diode
    x = centre(bias.left)
    y = bias.left[1] + 0.4
    layout.via(x, y)
    layout.rect("met2", x - PORT / 2, 0, x + PORT / 2, y + 0.16)
    layout.port("ib", x - PORT / 2, 0, x + PORT / 2, PORT_DEPTH)
    return row, drains


def input_pair(layout, first):
    names = ["dummy_left", "inp_a", "inn_a", "inn_b", "inp_b", "dummy_right"]
    row = {name: layout.place(INPUT, first + 1.35 * i, bottom=ROW_A) for i, name in enumerate(names)}
    inp_a, inn_a, inn_b, inp_b = (row[name] for name in names[1:5])

    # dummies tied to vssa
    for name in ["dummy_left", "dummy_right"]:
        dummy = row[name]
        layout.extend(dummy, "left", RAIL - 0.1)
        layout.extend(dummy, "right", RAIL - 0.1)
        layout.rect("met1", dummy.left[0], dummy.left[3], dummy.right[2], dummy.pad[3])

    # sources and inner drains
    bridge_y = ROW_A + 0.66
    for pair in [(inp_a, inn_a), (inn_b, inp_b), (inn_a, inn_b)]:
        layout.bridge(*pair, bridge_y)
    tails = [round((left.right[2] + right.left[0]) / 2, 3) for left, right in [(inp_a, inn_a), (inn_b, inp_b)]]
    for x in tails:
        layout.via(x, bridge_y)
        layout.line(x, bridge_y, TAIL_TRACK)
    first_p = round((inn_a.right[2] + inn_b.left[0]) / 2, 3)
    layout.via(first_p, bridge_y)
    layout.line(first_p, bridge_y, BAR_Y)

    # outer drains to first_n
    drain_y = ROW_A + 2.2
    first_n = [centre(inp_a.left), centre(inp_b.right)]
    for x in first_n:
        layout.via(x, drain_y)
    layout.line(first_n[0], drain_y, LEVELS[2])
    layout.line(first_n[1], drain_y, BAR_Y)

    # gates
    layout.rect("met1", inn_a.pad[0], inn_a.pad[1], inn_b.pad[2], inn_a.pad[3])
    inp = [layout.gate_via(inp_a, inp_a.x + 0.05), layout.gate_via(inp_b, inp_b.x - 0.05)]
    for x, y in inp:
        layout.line(x, y, LEVELS[0])
    layout.track("inp", LEVELS[0], *[x for x, _ in inp])
    inn = layout.gate_via(inn_a, inn_a.x + 0.055)
    return {"tails": tails, "first_p": first_p, "first_n": first_n, "inn": inn, "right": row["dummy_right"].diff[2]}


def gain_stage(layout, pbias_sink):
    names = ["nbias_source", "pbias", "reference_cascode", "reference", "source", "source_cascode"]
    offsets = [0, 1.85, 3.375, 4.575, 5.775, 6.975]
    kinds = [PBIAS, PBIAS, SOURCE, SOURCE, SOURCE, SOURCE]
    pmos = {name: layout.place(kind, GAIN_LEFT + x, bottom=ROW_C) for name, x, kind in zip(names, offsets, kinds)}
    names = ["nbias", "mirror_cascode", "mirror", "sink", "sink_cascode"]
    kinds = [NBIAS, MIRROR, MIRROR, MIRROR, MIRROR]
    nmos = {name: layout.place(kind, GAIN_LEFT - 0.75 + 1.85 * i, top=ROW_B_TOP)
            for i, (name, kind) in enumerate(zip(names, kinds))}
    layout.rect("nsdm", nmos["nbias"].diff[0] - 0.125, ROW_B_TOP - 2.125, nmos["sink_cascode"].diff[2] + 0.125,
                ROW_B_TOP + 0.125)

    # pmos sources, cascodes, gate bar
    for device in pmos.values():
        layout.rect("met1", device.pad[0], PAD_BAR[0], device.pad[2], PAD_BAR[1])
    for name, side in [("nbias_source", "right"), ("pbias", "left"), ("reference", "right"), ("source", "left")]:
        layout.extend(pmos[name], side, VDDA_RAIL + 0.1)
    layout.bridge(pmos["reference_cascode"], pmos["reference"], ROW_C + 2.01)
    layout.bridge(pmos["source"], pmos["source_cascode"], ROW_C + 2.01)
    layout.extend(pmos["pbias"], "right", PAD_BAR[0])
    layout.rect("met1", pmos["nbias_source"].pad[0], PAD_BAR[0], pmos["reference_cascode"].pad[2], PAD_BAR[1])

    # nmos sources and gate bars
    for name, side in [("nbias", "right"), ("mirror", "right"), ("sink", "left")]:
        layout.extend(nmos[name], side, GAIN_TAP[1] - 0.1)
    layout.bridge(nmos["mirror_cascode"], nmos["mirror"], ROW_B_TOP - 1.19)
    layout.bridge(nmos["sink"], nmos["sink_cascode"], ROW_B_TOP - 1.19)
    nbias, pad = nmos["nbias"], nmos["mirror"].pad
    layout.extend(nbias, "left", nbias.pad[3])
    layout.rect("met1", nbias.left[0], pad[1], nmos["mirror_cascode"].pad[2], pad[3])
    layout.rect("met1", pad[0], pad[1], nmos["sink"].pad[2], pad[3])

    # straight drain to gate lines
    ncascode = centre(pmos["nbias_source"].left)
    mirror = centre(pmos["reference_cascode"].left)
    decide = centre(pmos["source_cascode"].right)
    for x, y, gate in [(ncascode, ROW_C + 0.21, "nbias"), (mirror, ROW_C + 0.35, "mirror")]:
        layout.via(x, y)
        _, gate_y = layout.gate_via(nmos[gate], x)
        layout.line(x, gate_y, y)
    layout.via(decide, ROW_C + 0.35)
    layout.via(decide, ROW_B_TOP - 0.85)
    layout.track("ncascode", LEVELS[2], ncascode)
    layout.track("mirror", LEVELS[1], mirror)

    x = centre(nmos["mirror_cascode"].left)
    layout.via(x, ROW_B_TOP - 0.3)
    layout.line(x, ROW_B_TOP - 0.3, LEVELS[1])
    layout.track("mirror", LEVELS[1], x)
    x, y = layout.gate_via(nmos["sink_cascode"])
    layout.line(x, y, LEVELS[2])
    layout.track("ncascode", LEVELS[2], x)

    # pcascode
    pcascode = [round(GAIN_LEFT + 2.0, 3), round(pmos["source_cascode"].x - 0.175, 3)]
    for x in pcascode:
        layout.via(x, BAR_Y)
        layout.line(x, LEVELS[3], BAR_Y)
    x = centre(pbias_sink.left)
    layout.via(x, pbias_sink.left[3] - 0.5)
    layout.line(x, pbias_sink.left[3] - 0.5, LEVELS[3])
    layout.track("pcascode", LEVELS[3], *pcascode, x)

    # fourth stage into the gates
    for name, level, net in [("source", 0, "fourth_n"), ("reference", 1, "fourth_p")]:
        x = pmos[name].x
        layout.via(x, BAR_Y)
        layout.line(x, LEVELS[level], BAR_Y)
        layout.track(net, LEVELS[level], x)
    return decide


def preamp_stage(layout, stage, x, tail_drains):
    net, level = {"4": ("fourth", 0), "3": ("third", 2), "2": ("second", 0)}[stage]
    prior, prior_level = {"4": ("third", 2), "3": ("second", 0), "2": ("first", 2)}[stage]
    load_n, cross_n, cross_p, load_p = (layout.place(kind, x + 1.2 * i, bottom=ROW_C) for i, kind in
                                        enumerate([LOAD, CROSS, CROSS, LOAD]))

    # diode loads and drain bridges
    for device, side in [(load_n, "left"), (cross_n, "right"), (cross_p, "left"), (load_p, "right")]:
        layout.extend(device, side, VDDA_RAIL + 0.1)
    for device in (load_n, cross_n, cross_p, load_p):
        layout.rect("met1", device.pad[0], PAD_BAR[0], device.pad[2], PAD_BAR[1])
    layout.extend(load_n, "right", PAD_BAR[0])
    layout.rect("met1", load_n.pad[0], PAD_BAR[0], load_n.right[2], PAD_BAR[1])
    layout.extend(load_p, "left", PAD_BAR[0])
    layout.rect("met1", load_p.left[0], PAD_BAR[0], load_p.pad[2], PAD_BAR[1])
    layout.bridge(load_n, cross_n, ROW_C + 0.5)
    layout.bridge(cross_p, load_p, ROW_C + 0.5)

    # pair and tail
    pair_p = layout.place(PAIR, load_n.x + 0.36, top=ROW_B_TOP)
    pair_n = layout.place(PAIR, load_p.x - 0.36, top=ROW_B_TOP)
    source_y = ROW_B_TOP - 1.84
    layout.bridge(pair_p, pair_n, source_y)
    tail = round(sum(tail_drains) / 2, 3)
    layout.via(tail, source_y)
    layout.line(tail, source_y, TAIL_TRACK)
    layout.track(f"tail{stage}", TAIL_TRACK, *tail_drains, tail)

    straight = [round(load_n.x + 0.14, 3), round(load_p.x - 0.14, 3)]
    for x in straight:
        layout.via(x, ROW_B_TOP - 0.3)
        layout.via(x, BAR_Y)
        layout.line(x, ROW_B_TOP - 0.3, BAR_Y)
    for device, offset in [(cross_p, 0), (cross_n, 1)]:
        layout.via(device.x, BAR_Y)
        layout.line(device.x, LEVELS[level + offset], BAR_Y)
    layout.track(f"{net}_n", LEVELS[level], straight[0], cross_p.x)
    layout.track(f"{net}_p", LEVELS[level + 1], straight[1], cross_n.x)

    # gates from the previous stage
    for device, offset, side in [(pair_p, 1, 0.2), (pair_n, 0, -0.2)]:
        x, y = layout.gate_via(device, device.x + side)
        layout.line(x, y, LEVELS[prior_level + offset])
        layout.track(f"{prior}_{'np'[offset]}", LEVELS[prior_level + offset], x)


def stage_one_loads(layout, x, pair):
    names = ["dummy", "load_n", "cross_p", "load_p", "cross_n"]
    kinds = [CROSS, CROSS, CROSS_HALF, CROSS, CROSS_HALF]
    devices = [layout.place(kind, x + 1.2 * i, bottom=ROW_C) for i, kind in enumerate(kinds + kinds[::-1])]
    left_half = dict(zip(names, devices[:5]))
    right_half = dict(zip(names, devices[:4:-1]))
    for device in devices:
        layout.rect("met1", device.pad[0], PAD_BAR[0], device.pad[2], PAD_BAR[1])

    # dummies tied to vdda
    for dummy in (left_half["dummy"], right_half["dummy"]):
        for side in ("left", "right"):
            layout.extend(dummy, side, VDDA_RAIL + 0.1)
            layout.extend(dummy, side, PAD_BAR[0])
        layout.rect("met1", dummy.left[0], PAD_BAR[0], dummy.right[2], PAD_BAR[1])

    # mirrored halves
    for half, outer, inner in [(left_half, "left", "right"), (right_half, "right", "left")]:
        for name, side in [("load_n", outer), ("cross_p", outer), ("load_p", inner), ("cross_n", outer)]:
            layout.extend(half[name], side, VDDA_RAIL + 0.1)
        layout.extend(half["load_n"], inner, PAD_BAR[0])
        layout.extend(half["load_p"], outer, PAD_BAR[0])
    layout.rect("met1", left_half["load_n"].pad[0], PAD_BAR[0], left_half["cross_p"].pad[2], PAD_BAR[1])
    layout.rect("met1", left_half["load_p"].left[0], PAD_BAR[0], left_half["cross_n"].pad[2], PAD_BAR[1])
    layout.rect("met1", right_half["cross_n"].pad[0], PAD_BAR[0], right_half["load_p"].right[2], PAD_BAR[1])
    layout.rect("met1", right_half["cross_p"].pad[0], PAD_BAR[0], right_half["load_n"].pad[2], PAD_BAR[1])
    bridge_y = ROW_C + 0.25
    layout.bridge(left_half["cross_p"], left_half["load_p"], bridge_y)
    layout.bridge(right_half["load_p"], right_half["cross_p"], bridge_y)
    layout.bridge(left_half["cross_n"], right_half["cross_n"], bridge_y)

    # first_n and first_p
    bar_n = round(left_half["load_n"].x + 0.6, 3)
    bar_p = round(left_half["load_p"].x + 0.6, 3)
    middle = round((left_half["cross_n"].x + right_half["cross_n"].x) / 2, 3)
    for x in (bar_n, bar_p, pair["first_p"], pair["first_n"][1]):
        layout.via(x, BAR_Y)
    layout.via(middle, bridge_y)
    layout.line(bar_n, LEVELS[2], BAR_Y)
    layout.line(bar_p, LEVELS[3], BAR_Y)
    layout.line(middle, LEVELS[2], bridge_y)
    layout.track("first_n", LEVELS[2], bar_n, pair["first_n"][0], middle, pair["first_n"][1])
    layout.track("first_p", LEVELS[3], bar_p, pair["first_p"])
    return right_half["dummy"].diff[2]


def output_inverters(layout, decide):
    # guard rings
    # the inner sides of both rings are li only, so the gate lines cross them on met1
    left, right = RING_LEFT[0], PTAP_RIGHT + STRAP
    inside = (VSSA_TAP[1] + 0.07, PTAP_TOP[0] - 0.07)
    layout.taps(left, VSSA_TAP[0], RING_LEFT[1], PTAP_TOP[1], "psdm", (VSSA_TAP[0], PTAP_TOP[1]), inside)
    layout.taps(PTAP_RIGHT, VSSA_TAP[0], right, PTAP_TOP[1], "psdm", (VSSA_TAP[0], PTAP_TOP[1]), inside)
    layout.taps(left, PTAP_TOP[0], right, PTAP_TOP[1], "psdm")
    layout.rect("met1", PTAP_RIGHT, RAIL - 0.1, right, GAIN_TAP[1])

    right = NTAP_RIGHT + STRAP
    inside = (NTAP_BOTTOM[1] + 0.07, NTAP_TOP[0] - 0.07)
    layout.taps(left, NTAP_BOTTOM[0], RING_LEFT[1], NTAP_TOP[1], "nsdm", (NTAP_BOTTOM[0], VDDA_RAIL + 0.1), inside)
    layout.taps(NTAP_RIGHT, NTAP_BOTTOM[0], right, NTAP_TOP[1], "nsdm", span=inside)
    layout.taps(left, NTAP_BOTTOM[0], right, NTAP_BOTTOM[1], "nsdm")
    layout.taps(left, NTAP_TOP[0], right, NTAP_TOP[1], "nsdm", (left, PTAP_RIGHT - 0.14))
    layout.rect("nwell", OUTPUT_WELL[0], OUTPUT_WELL[1], right + 0.18, OUTPUT_WELL[2])
    layout.taps(1.0, GAIN_TAP[0], PTAP_RIGHT + STRAP, GAIN_TAP[1], "psdm", (1.0, PTAP_RIGHT + STRAP))

    # inverters
    # the columns are closer than the implant spacing, so one implant covers each row
    columns = {}
    for x, (name, nmos, pmos) in zip(OUTPUT_X, INVERTERS):
        columns[name] = (layout.place(nmos, x, bottom=OUTPUT_N), layout.place(pmos, x, bottom=OUTPUT_P))
    top = max(nmos.diff[3] for nmos, _ in columns.values())
    layout.rect("nsdm", OUTPUT_X[0] - 0.49, OUTPUT_N - 0.125, OUTPUT_X[-1] + 0.49, top + 0.125)
    top = max(pmos.diff[3] for _, pmos in columns.values())
    layout.rect("psdm", OUTPUT_X[0] - 0.49, OUTPUT_P - 0.125, OUTPUT_X[-1] + 0.49, top + 0.125)
    outputs = {}
    for name in ["drive_q", "second", "drive_qb", "osc"]:
        nmos, pmos = columns[name]
        outputs[name] = centre(nmos.left)
        layout.extend(nmos, "right", RAIL - 0.1)
        layout.extend(pmos, "right", NTAP_TOP[0] + 0.1)
        layout.rect("met1", nmos.x - 0.085, nmos.pad[1], nmos.x + 0.085, pmos.pad[3])
        x = outputs[name]
        layout.via(x, nmos.diff[3] - 0.14)
        layout.via(x, OUTPUT_P + 0.16)
        layout.line(x, nmos.diff[3] - 0.14, OUTPUT_P + 0.16)

    # pass gate
    # stagger the early_b vias above the late_b ones, the strips are too close for vias side by side
    nmos, pmos = columns["pass"]
    late_b, early_b = centre(nmos.left), centre(nmos.right)
    for x, low, high in [(late_b, OUTPUT_N - 0.04, OUTPUT_P + 0.16), (early_b, nmos.diff[3] - 0.14, OUTPUT_P + 0.6)]:
        layout.via(x, low)
        layout.via(x, high)
        layout.line(x, low, high)

    # the pass gates are tied across to the opposite ring, so both stay on
    vdda_tie = round(sum(NTAP_BOTTOM) / 2, 3)
    vssa_tie = round(sum(PTAP_TOP) / 2, 3)
    layout.rect("met1", nmos.x - 0.345, nmos.pad[1], nmos.x - 0.075, vdda_tie + 0.145)
    drawing.via(layout.body, nmos.x - 0.21, vdda_tie, "li", "met1")
    layout.rect("met1", pmos.x + 0.075, vssa_tie - 0.145, pmos.x + 0.345, pmos.pad[3])
    drawing.via(layout.body, pmos.x + 0.21, vssa_tie, "li", "met1")

    # schmitt trigger
    # the output column joins the pass gate's early_b strips on one side and the rail column's mid strips on the other
    output, rail, feedback = (columns[f"first_{name}"] for name in ["output", "rail", "feedback"])
    for nmos, pmos in (output, rail, feedback):
        layout.rect("met1", nmos.x - 0.085, nmos.pad[1], nmos.x + 0.085, pmos.pad[3])
    layout.extend(rail[0], "right", RAIL - 0.1)
    layout.extend(rail[1], "right", NTAP_TOP[0] + 0.1)
    for left, right in [(columns["pass"], output), (output, rail)]:
        layout.bridge(left[0], right[0], OUTPUT_N + 0.16)
        layout.bridge(left[1], right[1], OUTPUT_P + 0.6)

    # first_nmid and first_pmid reach the feedback column in li, under the rail column's met1 supply strips
    nmid = [centre(rail[0].left), centre(feedback[0].right)]
    link = OUTPUT_N - 0.55
    for x in nmid:
        layout.rect("li", x - 0.085, link, x + 0.085, OUTPUT_N + 0.1)
    layout.rect("li", nmid[0] - 0.085, link, nmid[1] + 0.085, link + 0.25)
    pmid = [centre(rail[1].left), centre(feedback[1].left)]
    link = rail[1].diff[3] + 0.26
    for x in pmid:
        layout.rect("li", x - 0.085, rail[1].diff[3] - 0.1, x + 0.085, link + 0.25)
    layout.rect("li", pmid[0] - 0.085, link, pmid[1] + 0.085, link + 0.25)

    # feedback drains to the rings, on either side of the gate line
    nmos, pmos = feedback
    layout.rect("met1", nmos.x - 0.565, nmos.diff[1], nmos.x - 0.305, vdda_tie + 0.145)
    drawing.via(layout.body, nmos.x - 0.435, vdda_tie, "li", "met1")
    layout.rect("met1", pmos.x + 0.305, vssa_tie - 0.145, pmos.x + 0.565, pmos.diff[3])
    drawing.via(layout.body, pmos.x + 0.435, vssa_tie, "li", "met1")

    # inverter chain
    def to_gate(output, name, y, offset):
        gate = columns[name][0].x
        x = round(gate + offset, 3)
        layout.via(x, y)
        layout.wire((output, y), (x, y))
        layout.rect("met1", min(gate, x - 0.16), y - 0.16, max(gate, x + 0.16), y + 0.16)

    to_gate(late_b, "drive_q", CHANNEL[0], 0.45)
    # early_b drops onto the feedback gate line, and its met1 runs on to the second inverter's
    to_gate(early_b, "second", EARLY_B_TRACK, round(feedback[0].x - columns["second"][0].x, 3))
    to_gate(outputs["second"], "drive_qb", CHANNEL[1], -0.65)
    to_gate(outputs["drive_qb"], "osc", CHANNEL[0], -0.65)

    # decide to the first inverter
    x = round((output[0].x + rail[0].x) / 2, 3)
    layout.via(x, CHANNEL[2])
    layout.rect("met1", output[0].x - 0.085, CHANNEL[2] - 0.16, rail[0].x + 0.085, CHANNEL[2] + 0.16)
    layout.wire((x, CHANNEL[2]), (x, DECIDE_JOG), (decide, DECIDE_JOG), (decide, ROW_C + 0.35))

    # output ports
    y = columns["drive_q"][0].diff[3] - 0.14
    layout.wire((outputs["drive_q"], y), (PORT_DEPTH / 2, y))
    layout.port("q", 0, y - PORT / 2, PORT_DEPTH, y + PORT / 2)
    # qb jogs left before it goes down, to keep 1 um from the osc port
    y = 0.7
    top = columns["drive_qb"][0].diff[3] - 0.14
    x = round(outputs["osc"] - PORT / 2 - 1.2, 3)
    layout.wire((outputs["drive_qb"], top), (x, top), (x, y), (PORT_DEPTH / 2, y))
    layout.port("qb", 0, y - PORT / 2, PORT_DEPTH, y + PORT / 2)
    x = outputs["osc"]
    layout.line(x, PORT_DEPTH / 2, columns["osc"][0].diff[3] - 0.14)
    layout.port("osc", x - PORT / 2, 0, x + PORT / 2, PORT_DEPTH)


def draw(folder):
    layout = Layout(folder)
    rails(layout)

    # row a
    # one nsdm covers both rows, since the gaps between the generated implants are under its spacing rule
    bias, tail_drains = bias_row(layout)
    pair = input_pair(layout, bias["tail1b"].x + 1.6)
    layout.track("tail1", TAIL_TRACK, *tail_drains["1"], *pair["tails"])
    layout.rect("nsdm", bias["pbias_sink"].diff[0] - 0.125, ROW_A - 0.125, pair["right"] + 0.125, ROW_A + 5.125)

    # rows b and c
    decide = gain_stage(layout, bias["pbias_sink"])
    for i, stage in enumerate("432"):
        preamp_stage(layout, stage, STAGE_LEFT + STAGE_PITCH * i, tail_drains[stage])
    right = stage_one_loads(layout, STAGE_LEFT + 3 * STAGE_PITCH + 0.4, pair)
    layout.rect("psdm", GAIN_LEFT - 0.915, ROW_C - 0.125, right + 0.125, ROW_C + 4.125)

    # input ports
    layout.track("inp", LEVELS[0], WIDTH - PORT_DEPTH / 2)
    layout.port("inp", WIDTH - PORT_DEPTH, LEVELS[0] - PORT / 2, WIDTH, LEVELS[0] + PORT / 2)
    # inn leaves through the bottom edge, below its own gate, so the threshold stays clear of vdda
    x, y = pair["inn"]
    layout.line(x, y, PORT_DEPTH / 2)
    layout.port("inn", x - PORT / 2, 0, x + PORT / 2, PORT_DEPTH)

    # channel tracks
    for (net, level), xs in layout.tracks.items():
        layout.rect("met1", min(xs) - 0.16, level - TRACK / 2, max(xs) + 0.16, level + TRACK / 2)

    output_inverters(layout, decide)
    return layout.body, layout.ports


if __name__ == "__main__":
    drawing.write_block("rdc_cmp", draw)
