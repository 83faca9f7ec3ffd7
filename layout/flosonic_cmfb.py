import parts

# device sizes, as in the schematic (finger width and length in um)
TAIL_FINGER, TAIL_L, TAIL_FINGERS = 4.8, 2.0, 6
INPUT_FINGER, INPUT_L = 3.0, 2.0
MIRROR_FINGER, MIRROR_L = 6.0, 1.0
CC_SIDE = 18.3

# pin heights match the core's pgate and vcm bars when the block sits 53.75 um above the core's bottom
PGATE_Y, VCM_Y = 3.5, 22.31
HEIGHT = 25.0

draw = parts.Drawing("flosonic_cmfb")
rect, label, stack, via = draw.rect, draw.label, draw.stack, draw.via
poly_bar, pcell, mim = draw.poly_bar, draw.pcell, draw.mim
top_plate_tab, bottom_plate_tab = draw.top_plate_tab, draw.bottom_plate_tab

# drawn with the devices centred on x = 0, then shifted so that the block is centred
LEFT, RIGHT = -9.5, 33.0


def vias(lower, upper, points, width=0.29, height=0.6):
    for x, y in points:
        via(lower, upper, x, y, width, height)


# rails, vss with its substrate tie along the bottom, vdd with its well tie along the top
rect("Metal1", LEFT, 0.0, RIGHT, 2.0)
pcell("ptap1", LEFT + 0.5, 0.65, w=f"{RIGHT - LEFT - 1.0}u", l="0.7u")
rail = (HEIGHT - 2.0, HEIGHT)

# tail, sources down to the rail
tail_y = 3.0
tail_width = 0.3 + TAIL_FINGERS * (TAIL_L + 0.38)
tail = draw.mos("nmos", TAIL_FINGER, TAIL_L, TAIL_FINGERS, -tail_width / 2, tail_y)
for k in range(0, TAIL_FINGERS + 1, 2):
    tail.strap(k, 1.9, tail_y)
tail_track = tail_y + 3.6
vias("Metal1", "Metal2", [(tail.column(k), tail_track) for k in range(1, TAIL_FINGERS, 2)])
rect("Metal2", tail.column(1) - 0.15, tail_track - 0.3, tail.column(TAIL_FINGERS - 1) + 0.15, tail_track + 0.3)

# nbias over the tail's gates, out to the left and down to the bottom edge
bar_y = tail_y + TAIL_FINGER + 0.18
left, right = tail.gate(1)[0], tail.gate(TAIL_FINGERS)[1]
poly_bar(left, bar_y, right, bar_y + 0.36)
NBIAS_X = left - 0.45
rect("Metal1", left - 0.9, bar_y + 0.05, left + 0.1, bar_y + 0.62)
via("Metal1", "Metal3", NBIAS_X, bar_y + 0.37, 0.5, 0.5)
rect("Metal3", NBIAS_X - 0.25, 0.0, NBIAS_X + 0.25, bar_y + 0.37)

# input pair in one row, XMa's fingers outside XMb's (ABBA), dummy islands at the ends
pair_y = 10.0
main_width = 0.3 + 4 * (INPUT_L + 0.38)
dummy_width = 0.3 + INPUT_L + 0.38
pair = draw.mos("nmos", INPUT_FINGER, INPUT_L, 4, -main_width / 2, pair_y)
dummies = [draw.mos("nmos", INPUT_FINGER, INPUT_L, 1, -main_width / 2 - 0.5 - dummy_width, pair_y),
           draw.mos("nmos", INPUT_FINGER, INPUT_L, 1, main_width / 2 + 0.5, pair_y)]

# dummies: every terminal on vss, through a strap outside the tail down to the rail
for side, dummy in zip((-1, 1), dummies):
    left, right = dummy.gate(1)
    poly_bar(left, pair_y - 0.54, right, pair_y - 0.18)
    outer = dummy.x - 0.8 if side < 0 else dummy.x + dummy.width + 0.8
    rect("Metal1", min(outer, dummy.column(0) - 0.08), pair_y - 0.5, max(outer, dummy.column(1) + 0.08), pair_y + 0.05)
    rect("Metal1", outer - 0.3 * (side > 0), 1.9, outer + 0.3 * (side < 0), pair_y - 0.4)

# columns from the left: mirror, tail, pgate, tail, mirror
pair_tracks = {"tail": pair_y + 0.6, "mirror": pair_y + 1.5, "pgate": pair_y + 2.4}
for k, net in enumerate(["mirror", "tail", "pgate", "tail", "mirror"]):
    via("Metal1", "Metal2", pair.column(k), pair_tracks[net], 0.29, 0.6)
for net in ("tail", "mirror"):
    columns = [pair.column(k) for k in ((1, 3) if net == "tail" else (0, 4))]
    rect("Metal2", columns[0] - 0.15, pair_tracks[net] - 0.3, columns[1] + 0.15, pair_tracks[net] + 0.3)
TAIL_X, MIRROR_X, PGATE_X, PGATE_OUT_X = -1.2, -4.0, 1.2, 9.5
rect("Metal2", pair.column(2) - 0.15, pair_tracks["pgate"] - 0.3, PGATE_X + 0.25, pair_tracks["pgate"] + 0.3)
vias("Metal2", "Metal3", [(TAIL_X, tail_track), (TAIL_X, pair_tracks["tail"])], 0.5, 0.5)
rect("Metal3", TAIL_X - 0.25, tail_track, TAIL_X + 0.25, pair_tracks["tail"])

# XMa's gates from below on vcm, XMb's over the top on vcmref
vcm_track = pair_y - 1.1
for j in (1, 4):
    left, right = pair.gate(j)
    poly_bar(left, pair_y - 0.54, right, pair_y - 0.18)
    middle = (left + right) / 2
    rect("Metal1", middle - 0.3, vcm_track - 0.25, middle + 0.3, pair_y - 0.23)
    via("Metal1", "Metal2", middle, vcm_track, 0.5, 0.5)
poly_bar(pair.gate(2)[0], pair_y + INPUT_FINGER + 0.18, pair.gate(3)[1], pair_y + INPUT_FINGER + 0.54)
VCMREF_X = pair.column(2)
vcmref_y = pair_y + INPUT_FINGER + 1.2
rect("Metal1", VCMREF_X - 0.3, pair_y + INPUT_FINGER + 0.23, VCMREF_X + 0.3, vcmref_y + 0.3)
via("Metal1", "Metal3", VCMREF_X, vcmref_y, 0.5, 0.5)
rect("Metal3", VCMREF_X - 0.25, 0.0, VCMREF_X + 0.25, vcmref_y)

# pmos mirror: drain columns abba between sources, a dummy finger at either end
MIRROR_COLUMNS = "abba"
mirror_y = 16.5
fingers = 2 * len(MIRROR_COLUMNS) + 2
mirror_width = 0.3 + fingers * (MIRROR_L + 0.38)
mirror = draw.mos("pmos", MIRROR_FINGER, MIRROR_L, fingers, -mirror_width / 2, mirror_y)
poly_bar(mirror.gate(2)[0], mirror_y - 0.54, mirror.gate(fingers - 1)[1], mirror_y - 0.18)
for k in range(1, fingers, 2):
    mirror.strap(k, mirror_y + MIRROR_FINGER, rail[0] + 0.1)
for j, (a, b) in ((1, (0, 1)), (fingers, (fingers - 1, fingers))):
    left, right = mirror.gate(j)
    poly_bar(left, mirror_y + MIRROR_FINGER + 0.18, right, mirror_y + MIRROR_FINGER + 0.54)
    rect("Metal1", mirror.column(a) - 0.08, mirror_y + MIRROR_FINGER, mirror.column(b) + 0.08, rail[0] + 0.1)
rect("Metal1", LEFT, rail[0], RIGHT, rail[1])
well_left, well_right = mirror.x - 0.6, mirror.x + mirror.width + 0.6
pcell("ntap1", mirror.x, rail[0] + 0.4, w=f"{round(mirror.width, 3)}u", l="1u")
rect("NWell", well_left, mirror_y - 1.1, well_right, rail[0] + 1.85)

mirror_tracks = {"a": mirror_y + 1.0, "b": mirror_y + 2.0}
for index, letter in enumerate(MIRROR_COLUMNS):
    k = 2 + 2 * index
    via("Metal1", "Metal2", mirror.column(k), mirror_tracks[letter], 0.29, 0.6)
    if letter == "a":
        mirror.strap(k, mirror_y - 0.5, mirror_y)
rect("Metal2", mirror.column(2) - 0.15, mirror_tracks["a"] - 0.3, mirror.column(8) + 0.15, mirror_tracks["a"] + 0.3)
rect("Metal2", mirror.column(4) - 0.15, mirror_tracks["b"] - 0.3, PGATE_OUT_X + 0.25, mirror_tracks["b"] + 0.3)
vias("Metal2", "Metal3", [(MIRROR_X, pair_tracks["mirror"]), (MIRROR_X, mirror_tracks["a"])], 0.5, 0.5)
rect("Metal3", MIRROR_X - 0.25, pair_tracks["mirror"], MIRROR_X + 0.25, mirror_tracks["a"])
vias("Metal2", "Metal3", [(PGATE_X, pair_tracks["pgate"]), (PGATE_X, mirror_tracks["b"])], 0.5, 0.5)
rect("Metal3", PGATE_X - 0.25, pair_tracks["pgate"], PGATE_X + 0.25, mirror_tracks["b"])

# Cc beside the devices, pgate on the top plate and vcm on the bottom plate, both out to the right edge
cc = mim(CC_SIDE, 11.0, 2.5)
TAB_X = cc.right + 2.0
top_plate_tab(cc, TAB_X, PGATE_Y)
bottom_plate_tab(cc, TAB_X, VCM_Y)
vias("Metal2", "Metal3", [(PGATE_OUT_X, mirror_tracks["b"]), (PGATE_OUT_X, PGATE_Y), (TAB_X, PGATE_Y)], 0.5, 0.5)
rect("Metal3", PGATE_OUT_X - 0.25, PGATE_Y, PGATE_OUT_X + 0.25, mirror_tracks["b"])
rect("Metal2", PGATE_OUT_X - 0.25, PGATE_Y - 0.25, TAB_X + 0.25, PGATE_Y + 0.25)
rect("Metal2", pair.gate(1)[0] + 0.7, vcm_track - 0.25, TAB_X + 0.25, vcm_track + 0.25)
via("Metal2", "Metal3", TAB_X, vcm_track, 0.5, 0.5)
rect("Metal3", TAB_X - 0.25, vcm_track, TAB_X + 0.25, VCM_Y)
for y in (PGATE_Y, VCM_Y):
    rect("Metal3", TAB_X, y - 0.25, RIGHT, y + 0.25)

# ports
label("Metal1", "vss", 0.0, 1.0)
label("Metal1", "vdd", 0.0, (rail[0] + rail[1]) / 2)
label("Metal3", "nbias", NBIAS_X, 0.3)
label("Metal3", "vcmref", VCMREF_X, 0.3)
label("Metal3", "pgate", RIGHT - 0.3, PGATE_Y)
label("Metal3", "vcm", RIGHT - 0.3, VCM_Y)

draw.top.transform(parts.pya.DTrans(parts.pya.DVector(-(LEFT + RIGHT) / 2, 0.0)))
draw.write()
