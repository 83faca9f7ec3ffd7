import parts

# device sizes, as in the schematic (finger width and length in um)
PAIR_FINGER, PAIR_L, PAIR_FINGERS = 10.0, 0.13, 8
CASCODE_FINGER = 5.0
TAIL_FINGER, TAIL_L, TAIL_FINGERS = 12.0, 2.0, 15
RT_W, RT_L = 0.5, 34.0
CT_SIDE = 36.5

XP_X, XN_X = -8.0, 8.0
HALF_WIDTH = 24.0

draw = parts.Drawing("flosonic_buffer")
rect, label, stack, via = draw.rect, draw.label, draw.stack, draw.via
poly_bar, pcell, mim, top_plate_tab = draw.poly_bar, draw.pcell, draw.mim, draw.top_plate_tab


# vss rail with its substrate tie along the bottom
rect("Metal1", -HALF_WIDTH, 0.0, HALF_WIDTH, 1.8)
pcell("ptap1", -HALF_WIDTH + 1.0, 0.25, w=f"{2 * HALF_WIDTH - 2.0}u", l="0.7u")

# tail, sources down to the rail, drains on a Metal3 track, gate bar on top
tail_y = 2.8
tail = draw.mos("nmos", TAIL_FINGER, TAIL_L, TAIL_FINGERS, -(0.3 + TAIL_FINGERS * (TAIL_L + 0.38)) / 2, tail_y)
for k in range(0, TAIL_FINGERS + 1, 2):
    tail.strap(k, 1.0, tail_y)
tail_track = tail_y + 6.0
rect("Metal3", tail.column(1) - 0.3, tail_track - 0.3, tail.column(TAIL_FINGERS) + 0.3, tail_track + 0.3)
for k in range(1, TAIL_FINGERS + 1, 2):
    via("Metal1", "Metal3", tail.column(k), tail_track, 0.29, 0.6)
gate_left, gate_right = tail.gate(1)[0], tail.gate(TAIL_FINGERS)[1]
tail_bar = tail_y + TAIL_FINGER + 0.18
poly_bar(gate_left, tail_bar, gate_right, tail_bar + 0.4)
rect("Metal1", gate_left, tail_bar + 0.02, gate_right + 0.9, tail_bar + 0.52)

# pair below the cascodes, mirror halves about the axis, each with a dummy finger at either end
# (fingers 1 and 10, tied to the device's outer net so that they are shorted and off)
fingers = PAIR_FINGERS + 2
pair_y = tail_bar + 2.6
cascode_y = pair_y + PAIR_FINGER + 1.3
half_width = (0.3 + fingers * (PAIR_L + 0.38)) / 2
halves = []
for gate_x in (XP_X, XN_X):
    mirror = gate_x > 0
    pair = draw.mos("nmos", PAIR_FINGER, PAIR_L, fingers, gate_x - half_width, pair_y, mirror)
    cascode = draw.mos("nmos", CASCODE_FINGER, PAIR_L, fingers, gate_x - half_width, cascode_y, mirror)
    halves.append((gate_x, pair, cascode))


def dummy_bars(device, y1, y2, edge):
    """Poly bars on the two end fingers, reaching over their outer columns, which are strapped to them."""
    for finger, column in ((1, 0), (fingers, fingers)):
        left, right = device.gate(finger)
        x = device.column(column)
        poly_bar(min(left, x - 0.05), y1, max(right, x + 0.05), y2)
        device.strap(column, min(edge, (y1 + y2) / 2), max(edge, (y1 + y2) / 2))


def span(device, first, last):
    """Outer edges of fingers first to last, in either orientation."""
    edges = device.gate(first) + device.gate(last)
    return min(edges), max(edges)


pair_tail_track = pair_y + 1.2
output_track = cascode_y + 2.5
vcas_line = cascode_y + CASCODE_FINGER + 0.45
for gate_x, pair, cascode in halves:
    # pair gates from below, dummies on the tail
    left, right = span(pair, 2, fingers - 1)
    poly_bar(left, pair_y - 0.54, right, pair_y - 0.18)
    rect("Metal1", gate_x - 0.3, pair_y - 1.6, gate_x + 0.3, pair_y - 0.23)
    via("Metal1", "Metal4", gate_x, pair_y - 1.3, 0.5, 0.5)
    dummy_bars(pair, pair_y - 0.54, pair_y - 0.18, pair_y)
    for k in [0, fingers] + list(range(1, fingers, 2)):
        via("Metal1", "Metal2", pair.column(k), pair_tail_track, 0.29, 0.6)

    # pair drains up to the cascode sources on one Metal1 bar, with the cascode dummies
    bar = (pair_y + PAIR_FINGER + 0.25, cascode_y - 0.23)
    rect("Metal1", cascode.x, bar[0], cascode.x + cascode.width, bar[1])
    for k in range(2, fingers, 2):
        pair.strap(k, pair_y + PAIR_FINGER, bar[0] + 0.3)
    for k in [0, fingers] + list(range(1, fingers, 2)):
        cascode.strap(k, bar[1] - 0.3, cascode_y)
    dummy_bars(cascode, cascode_y - 0.54, cascode_y - 0.18, cascode_y)

    # cascode drains on a Metal2 track, up the gate's column on Metal3
    ends = sorted((cascode.column(2), cascode.column(fingers - 2)))
    rect("Metal2", ends[0] - 0.3, output_track - 0.3, ends[1] + 0.3, output_track + 0.3)
    for k in range(2, fingers, 2):
        via("Metal1", "Metal2", cascode.column(k), output_track, 0.29, 0.6)
    via("Metal2", "Metal3", gate_x, output_track, 0.6, 0.6)

    # cascode gates on top
    left, right = span(cascode, 2, fingers - 1)
    poly_bar(left, cascode_y + CASCODE_FINGER + 0.18, right, cascode_y + CASCODE_FINGER + 0.54)
    via("Metal1", "Metal2", gate_x, vcas_line, 0.5, 0.5)

# substrate ties beside the pairs, strapped down to the rail on Metal2
TIE_X = 11.9
for side in (-1, 1):
    pcell("ptap1", side * TIE_X - 0.5, pair_y, w="1u", l=f"{round(cascode_y + CASCODE_FINGER - pair_y, 3)}u")
    via("Metal1", "Metal2", side * TIE_X, pair_y + 1.0, 0.4, 1.2)
    rect("Metal2", side * TIE_X - 0.3, 0.3, side * TIE_X + 0.3, pair_y + 1.6)
    via("Metal1", "Metal2", side * TIE_X, 0.9, 0.6, 1.2)

# tail node: one Metal2 track under both pairs, down the axis to the tail's drains
pair_left, pair_right = halves[0][1].x, halves[1][1].x + halves[1][1].width
rect("Metal2", pair_left, pair_tail_track - 0.3, pair_right, pair_tail_track + 0.3)
via("Metal2", "Metal3", 0.0, pair_tail_track, 0.6, 0.6)
rect("Metal3", -0.3, tail_track, 0.3, pair_tail_track)

# xp and xn on Metal4 from the bottom edge
for x in (XP_X, XN_X):
    rect("Metal4", x - 0.25, 0.0, x + 0.25, pair_y - 1.05)

# Ct over the whole stack, vss on its bottom plate from the rail
ct = mim(CT_SIDE, -CT_SIDE / 2, 1.0)
for x in (-15.0, -4.0, 4.0, 15.0):
    stack("Metal1", "Metal5", x - 0.6, 0.3, x + 0.6, 1.5)

# vdd rail along the top edge, above the plate
top = ct.top + 2.6
rail = (top - 1.8, top)
rect("Metal1", -HALF_WIDTH, rail[0], HALF_WIDTH, rail[1])

# rfout and the vdd return rise alike to the top edge, rfout over the rail and the return onto it
for x in (XP_X, XN_X):
    rect("Metal3", x - 0.3, output_track - 0.3, x + 0.3, top)
via("Metal1", "Metal3", XN_X, (rail[0] + rail[1]) / 2, 0.6, 1.2)

# Rt up the right side, tailgate at the bottom with Ct's top plate, nbias at the top
rt_x, rt_y = 22.0, 3.2
pcell("rhigh", rt_x, rt_y, w=f"{RT_W}u", l=f"{RT_L}u")
rt_middle = rt_x + RT_W / 2
tailgate_y = tail_bar + 0.27
via("Metal1", "Metal3", gate_right + 0.6, tailgate_y, 0.5, 0.5)
rect("Metal3", gate_right + 0.35, tailgate_y - 0.3, rt_middle + 0.3, tailgate_y + 0.3)
rect("Metal3", rt_middle - 0.3, rt_y - 0.33, rt_middle + 0.3, tailgate_y + 0.3)
via("Metal1", "Metal3", rt_middle, rt_y - 0.33, 0.46, 0.4)
top_plate_tab(ct, ct.right + 2.1, tailgate_y)
nbias_y = rt_y + RT_L + 0.33
via("Metal1", "Metal3", rt_middle, nbias_y, 0.46, 0.4)
rect("Metal3", rt_middle - 0.3, nbias_y - 0.3, HALF_WIDTH, nbias_y + 0.3)

# vcas across both cascodes, out to the right edge
rect("Metal2", XP_X - 0.25, vcas_line - 0.25, HALF_WIDTH - 0.6, vcas_line + 0.25)
via("Metal2", "Metal3", HALF_WIDTH - 0.6, vcas_line, 0.6, 0.6)
rect("Metal3", HALF_WIDTH - 0.9, vcas_line - 0.3, HALF_WIDTH, vcas_line + 0.3)

# ports
label("Metal1", "vss", 0.0, 0.9)
label("Metal1", "vdd", 0.0, (rail[0] + rail[1]) / 2)
label("Metal4", "xp", XP_X, 0.25)
label("Metal4", "xn", XN_X, 0.25)
label("Metal3", "nbias", HALF_WIDTH - 0.2, nbias_y)
label("Metal3", "vcas", HALF_WIDTH - 0.2, vcas_line)
label("Metal3", "rfout", XP_X, top - 0.2)

draw.write()
