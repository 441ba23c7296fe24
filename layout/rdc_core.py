from pathlib import Path

import gdstk

from layout import draw as paint
from layout import integrator, rdc_cmp, rdc_ota, rdc_sw

PORTS = ["vdda", "vssa", "vcm", "vhi", "vlo", "sen_sum", "vexr", "q", "qb", "osc", "ib_ota", "ib_cmp", "gsel"]
BLOCKS = {"sw": rdc_sw, "cmp": rdc_cmp, "ota": rdc_ota, "integrator": integrator}
GAPS = {"sw": 2.0, "cmp": 2.0, "ota": 0.0, "integrator": 0.0}

LEFT = 2.0
ROW_Y = 3.0
CHANNEL_Y = 1.5
RISER_X = 1.0
BUS_CLEAR = 1.5
BUS = 2.0
WIRE = 0.3
WIDE = 0.5
RISER = 1.0
PORT = 0.5

# the switches' dividers reach over the comparator and clear its top by this much
OVERHANG_CLEAR = 1.0

# vdda via stacks measured from each block's right edge: right of the comparator's inn wire and of the op-amp's capacitor
RAIL_VIA = {"sw": 7.0, "cmp": 2.0, "ota": 5.0}

# q and qb jogs in the left gap, measured from the switches' right edge
QB_X = 0.6
Q_X = 1.3
# q's met3 jog reaches this far above and below the qb stub
Q_JOG = (0.5, 0.6)

# vth drops on met4 at the gap's right side, then runs on met3 under the comparator between
# vcm below and a vssa line over the comparator's rail
VTH_X = 1.83
VTH_Y = 2.3
SHIELD = (2.85, 3.35)
SHIELD_START = 0.6
SHIELD_TIES = (1.2, 15.0, 30.0)


def middle(box):
    return (round((box[0] + box[2]) / 2, 3), round((box[1] + box[3]) / 2, 3))


def moved(box, x, y):
    return (round(box[0] + x, 3), round(box[1] + y, 3), round(box[2] + x, 3), round(box[3] + y, 3))


def contact(cell, x, y, lower, upper, columns=1, rows=1):
    # centres on the 0.01 um grid keep every cut its size after snapping
    paint.via(cell, round(x, 2), round(y, 2), lower, upper, columns, rows)


def plate(cell):
    """Bounding box of the largest met3 polygon under a cell, the op-amp's Miller capacitor bottom plate."""
    layer, datatype = paint.LAYERS["met3"]
    polygons = cell.get_polygons(layer=layer, datatype=datatype)
    (x0, y0), (x1, y1) = max(polygons, key=lambda polygon: polygon.area()).bounding_box()
    return (x0, y0, x1, y1)


def draw(folder):
    folder = Path(folder)
    body = gdstk.Cell("rdc_core_body")
    ports = {}

    # blocks in one row, abutting at the ends of their vssa rails
    pins = {}
    edges = {}
    x = LEFT
    for name, module in BLOCKS.items():
        cell, block_ports = module.draw(folder / module.__name__.split(".")[-1])
        (_, _), (_, height) = cell.bounding_box()
        width = block_ports["vssa"][1][2]
        body.add(gdstk.Reference(cell, (x, ROW_Y)))
        pins[name] = {pin: (layer, moved(box, x, ROW_Y)) for pin, (layer, box) in block_ports.items()}
        edges[name] = (x, x + width, ROW_Y + height)
        if name == "integrator":
            top_bus = max(paint.shapes(cell, "met4"), key=lambda box: (box[3], box[2] - box[0]))
            ports["sen_sum"] = ("met4", moved(top_bus, x, ROW_Y))
        if name == "ota":
            capacitor = moved(plate(cell), x, ROW_Y)
        if name == "sw":
            switches = cell
        x += width + GAPS[name]

    def pin(block, name):
        return pins[block][name][1]

    # the dividers reach over the comparator, above its top
    over = [polygon.bounding_box()[0][1] + ROW_Y for polygon in switches.get_polygons()
            if polygon.bounding_box()[1][0] + edges["sw"][0] > edges["cmp"][0]]
    if over and min(over) < edges["cmp"][2] + OVERHANG_CLEAR:
        raise ValueError(f"the switches reach over the comparator at y {min(over):.2f}, "
                         f"within {OVERHANG_CLEAR} um of its top at {edges['cmp'][2]:.2f}")

    # vssa
    rail = paint.rect(body, "met1", 0, pin("sw", "vssa")[1], LEFT, pin("sw", "vssa")[3])
    ports["vssa"] = ("met1", (0, rail[1], RISER, rail[3]))
    for left, right in (("sw", "cmp"), ("cmp", "ota")):
        top = min(pin(left, "vssa")[3], pin(right, "vssa")[3])
        paint.rect(body, "met1", edges[left][1], ROW_Y, edges[right][0], top)

    # vdda bus above the row
    bus_low = max(edges[name][2] for name in RAIL_VIA) + BUS_CLEAR
    riser_x = {name: round(edges[name][1] - offset, 2) for name, offset in RAIL_VIA.items()}
    for name, x in riser_x.items():
        y = round(middle(pin(name, "vdda"))[1], 2)
        contact(body, x, y, "met1", "met3", columns=2, rows=2)
        paint.rect(body, "met3", x - RISER / 2, y - RISER / 2, x + RISER / 2, bus_low + BUS)
    bus = paint.rect(body, "met3", 0, bus_low, riser_x["ota"] + RISER / 2, bus_low + BUS)
    ports["vdda"] = ("met3", (0, bus[1], RISER, bus[3]))

    # vth from the switches to cmp.inn
    gap = edges["sw"][1]
    vth, inn = middle(pin("sw", "vth")), middle(pin("cmp", "inn"))
    x = round(gap + VTH_X, 2)
    paint.wire(body, "met2", [(vth[0], vth[1]), (x, vth[1])], WIRE)
    contact(body, x, vth[1], "met2", "met4")
    paint.rect(body, "met3", x - WIDE / 2, vth[1] - WIDE / 2, x + WIDE / 2, vth[1] + WIDE / 2)
    paint.wire(body, "met4", [(x, vth[1]), (x, VTH_Y)], WIRE)
    contact(body, x, VTH_Y, "met3", "met4")
    paint.wire(body, "met3", [(x, VTH_Y), (inn[0], VTH_Y)], WIRE)
    contact(body, inn[0], VTH_Y, "met2", "met3")
    paint.wire(body, "met2", [(inn[0], VTH_Y), (inn[0], inn[1])], WIRE)

    # vssa line above vth, tied down to the comparator's rail
    paint.rect(body, "met3", x + SHIELD_START, SHIELD[0], inn[0] + SHIELD_START, SHIELD[1])
    for offset in SHIELD_TIES:
        contact(body, x + offset, round(sum(SHIELD) / 2, 2), "met1", "met3")

    # qb to the comparator and down to the bottom edge
    x = gap + QB_X
    sw_qb, cmp_qb = middle(pin("sw", "qb")), middle(pin("cmp", "qb"))
    paint.wire(body, "met2", [(sw_qb[0], sw_qb[1]), (x, sw_qb[1]), (x, cmp_qb[1]), (cmp_qb[0], cmp_qb[1])], WIRE)
    paint.rect(body, "met2", x - PORT / 2, 0, x + PORT / 2, cmp_qb[1])
    ports["qb"] = ("met2", (round(x - PORT / 2, 3), 0, round(x + PORT / 2, 3), PORT))

    # q likewise, crossing qb on met3
    x = gap + Q_X
    sw_q, cmp_q = middle(pin("sw", "q")), middle(pin("cmp", "q"))
    paint.wire(body, "met2", [(sw_q[0], sw_q[1]), (x, sw_q[1]), (x, cmp_q[1]), (cmp_q[0], cmp_q[1])], WIRE)
    # the jog spans only the qb stub, away from vth's drop beside it
    high, low = cmp_qb[1] + Q_JOG[0], cmp_qb[1] - Q_JOG[1]
    paint.wire(body, "met2", [(x, cmp_q[1]), (x, high)], WIRE)
    contact(body, x, high, "met2", "met3")
    paint.wire(body, "met3", [(x, high), (x, low)], WIDE)
    contact(body, x, low, "met2", "met3")
    paint.rect(body, "met2", x - PORT / 2, 0, x + PORT / 2, low)
    ports["q"] = ("met2", (round(x - PORT / 2, 3), 0, round(x + PORT / 2, 3), PORT))

    # vout from cmp.inp onto the capacitor's bottom plate
    inp = middle(pin("cmp", "inp"))
    x = round((edges["cmp"][1] + edges["ota"][0]) / 2, 2)
    if not capacitor[1] + WIDE < inp[1] < capacitor[3] - WIDE:
        raise ValueError(f"cmp.inp at y {inp[1]} misses the op-amp's bottom plate {capacitor}")
    paint.wire(body, "met2", [(inp[0], inp[1]), (x, inp[1])], WIRE)
    contact(body, x, inp[1], "met2", "met3")
    paint.wire(body, "met3", [(x, inp[1]), (capacitor[0] + WIDE, inp[1])], WIDE)

    # bias, osc and gsel straight down
    for name, block, block_pin in (("osc", "cmp", "osc"), ("ib_cmp", "cmp", "ib"), ("ib_ota", "ota", "ib"),
                                   ("gsel", "sw", "gsel")):
        x0, _, x1, y1 = pin(block, block_pin)
        paint.rect(body, "met2", x0, 0, x1, y1)
        ports[name] = ("met2", (x0, 0, x1, PORT))

    # vcm along the channel and up the left side
    x0, _, x1, y1 = pin("ota", "inp")
    x = round((x0 + x1) / 2, 2)
    paint.rect(body, "met2", x0, CHANNEL_Y - PORT / 2, x1, y1)
    contact(body, x, CHANNEL_Y, "met2", "met3")
    vcm_y = round(middle(pin("sw", "vcm"))[1], 2)
    paint.wire(body, "met3", [(x, CHANNEL_Y), (RISER_X, CHANNEL_Y), (RISER_X, vcm_y)], WIDE)
    contact(body, RISER_X, vcm_y, "met2", "met3")

    # left ports out to the edge
    for name in ("vcm", "vhi", "vlo", "vexr"):
        _, y0, x1, y1 = pin("sw", name)
        paint.rect(body, "met2", 0, y0, x1, y1)
        ports[name] = ("met2", (0, y0, PORT, y1))

    return body, {name: ports[name] for name in PORTS}


if __name__ == "__main__":
    top = paint.write_block("rdc_core", draw)
    (_, _), (width, height) = top.bounding_box()
    print(f"rdc_core {width:.2f} x {height:.2f} um, {width * height:.0f} um2")
