import gdstk

from layout import draw as paint
from layout.rdc_ota import PORT, RAIL, contact, moved, port_box, tap_row

DEVICES = {
    "rz": ("sky130_fd_pr__res_high_po_1p41", {"l": 4.51, "guard": 1}),
    "unit": ("sky130_fd_pr__cap_mim_m3_1", {"w": 25, "l": 25}),
}

COLUMNS = 4
ROWS = 4
PITCH_X = 26.86
PITCH_Y = 26.0
ARRAY_X = 17.43
ARRAY_Y = 15.4
BUS = 1.0

# substrate ring
RING = 0.41
RING_CLEAR = 0.28
RING_X = 0.96
OUTER_MARGIN = 0.8

# the op-amp's inn and out leave its right edge at these heights, so the two blocks abutted join on met2
SEN_SUM_Y = 8.475
VOUT_Y = 14.3


def draw_body(cells):
    body = gdstk.Cell("integrator_body")
    ports = {}
    unit = cells[paint.name_of(*DEVICES["unit"])]
    rz = cells[paint.name_of(*DEVICES["rz"])]

    bottom_plate = paint.shapes(unit, "met3")[0]
    top_plate, contact_strip = sorted(paint.shapes(unit, "met4"), key=lambda box: box[0])
    width = ARRAY_X + (COLUMNS - 1) * PITCH_X + bottom_plate[2]
    top_row = ARRAY_Y + (ROWS - 1) * PITCH_Y
    lower_bus = ARRAY_Y + contact_strip[1] - 0.3 - BUS
    upper_bus = top_row + contact_strip[3] + 0.3

    # the ring's right side stands clear of the last contact strip
    ring_x = round(width + RING_X, 2)
    outer = ring_x + OUTER_MARGIN

    # rail and substrate taps
    ports["vssa"] = ("met1", paint.rect(body, "met1", 0, 0, outer, RAIL))
    tap_row(body, "p", 0.4, outer - 0.4, RAIL / 2)

    # capacitor array
    for i in range(COLUMNS):
        for j in range(ROWS):
            body.add(gdstk.Reference(unit, (ARRAY_X + i * PITCH_X, ARRAY_Y + j * PITCH_Y)))

    # bottom plates as one met3 sheet
    # a copy of the contact strip left of the first column gives every unit the same neighbours
    left = ARRAY_X - PITCH_X + contact_strip[0] - 0.14
    paint.rect(body, "met3", left, ARRAY_Y + bottom_plate[1], width, top_row + bottom_plate[3])
    for j in range(ROWS):
        x0, y0, x1, y1 = moved([contact_strip], ARRAY_X - PITCH_X, ARRAY_Y + j * PITCH_Y)[0]
        paint.rect(body, "met4", x0, y0, x1, y1)
        for k in range(int((y1 - y0 - 0.4) / 0.4)):
            y = y0 + 0.3 + k * 0.4
            paint.rect(body, "via3", x0 + 0.14, y - 0.1, x0 + 0.34, y + 0.1)

    # top plates and buses
    right = ARRAY_X + (COLUMNS - 1) * PITCH_X + top_plate[2]
    for i in range(COLUMNS):
        x = ARRAY_X + i * PITCH_X
        paint.rect(body, "met4", x + top_plate[0], lower_bus, x + top_plate[2], upper_bus + BUS)
    paint.rect(body, "met4", 0.7, lower_bus, right, lower_bus + BUS)
    paint.rect(body, "met4", ARRAY_X + top_plate[0], upper_bus, right, upper_bus + BUS)

    # sen_sum down to its port
    paint.rect(body, "met4", 0.7, lower_bus, 1.3, SEN_SUM_Y + 0.3)
    contact(body, 1.0, SEN_SUM_Y, "met2", "met4")
    paint.rect(body, "met3", 0.75, SEN_SUM_Y - 0.25, 1.25, SEN_SUM_Y + 0.25)
    paint.rect(body, "met2", PORT, SEN_SUM_Y - 0.15, 1.2, SEN_SUM_Y + 0.15)
    port_box(body, ports, "sen_sum", (0, SEN_SUM_Y - PORT / 2, PORT, SEN_SUM_Y + PORT / 2))

    # rz between vout and cbot
    rz_x = 1.68
    ends = sorted(paint.shapes(rz, "met1"), key=lambda box: box[1])
    rz_y = round(VOUT_Y - (ends[0][1] + ends[0][3]) / 2, 2)
    body.add(gdstk.Reference(rz, (rz_x, rz_y)))
    high_end = moved(ends, rz_x, rz_y)[1]
    contact(body, rz_x, VOUT_Y, "met1", "met2")
    paint.rect(body, "met2", PORT, VOUT_Y - 0.15, rz_x, VOUT_Y + 0.15)
    port_box(body, ports, "vout", (0, VOUT_Y - PORT / 2, PORT, VOUT_Y + PORT / 2))
    cbot_y = round((high_end[1] + high_end[3]) / 2, 2)
    contact(body, rz_x, cbot_y, "met1", "met3")
    paint.rect(body, "met3", rz_x - 0.2, cbot_y - 0.2, left + 0.1, cbot_y + 0.2)

    # rz guard ring to the rail
    ring = min(moved(paint.shapes(rz, "li"), rz_x, rz_y), key=lambda box: box[1])
    x = rz_x + 0.8
    contact(body, x, (ring[1] + ring[3]) / 2, "li", "met1")
    paint.rect(body, "met1", x - 0.15, 0, x + 0.15, ring[3])

    # tap ring round the array
    # the left side shares its implant with the guard ring of rz
    guard = moved(paint.shapes(rz, "tap"), rz_x, rz_y)
    ring_left = round(max(box[2] for box in guard) + RING_CLEAR, 2)
    ring_right = round(ring_x - RING / 2, 2)
    ring_top = round(upper_bus + BUS / 2 + RING / 2, 2)
    ring_low = round(RAIL / 2 - RING / 2, 2)
    implant_left = max(box[2] for box in moved(paint.shapes(rz, "psdm"), rz_x, rz_y)) - 0.05
    tap_strip(body, ring_left, ring_low, ring_left + RING, ring_top, implant_left)
    tap_strip(body, ring_right, ring_low, ring_right + RING, ring_top)
    tap_strip(body, ring_left, ring_top - RING, ring_right + RING, ring_top)

    # no metal5 here: a grounded sheet put 0.74 pF on sen_sum and left the op-amp 55.1 degrees at
    # the slow, cold, low-passive crossing, so the block's documentation declares metal5 blocked instead

    return body, ports


def tap_strip(cell, x0, y0, x1, y1, implant_left=None):
    """A p-tap strip with li and met1, its contacts kept off the ends where it meets another strip."""
    paint.rect(cell, "tap", x0, y0, x1, y1)
    paint.rect(cell, "psdm", x0 - 0.125 if implant_left is None else implant_left, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    paint.rect(cell, "li", x0, y0, x1, y1)
    paint.rect(cell, "met1", x0, y0, x1, y1)
    along = x1 - x0 > y1 - y0
    start, stop = (x0, x1) if along else (y0, y1)
    count = int((stop - start - 1.2) / 0.5) + 1
    first = (start + stop) / 2 - (count - 1) * 0.25
    for i in range(count):
        c = round(first + i * 0.5, 2)
        x, y = (c, (y0 + y1) / 2) if along else ((x0 + x1) / 2, c)
        for layer in ("licon", "mcon"):
            paint.rect(cell, layer, x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def draw(folder):
    specs = {paint.name_of(*spec): spec for spec in DEVICES.values()}
    return draw_body(paint.magic_devices(specs, folder))


if __name__ == "__main__":
    paint.write_block("integrator", draw)
