import parts

# device sizes, as in the schematic (finger width and length in um)
PAIR_FINGER, PAIR_L = 12.0, 0.13
SOURCE_FINGER, SOURCE_L = 6.0, 2.0
LOAD_FINGER, LOAD_L, LOAD_FIXED, LOAD_CONTROLLED = 19.0, 0.5, 6, 3
SINK_FINGER, SINK_L, SINK_FINGERS = 6.0, 2.0, 3
CASCODE_L = 0.5
SENSE_W, SENSE_L = 1.0, 9.4
CHP_WIDTH, CHP_LENGTH = 36.5, 39.1
CL_WIDTH, CL_LENGTH = 8.2, 4.4
CL_SLOT = 10.0
CPF_SIDE = 36.5

# Metal5 space between the capacitors, wider than the rule since Cl's bottom plate (xn) couples sideways to Chp and Cpf.
# at the minimum space Magic's extraction put 4.6 fF more wiring capacitance on xn than on xp, and at 1.5 um 1.9 fF
PLATE_GAP = 1.5

# finger counts of the pair and the split sources: one letter for each drain column of two fingers,
# a for XM1 or XMs1 and b for XM2 or XMs2
# pair islands from left to right, d for a dummy island
PAIR_ISLANDS = ["d", "a", "bb", "aa", "bb", "aa", "bb", "a", "d"]

# split source rows from the bottom, each with a dummy finger at either end; rows 2 and 3 swap the sides
SOURCE_ROWS = ["abbaab", "baabba", "baabba", "abbaab"]

draw = parts.Drawing("flosonic_core")
rect, label, cuts, stack, via = draw.rect, draw.label, draw.cuts, draw.stack, draw.via
poly_bar, pcell, mim = draw.poly_bar, draw.pcell, draw.mim
top_plate_tab, bottom_plate_tab = draw.top_plate_tab, draw.bottom_plate_tab


# split sources, one row of fingers for each pattern
row_pitch = 9.2
source_width = 0.3 + (2 * len(SOURCE_ROWS[0]) + 2) * (SOURCE_L + 0.38)
SA_X, SB_X, NBIAS_X = -3.5, 3.5, 0.0
VSS_STRAP = (15.6, 17.0)
for number, pattern in enumerate(SOURCE_ROWS):
    y0 = number * row_pitch
    row = draw.mos("nmos", SOURCE_FINGER, SOURCE_L, len(pattern) * 2 + 2, -source_width / 2, y0 + 2.0)

    # vss bar with its substrate tie
    rect("Metal1", -VSS_STRAP[1], y0, VSS_STRAP[1], y0 + 1.8)
    pcell("ptap1", -source_width / 2, y0 + 0.25, w=f"{round(source_width, 3)}u", l="0.7u")
    for k in [0, len(pattern) * 2 + 2] + list(range(1, len(pattern) * 2 + 2, 2)):
        row.strap(k, y0 + 1.0, y0 + 2.0)
    for j in (1, row.fingers):
        left, right = row.gate(j)
        poly_bar(left, y0 + 1.2, right, y0 + 1.82)
    for side in (-1, 1):
        via("Metal1", "Metal2", side * sum(VSS_STRAP) / 2, y0 + 0.78, 1.2, 1.2)

    # nbias bar over the active fingers
    left, right = row.gate(2)[0], row.gate(row.fingers - 1)[1]
    poly_bar(left, y0 + 8.18, right, y0 + 8.58)
    rect("Metal1", left, y0 + 8.2, right, y0 + 8.7)
    via("Metal1", "Metal3", NBIAS_X, y0 + 8.45, 0.5, 0.5)

    # drains to the sa and sb tracks
    row_tracks = {"a": y0 + 3.6, "b": y0 + 6.0}
    for y in row_tracks.values():
        rect("Metal2", row.column(2) - 0.3, y - 0.4, row.column(len(pattern) * 2) + 0.3, y + 0.4)
    for index, letter in enumerate(pattern):
        via("Metal1", "Metal2", row.column(2 + 2 * index), row_tracks[letter], 0.29, 0.6)
    via("Metal2", "Metal3", SA_X, row_tracks["a"], 0.6, 0.8)
    via("Metal2", "Metal3", SB_X, row_tracks["b"], 0.6, 0.8)

array_top = len(SOURCE_ROWS) * row_pitch

# Chp, with sb on the bottom plate and sa on the top plate through a tab above it, left of Cl
# as wide as Cpf, so the cell keeps its width, and taller than the array
# the tab is level with the pair, so sa crosses the xp column on Metal4
chp = mim(CHP_WIDTH, -CHP_WIDTH / 2, 0.9, CHP_LENGTH)
for number in range(len(SOURCE_ROWS)):
    bottom_plate_tab(chp, SB_X, number * row_pitch + 6.0)
SA_TAB_X, sa_tab_y = -13.0, chp.top + 2.0
top_plate_tab(chp, SA_TAB_X, sa_tab_y)
rect("Metal4", SA_TAB_X, sa_tab_y - 0.3, SA_X + 0.3, sa_tab_y + 0.3)
via("Metal3", "Metal4", SA_X, sa_tab_y, 0.5, 0.5)

# the sa, sb and nbias columns of Metal3 through the array
rect("Metal3", SA_X - 0.3, 3.0, SA_X + 0.3, sa_tab_y)
rect("Metal3", SB_X - 0.3, 5.4, SB_X + 0.3, array_top + 6.0)
rect("Metal3", NBIAS_X - 0.25, 0.0, NBIAS_X + 0.25, array_top + 10.0)

# cross-coupled pair, one row of islands between dummies
pair_y = array_top + 0.8
island_gap = 0.5
islands = []
x = -(sum(0.3 + 2 * len(kind) * (PAIR_L + 0.38) for kind in PAIR_ISLANDS) + island_gap * (len(PAIR_ISLANDS) - 1)) / 2
for kind in PAIR_ISLANDS:
    island = draw.mos("nmos", PAIR_FINGER, PAIR_L, 2 * len(kind), x, pair_y)
    islands.append((kind, island))
    x += island.width + island_gap

tracks = {"sa": pair_y + 0.9, "xp": pair_y + 2.3, "xn": pair_y + 3.7, "sb": pair_y + 5.1}
active_left, active_right = islands[1][1].x, islands[-2][1].x + islands[-2][1].width
for y in tracks.values():
    rect("Metal2", active_left, y - 0.3, active_right, y + 0.3)
gate_lines = {"a": pair_y + PAIR_FINGER + 1.25, "b": pair_y + PAIR_FINGER + 2.15}
for y in gate_lines.values():
    rect("Metal2", active_left, y - 0.25, active_right, y + 0.25)

for kind, island in islands:
    gates = (island.gate(1)[0], island.gate(island.fingers)[1])
    if kind == "d":
        # dummy: every terminal on vss
        poly_bar(gates[0], pair_y - 0.54, gates[1], pair_y - 0.18)
        for k in range(island.fingers + 1):
            island.strap(k, pair_y - 0.3, pair_y)
        rect("Metal1", island.x, pair_y - 0.9, island.x + island.width, pair_y - 0.2)
        side = -1 if island.x < 0 else 1
        rect("Metal1", side * VSS_STRAP[1], pair_y - 0.9, island.x + island.width / 2, pair_y - 0.49)
        via("Metal1", "Metal2", side * sum(VSS_STRAP) / 2, pair_y - 0.7, 1.2, 0.4)
        continue
    poly_bar(gates[0], pair_y + PAIR_FINGER + 0.18, gates[1], pair_y + PAIR_FINGER + 0.54)
    middle = (gates[0] + gates[1]) / 2
    line = gate_lines[kind[0]]
    rect("Metal1", middle - 0.3, pair_y + PAIR_FINGER + 0.23, middle + 0.3, line + 0.25)
    via("Metal1", "Metal2", middle, line, 0.5, 0.45)
    for k in range(island.fingers + 1):
        net = ("sa", "sb")[kind[0] == "b"] if k % 2 == 0 else ("xp", "xn")[kind[k // 2] == "b"]
        via("Metal1", "Metal2", island.column(k), tracks[net], 0.29, 0.6)

XP_X, XN_X = -8.0, 8.0
via("Metal2", "Metal3", SA_X, tracks["sa"], 0.6, 0.6)
via("Metal2", "Metal3", SB_X, tracks["sb"], 0.6, 0.6)
via("Metal2", "Metal3", XP_X, tracks["xp"], 0.6, 0.6)
via("Metal2", "Metal3", XN_X, tracks["xn"], 0.6, 0.6)
rect("Metal3", SA_X - 0.3, sa_tab_y, SA_X + 0.3, tracks["sa"] + 0.3)
rect("Metal3", SB_X - 0.3, array_top, SB_X + 0.3, tracks["sb"] + 0.3)

# Cl over the pair, xp on the top plate and xn on the bottom plate
cl = mim(CL_WIDTH, -CL_WIDTH / 2, chp.top + 1.2 + PLATE_GAP, CL_LENGTH)
top_plate_tab(cl, XP_X, cl.center().y)
bottom_plate_tab(cl, XN_X, cl.center().y)

# vss straps from the array up to the sink's bar
vss_top = pair_y + PAIR_FINGER + 12.5
for side in (-1, 1):
    rect("Metal2", side * VSS_STRAP[0], 0.0, side * VSS_STRAP[1], vss_top)

# fixed-load sink with its cascode on the right, between the pair and the loads
sink_y = pair_y + PAIR_FINGER + 4.0
sink_width = 0.3 + SINK_FINGERS * (SINK_L + 0.38)
cascode_width = 0.3 + SINK_FINGERS * (CASCODE_L + 0.38)
sink = draw.mos("nmos", SINK_FINGER, SINK_L, SINK_FINGERS, -(sink_width + 0.5 + cascode_width) / 2, sink_y)
cascode = draw.mos("nmos", SINK_FINGER, CASCODE_L, SINK_FINGERS, sink.x + sink_width + 0.5, sink_y)

# nbias from below, vcm from above on a Metal4 column up the middle
VCM_X = 0.0
left, right = sink.gate(1)[0], sink.gate(SINK_FINGERS)[1]
poly_bar(left, sink_y - 0.54, right, sink_y - 0.18)
rect("Metal1", NBIAS_X - 0.3, sink_y - 1.2, NBIAS_X + 0.3, sink_y - 0.23)
via("Metal1", "Metal3", NBIAS_X, sink_y - 0.95, 0.5, 0.5)
rect("Metal3", NBIAS_X - 0.25, array_top + 10.0, NBIAS_X + 0.25, sink_y - 0.7)
left, right = cascode.gate(1)[0], cascode.gate(SINK_FINGERS)[1]
poly_bar(left, sink_y + SINK_FINGER + 0.18, right, sink_y + SINK_FINGER + 0.54)
middle = (left + right) / 2
rect("Metal1", middle - 0.3, sink_y + SINK_FINGER + 0.23, middle + 0.3, sink_y + SINK_FINGER + 1.2)
via("Metal1", "Metal4", middle, sink_y + SINK_FINGER + 0.95, 0.5, 0.5)
rect("Metal4", VCM_X - 0.25, sink_y + SINK_FINGER + 0.7, middle + 0.25, sink_y + SINK_FINGER + 1.2)

# sink drains to the cascode sources on pcas, cascode drains on pfix out to the Cpf tab
PFIX_TAB_X = 13.0
pcas_track, pfix_track = sink_y + 3.0, sink_y + 1.2
rect("Metal2", sink.column(1) - 0.3, pcas_track - 0.3, cascode.column(2) + 0.3, pcas_track + 0.3)
for k in (1, 3):
    via("Metal1", "Metal2", sink.column(k), pcas_track, 0.29, 0.6)
for k in (0, 2):
    via("Metal1", "Metal2", cascode.column(k), pcas_track, 0.29, 0.6)
rect("Metal2", NBIAS_X - 0.3, pfix_track - 0.3, PFIX_TAB_X + 0.3, pfix_track + 0.3)
for k in (1, 3):
    via("Metal1", "Metal2", cascode.column(k), pfix_track, 0.29, 0.6)
via("Metal2", "Metal3", NBIAS_X, pfix_track, 0.6, 0.6)
via("Metal2", "Metal3", PFIX_TAB_X, pfix_track, 0.6, 0.6)

# sink sources to a vss bar that stops short of the cascode gate
for k in (0, 2):
    sink.strap(k, sink_y + 6.0, sink_y + 6.4)
rect("Metal1", -VSS_STRAP[1], sink_y + 6.3, sink.x + sink.width, sink_y + 7.7)
pcell("ptap1", sink.x, sink_y + 6.7, w=f"{round(sink.width, 3)}u", l="0.6u")
via("Metal1", "Metal2", -sum(VSS_STRAP) / 2, sink_y + 7.0, 1.2, 1.2)

# loads: one device a side with a dummy finger and the controlled fingers outside, and the fixed-load bias in the middle
load_y = sink_y + 11.0
load_fingers = 1 + LOAD_CONTROLLED + LOAD_FIXED
load_width = 0.3 + load_fingers * (LOAD_L + 0.38)
loads = {
    "xp": draw.mos("pmos", LOAD_FINGER, LOAD_L, load_fingers, -1.8 - load_width, load_y),
    "xn": draw.mos("pmos", LOAD_FINGER, LOAD_L, load_fingers, 1.8, load_y, mirror=True),
}
bias = draw.mos("pmos", LOAD_FINGER, LOAD_L, 1, -1.03, load_y)
pfix_x = bias.column(1)

# gates: pgate bars outside, one pfix bar across the middle
bar = (load_y - 0.54, load_y - 0.18)
for net, load in loads.items():
    controlled = [load.gate(j) for j in range(2, LOAD_CONTROLLED + 2)]
    left, right = min(a for a, _ in controlled), max(b for _, b in controlled)
    poly_bar(left, bar[0], right, bar[1])
    middle = (left + right) / 2
    rect("Metal1", middle - 0.3, load_y - 1.6, middle + 0.3, bar[1] - 0.05)
    via("Metal1", "Metal2", middle, load_y - 1.35, 0.5, 0.5)
fixed = [loads["xp"].gate(j) for j in range(LOAD_CONTROLLED + 2, load_fingers + 1)]
fixed += [loads["xn"].gate(j) for j in range(LOAD_CONTROLLED + 2, load_fingers + 1)]
poly_bar(min(a for a, _ in fixed), bar[0], max(b for _, b in fixed), bar[1])
rect("Metal2", loads["xp"].x, load_y - 1.6, loads["xn"].x + load_width, load_y - 1.1)
bias.strap(1, bar[0] + 0.05, load_y)
via("Metal1", "Metal3", pfix_x, load_y + 5.0, 0.29, 0.6)
rect("Metal3", pfix_x - 0.25, pfix_track, pfix_x + 0.25, load_y + 5.0)

# sources to the vdd rail over the well ties
rail = (load_y + LOAD_FINGER + 0.3, load_y + LOAD_FINGER + 2.3)
for load in loads.values():
    for k in range(1, load_fingers, 2):
        load.strap(k, load_y + LOAD_FINGER, rail[0] + 0.1)
bias.strap(0, load_y + LOAD_FINGER, rail[0] + 0.1)
well_left, well_right = loads["xp"].x - 0.6, loads["xn"].x + load_width + 0.6
rect("Metal1", well_left, rail[0], well_right, rail[1])
pcell("ntap1", loads["xp"].x, rail[0] + 0.5, w=f"{round(well_right - well_left - 1.2, 3)}u", l="1u")
rect("NWell", well_left, load_y - 0.5, well_right, rail[1] + 0.2)

# dummy fingers off, with the gate and both sides on the rail
for load in loads.values():
    left, right = load.gate(1)
    poly_bar(left, load_y + LOAD_FINGER + 0.18, right, load_y + LOAD_FINGER + 0.54)
    outer, inner = sorted((load.column(0), load.column(1)))
    rect("Metal1", outer - 0.08, load_y + LOAD_FINGER, inner + 0.08, rail[0] + 0.1)

# drains to the xp and xn tracks, out to the sense resistors
drain_track = load_y + 7.5
sense_x = {"xp": well_left - 1.5 - SENSE_W, "xn": well_right + 1.5}
for net, load in loads.items():
    columns = [load.column(k) for k in range(2, load_fingers + 1, 2)]
    far = sense_x[net] + SENSE_W / 2
    rect("Metal2", min(columns + [far]) - 0.3, drain_track - 0.3, max(columns + [far]) + 0.3, drain_track + 0.3)
    for x in columns:
        via("Metal1", "Metal2", x, drain_track, 0.29, 0.6)
    via("Metal2", "Metal3", XP_X if net == "xp" else XN_X, drain_track, 0.6, 0.6)

# sense resistors, xp and xn at the bottom, vcm at the top
sense_y = drain_track + 0.28
for net, x in sense_x.items():
    pcell("rppd", x, sense_y, w=f"{SENSE_W}u", l=f"{SENSE_L}u")
    via("Metal1", "Metal2", x + SENSE_W / 2, drain_track, 0.6, 0.29)
    via("Metal1", "Metal3", x + SENSE_W / 2, sense_y + SENSE_L + 0.28, 0.6, 0.29)
vcm_y = sense_y + SENSE_L + 0.28
rect("Metal3", sense_x["xp"] + SENSE_W / 2 - 0.3, vcm_y - 0.25, sense_x["xn"] + SENSE_W / 2 + 0.3, vcm_y + 0.25)
via("Metal3", "Metal4", VCM_X, vcm_y, 0.5, 0.5)
rect("Metal4", VCM_X - 0.25, sink_y + SINK_FINGER + 0.7, VCM_X + 0.25, vcm_y + 0.25)

# xp and xn columns of Metal3 from the pair to the loads
for x in (XP_X, XN_X):
    rect("Metal3", x - 0.3, tracks["xp"] - 0.3, x + 0.3, drain_track + 0.3)

# Cpf over the sink and the loads, pfix on the top plate through a tab right of Cl, vdd on the bottom plate from the rail
# placed above a fixed slot for Cl, so that its bottom plate meets the rail's stacks whatever Cl's length
cpf = mim(CPF_SIDE, -CPF_SIDE / 2, cl.bottom + CL_SLOT + 1.2 + PLATE_GAP)
pfix_tab_y = cpf.bottom - 2.0
top_plate_tab(cpf, PFIX_TAB_X, pfix_tab_y)
rect("Metal3", PFIX_TAB_X - 0.3, pfix_track, PFIX_TAB_X + 0.3, pfix_tab_y)
for side in (-1, 1):
    stack("Metal1", "Metal5", side * 5.0 - 0.5, (rail[0] + rail[1]) / 2 - 0.5, side * 5.0 + 0.5, (rail[0] + rail[1]) / 2 + 0.5)

# ports
label("Metal1", "vss", 0.0, 0.78)
label("Metal1", "vdd", 0.0, (rail[0] + rail[1]) / 2)
label("Metal3", "xp", XP_X, tracks["xp"])
label("Metal3", "xn", XN_X, tracks["xn"])
label("Metal2", "ga", active_left + 0.3, gate_lines["a"])
label("Metal2", "gb", active_left + 0.3, gate_lines["b"])
label("Metal3", "nbias", NBIAS_X, 0.3)
label("Metal2", "pgate", loads["xp"].x + 0.3, load_y - 1.35)
label("Metal3", "vcm", 0.0, vcm_y)

draw.write()
