import parts

# device sizes, as in the schematic (finger width and length in um)
PASS_FINGER, PASS_L, PASS_FINGERS = 13.0, 0.26, 72
DIODE_FINGER, XMKD_FINGER = 8.7, 1.6
XME_FINGER, XMF_FINGER = 13.0, 4.3
PAIR_FINGER, PAIR_L = 5.0, 0.5
SINK_L = 2.0
SINKS = {"XMt": (4.8, 2), "XMls": (1.92, 1), "XMrs": (1.92, 1), "XMrsc": (9.6, 1), "XMcs": (0.96, 1), "XMcsc": (4.8, 1),
         "XMks": (0.96, 1)}
REPLICA_FINGER, REPLICA_L, REPLICA_CASCODE_L = 4.0, 1.0, 0.5
XMCB_FINGER, XMCB_L = 1.0, 2.0
XMREP_FINGER, XMREP_L = 1.92, 0.13
XMIN_FINGER, XMIN_L = 10.0, 0.5
XMIB_FINGER, XMIB_L = 2.0, 1.0
XMIS_FINGER = 0.96
XMST_W, XMST_L = 0.15, 20.0
RES_W = 0.5
RF_L, RIB_L, RH_L, ROFF_L = 36.8, 55.2, 114.4, 117.5
RESR_W, RESR_L = 4.0, 4.0
CO_W, CO_L = 72.0, 62.5
CF_SIDE, CR_SIDE = 40.8, 20.0

# capacitors in two columns with room for the plate tabs between them
GAP = 4.0
HALF_WIDTH = GAP / 2 + CO_W + 0.6
CAP_Y = 3.0
ROW_PITCH = CO_L + GAP

# vertical lines: vss and vdd columns at the sides, iref, refdiode and vsense down the left
# and vdd on Metal4 from the pass row down to the reference input
VSS_X, VDD_X = -70.0, 70.0
IREF_X, VSENSE_X, GATE_X, REFERENCE_VDD_X = -47.0, -52.0, -42.0, -39.0

draw = parts.Drawing("flosonic_regulator")
rect, label, stack, via = draw.rect, draw.label, draw.stack, draw.via
poly_bar, pcell, mim = draw.poly_bar, draw.pcell, draw.mim
top_plate_tab = draw.top_plate_tab


def vias(lower, upper, points, width=0.29, height=0.6):
    for x, y in points:
        via(lower, upper, x, y, width, height)


def gate_tab(device, j, bar_y, tab_y, upper):
    """Contact on finger j, narrower than the gate so that straps pass beside it, and a tab to a via at tab_y."""
    left, right = device.gate(j)
    poly_bar(left + 0.1, bar_y, right - 0.1, bar_y + 0.36)
    middle = (left + right) / 2
    rect("Metal1", middle - 0.15, min(tab_y, bar_y), middle + 0.15, max(tab_y, bar_y + 0.36))
    via("Metal1", upper, middle, tab_y, 0.5, 0.5)
    return middle


def row(kind, sizes, x, y, gap, top=None):
    """Single islands left to right, bottoms at y or tops at top."""
    devices = []
    for finger, length, fingers in sizes:
        bottom = y if top is None else top - finger
        device = draw.mos(kind, finger, length, fingers, x, bottom)
        devices.append(device)
        x += device.width + gap
    return devices


# rails: vss with its substrate tie along the bottom, vreg along the top
top_rail = (CAP_Y + 2 * ROW_PITCH + CO_L + 1.3, CAP_Y + 2 * ROW_PITCH + CO_L + 3.3)
HEIGHT = top_rail[1]
rect("Metal1", -HALF_WIDTH, 0.0, HALF_WIDTH, 2.0)
pcell("ptap1", -HALF_WIDTH + 1.0, 0.65, w=f"{round(2 * HALF_WIDTH - 2.0, 3)}u", l="0.7u")
rect("Metal1", -HALF_WIDTH, top_rail[0], HALF_WIDTH, top_rail[1])
rect("Metal2", VSS_X - 1.5, 0.0, VSS_X + 1.5, HEIGHT)
stack("Metal1", "Metal2", VSS_X - 1.5, 0.0, VSS_X + 1.5, 2.0)

# pass row under the vreg rail: dummy, 36 pass fingers, the diode and XMk, 36 pass fingers, dummy, then XMe and XMf
pass_y = top_rail[0] - 1.0 - PASS_FINGER
half = PASS_FINGERS // 2
x0 = -40.0
pcell("ntap1", x0, pass_y, w="1u", l=f"{PASS_FINGER}u")
dummy_left, pass_left = row("pmos", [(PASS_FINGER, PASS_L, 1), (PASS_FINGER, PASS_L, half)], x0 + 2.0, pass_y, 0.5)
# well ties on either side of the diode, since the row's ends are too far from its middle (LU.a)
centre_taps = [pass_left.x + pass_left.width + 0.8]
# XMd and XMk as one island of two fingers, diode_drain the column they share
diode = draw.mos("pmos", DIODE_FINGER, PASS_L, 2, centre_taps[0] + 1.8, pass_y)
xmkd = draw.mos("pmos", XMKD_FINGER, PASS_L, 1, diode.x + diode.pitch, pass_y + PASS_FINGER - XMKD_FINGER)
centre_taps.append(diode.x + diode.width + 0.8)
pass_right, dummy_right = row("pmos", [(PASS_FINGER, PASS_L, half), (PASS_FINGER, PASS_L, 1)],
                              centre_taps[1] + 1.8, pass_y, 0.5)
for x in centre_taps:
    pcell("ntap1", x, pass_y, w="1u", l=f"{PASS_FINGER}u")
xme = draw.mos("pmos", XME_FINGER, PASS_L, 1, dummy_right.x + dummy_right.width + 1.0, pass_y)
xmf_x = xme.x + xme.width + 1.0
xmf = draw.mos("pmos", XMF_FINGER, PASS_L, 1, xmf_x, pass_y + XME_FINGER - XMF_FINGER)
ntap_right = xmf.x + xmf.width + 1.0
pcell("ntap1", ntap_right, pass_y, w="1u", l=f"{PASS_FINGER}u")
# one pSD over each stretch of islands, since the islands' own implants would leave notches
for left, right in ((dummy_left, pass_left), (diode, diode), (pass_right, xmf)):
    draw.top.shapes(draw.layout.layer(14, 0)).insert(parts.pya.DBox(
        left.x - 0.18, pass_y - 0.3, right.x + right.width + 0.18, pass_y + PASS_FINGER + 0.3))
rect("NWell", x0 - 0.3, pass_y - 1.0, ntap_right + 1.3, top_rail[0])

# pass drains up to the rail
for device in (pass_left, pass_right):
    for k in range(1, half, 2):
        device.strap(k, pass_y + PASS_FINGER, top_rail[0] + 0.1)

# sources on three vdd tracks out to the vdd column, which runs down to the replica's source bar
vdd_tracks = [pass_y + 0.9, pass_y + 2.1, pass_y + 3.3]
source_columns = [x0 + 0.5, ntap_right + 0.5, centre_taps[0] + 0.5, centre_taps[1] + 0.5, dummy_left.column(0), dummy_left.column(1), diode.column(0),
                  dummy_right.column(0), dummy_right.column(1), xme.column(0), xmf.column(0)]
source_columns += [device.column(k) for device in (pass_left, pass_right) for k in range(0, half + 1, 2)]
for y in vdd_tracks:
    rect("Metal2", x0 + 0.2, y - 0.3, VDD_X + 1.5, y + 0.3)
    vias("Metal1", "Metal2", [(x, y) for x in source_columns])
xmf.strap(0, vdd_tracks[0] - 0.3, xmf.y)

# dummies off, gate and both sides on vdd
for dummy in (dummy_left, dummy_right):
    left, right = dummy.gate(1)
    poly_bar(left - 0.05, pass_y + PASS_FINGER + 0.18, right + 0.05, pass_y + PASS_FINGER + 0.54)
    rect("Metal1", dummy.column(0) - 0.08, pass_y + PASS_FINGER, dummy.column(1) + 0.08, pass_y + PASS_FINGER + 0.6)

# gate bars under the pass fingers, broken under XMk, each with a tab down to a Metal2 gate line
# XMk's drain down to the same line
poly_bar(pass_left.gate(1)[0], pass_y - 0.54, diode.gate(1)[1], pass_y - 0.18)
poly_bar(pass_right.gate(1)[0], pass_y - 0.54, pass_right.gate(half)[1], pass_y - 0.18)
gate_y = pass_y - 1.3
for device in (diode, pass_right):
    x = sum(device.gate(1)) / 2
    rect("Metal1", x - 0.15, gate_y - 0.3, x + 0.15, pass_y - 0.23)
    via("Metal1", "Metal2", x, gate_y, 0.5, 0.5)
diode.strap(2, gate_y - 0.3, pass_y)
via("Metal1", "Metal2", diode.column(2), gate_y, 0.29, 0.6)
rect("Metal2", GATE_X - 0.25, gate_y - 0.25, VDD_X - 3.0, gate_y + 0.25)

# kbias: XMk's gate from above, up to XMkd's gate and drain, XMkd's source onto the vreg rail
left, right = diode.gate(2)
poly_bar(left - 0.05, pass_y + DIODE_FINGER + 0.18, right + 0.05, pass_y + DIODE_FINGER + 0.54)
poly_bar(left - 0.05, xmkd.y - 0.54, xmkd.column(1) + 0.1, xmkd.y - 0.18)
xmkd.strap(1, xmkd.y - 0.45, xmkd.y)
xmkd.strap(0, xmkd.y + XMKD_FINGER, top_rail[0] + 0.1)
kbias_x, kbias_y = (left + right) / 2, (pass_y + DIODE_FINGER + xmkd.y) / 2
rect("Metal1", kbias_x - 0.15, pass_y + DIODE_FINGER + 0.3, kbias_x + 0.15, xmkd.y - 0.3)
via("Metal1", "Metal4", kbias_x, kbias_y, 0.5, 0.5)

# XMe and XMf: side bar on top, XMe's drain onto it, XMf's drain down to the gate line
poly_bar(xme.gate(1)[0], pass_y + PASS_FINGER + 0.18, xmf.gate(1)[1], pass_y + PASS_FINGER + 0.54)
xme.strap(1, pass_y + PASS_FINGER, pass_y + PASS_FINGER + 0.3)
xmf.strap(1, gate_y - 0.3, xmf.y)
via("Metal1", "Metal2", xmf.column(1), gate_y, 0.29, 0.6)
side_x = xme.column(1)
via("Metal1", "Metal4", side_x, pass_y + 6.0, 0.29, 0.6)

# nref sinks in one row, tops level under the nref bar, sources down to a vss bar
sink_top = gate_y - 3.7
sinks = dict(zip(SINKS, row("nmos", [(finger, SINK_L, fingers) for finger, fingers in SINKS.values()],
                            -40.0, None, 1.0, top=sink_top)))
sink_bottom = sink_top - max(finger for finger, _ in SINKS.values())
vss_bar = (sink_bottom - 3.0, sink_bottom - 1.0)
rect("Metal1", VSS_X - 1.5, vss_bar[0], 56.0, vss_bar[1])
pcell("ptap1", VSS_X, (vss_bar[0] + vss_bar[1]) / 2 - 0.35, w=f"{round(56.0 - 1.0 - VSS_X, 3)}u", l="0.7u")
stack("Metal1", "Metal2", VSS_X - 1.5, vss_bar[0], VSS_X + 1.5, vss_bar[1])
for name, column in (("XMt", 0), ("XMt", 2), ("XMls", 0), ("XMrs", 0), ("XMcs", 0), ("XMks", 0)):
    sinks[name].strap(column, vss_bar[1] - 0.1, sinks[name].y)
first, last = sinks["XMt"], sinks["XMks"]
poly_bar(first.gate(1)[0], sink_top + 0.18, last.gate(1)[1], sink_top + 0.54)

# cascoded sinks: each sink's drain to its cascode's source on Metal2
bridge_y = sink_top - 0.48
for sink, cascode in (("XMrs", "XMrsc"), ("XMcs", "XMcsc")):
    a, b = sinks[sink].column(1), sinks[cascode].column(0)
    vias("Metal1", "Metal2", [(a, bridge_y), (b, bridge_y)])
    rect("Metal2", a - 0.145, bridge_y - 0.3, b + 0.145, bridge_y + 0.3)

# drains on Metal3 columns
drain_y = sink_top - 1.4
drains = {net: sinks[name].column(1) for net, name in
          (("tail", "XMt"), ("vshift", "XMls"), ("rmirror", "XMrsc"), ("rcas", "XMcsc"))}
vias("Metal1", "Metal3", [(x, drain_y) for x in drains.values()])

# kbias on Metal4 from XMks's drain up to the pass row, over the nref line
xmks = sinks["XMks"]
x, y = xmks.column(1), xmks.y + SINKS["XMks"][0] / 2
via("Metal1", "Metal4", x, y, 0.29, 0.6)
rect("Metal4", x - 0.25, y, x + 0.25, kbias_y + 0.25)
rect("Metal4", x - 0.25, kbias_y - 0.25, kbias_x + 0.25, kbias_y + 0.25)

# nref: a tab off the bar between XMrsc and XMcs
nref_x = (sinks["XMrsc"].x + sinks["XMrsc"].width + sinks["XMcs"].x) / 2
nref_y = sink_top + 1.1
rect("Metal1", nref_x - 0.15, sink_top + 0.23, nref_x + 0.15, nref_y)
via("Metal1", "Metal3", nref_x, nref_y, 0.5, 0.5)

# input pair in one row, XMa's fingers outside XMb's (ABBA), dummy islands at the ends
pair_y = vss_bar[0] - 3.4 - PAIR_FINGER
pair_dummy_left, pair, pair_dummy_right = row(
    "nmos", [(PAIR_FINGER, PAIR_L, 1), (PAIR_FINGER, PAIR_L, 4), (PAIR_FINGER, PAIR_L, 1)], -40.0, pair_y, 0.5)
for dummy in (pair_dummy_left, pair_dummy_right):
    left, right = dummy.gate(1)
    poly_bar(left, pair_y + PAIR_FINGER + 0.18, right, pair_y + PAIR_FINGER + 0.54)
    rect("Metal1", dummy.column(0) - 0.08, pair_y + PAIR_FINGER, dummy.column(1) + 0.08, vss_bar[0] + 0.1)

# columns from the left: gate, tail, side, tail, gate
pair_tracks = {"tail": pair_y + 0.6, "gate": pair_y + 1.5, "side": pair_y + 2.4}
for k, net in enumerate(["gate", "tail", "side", "tail", "gate"]):
    via("Metal1", "Metal4" if net == "side" else "Metal2", pair.column(k), pair_tracks[net], 0.29, 0.6)
tail_x = drains["tail"]
rect("Metal2", tail_x - 0.25, pair_tracks["tail"] - 0.3, pair.column(3) + 0.15, pair_tracks["tail"] + 0.3)
via("Metal2", "Metal3", tail_x, pair_tracks["tail"], 0.5, 0.5)
rect("Metal3", tail_x - 0.25, pair_tracks["tail"], tail_x + 0.25, drain_y)
rect("Metal2", GATE_X - 0.25, pair_tracks["gate"] - 0.3, pair.column(4) + 0.15, pair_tracks["gate"] + 0.3)
vias("Metal2", "Metal3", [(GATE_X, pair_tracks["gate"]), (GATE_X, gate_y)], 0.5, 0.5)
rect("Metal3", GATE_X - 0.25, pair_tracks["gate"], GATE_X + 0.25, gate_y)

# side on Metal4 from the pair up to XMe's drain
side_y = pair_tracks["side"]
rect("Metal4", pair.column(2) - 0.25, side_y - 0.25, side_x + 0.25, side_y + 0.25)
rect("Metal4", side_x - 0.25, side_y - 0.25, side_x + 0.25, pass_y + 6.3)

# XMb's gates on top to the vshift line, XMa's from below to the vrep line
vshift_y = pair_y + PAIR_FINGER + 1.6
poly_bar(pair.gate(2)[0], pair_y + PAIR_FINGER + 0.18, pair.gate(3)[1], pair_y + PAIR_FINGER + 0.54)
x = pair.column(2)
rect("Metal1", x - 0.25, pair_y + PAIR_FINGER + 0.23, x + 0.25, vshift_y + 0.25)
via("Metal1", "Metal2", x, vshift_y, 0.5, 0.5)
vrep_y = pair_y - 4.5
for j in (1, 4):
    left, right = pair.gate(j)
    poly_bar(left, pair_y - 0.54, right, pair_y - 0.18)
    middle = (left + right) / 2
    rect("Metal1", middle - 0.25, vrep_y - 0.25, middle + 0.25, pair_y - 0.23)
    via("Metal1", "Metal2", middle, vrep_y, 0.5, 0.5)
vrep_left = (pair.gate(1)[0] + pair.gate(1)[1]) / 2

# vshift: XRh's top end, XMb's gates and XMls's drain
RH_X = -50.0
rh_y = vshift_y - 0.28 - RH_L
pcell("rppd", RH_X, rh_y, w=f"{RES_W}u", l=f"{RH_L}u")
rh_middle = RH_X + RES_W / 2
via("Metal1", "Metal2", rh_middle, vshift_y, 0.6, 0.29)
rect("Metal2", rh_middle - 0.3, vshift_y - 0.25, drains["vshift"] + 0.25, vshift_y + 0.25)
via("Metal2", "Metal3", drains["vshift"], vshift_y, 0.5, 0.5)
rect("Metal3", drains["vshift"] - 0.25, vshift_y, drains["vshift"] + 0.25, drain_y)

# vsense from the top edge down to XRh's foot
foot = rh_y - 0.28
rect("Metal1", VSENSE_X - 0.25, foot - 0.15, rh_middle + 0.23, foot + 0.15)
via("Metal1", "Metal3", VSENSE_X, foot, 0.5, 0.5)
rect("Metal3", VSENSE_X - 0.25, foot, VSENSE_X + 0.25, HEIGHT)

# XRf: refdiode at its foot, nref at its top onto the sink bar and down over its body to XMis
RF_X = -45.0
rf_top = vss_bar[0] - 0.8
rf_y = rf_top - 0.28 - RF_L
pcell("rhigh", RF_X, rf_y, w=f"{RES_W}u", l=f"{RF_L}u")
rf_middle = RF_X + RES_W / 2
via("Metal1", "Metal3", rf_middle, rf_top, 0.6, 0.29)
via("Metal1", "Metal3", rf_middle, sink_top + 0.6, 0.5, 0.5)
rect("Metal1", rf_middle - 0.25, sink_top + 0.23, first.gate(1)[0] + 0.3, sink_top + 0.49)
foot = rf_y - 0.28

# reference input beside XRf's foot: XMin and XMib over an ntap bar, XRib on its side above them,
# then XMis and XMst under a ptap bar
xmin = draw.mos("pmos", XMIN_FINGER, XMIN_L, 1, RF_X + 2.0, foot - 1.5)
reference_top = xmin.y + XMIN_FINGER
ntap_y = xmin.y - 1.44
rib_y = reference_top + 1.26
nmos_y = rib_y + 1.2
reference_tab_y = nmos_y + 2.0
ptap_bar = (reference_tab_y + 0.7, reference_tab_y + 2.3)

# XRib rotated, its head over XMin's gate and its foot over XMib's drain
gate_middle = sum(xmin.gate(1)) / 2
rib_x = gate_middle + RIB_L + 0.28
rib = draw.layout.create_cell("rhigh", "SG13_dev", {"w": f"{RES_W}u", "l": f"{RIB_L}u"})
draw.top.insert(parts.pya.DCellInstArray(
    rib.cell_index(), parts.pya.DTrans(parts.pya.DTrans.R90, parts.pya.DVector(rib_x, rib_y))))
rib_foot = rib_x + 0.28
xmib = draw.mos("pmos", XMIB_FINGER, XMIB_L, 1, rib_foot - 0.53 - XMIB_L, reference_top - XMIB_FINGER)

# the PCell widens a finger under 0.3 um to 0.3 um at its contacts, so XMst's gate starts 0.37 um in
xmst_x = rib_foot - XMST_L - 0.59
pcell("nmos", xmst_x, nmos_y, w=f"{XMST_W}u", l=f"{XMST_L}u", ng=1)
xmis = draw.mos("nmos", XMIS_FINGER, SINK_L, 1, xmin.x, nmos_y)

# ties: an ntap bar under one NWell for both pmos, a ptap bar over the nmos
tap_width = xmib.x + xmib.width - xmin.x
pcell("ntap1", xmin.x, ntap_y, w=f"{round(tap_width, 3)}u", l="1u")
rect("NWell", xmin.x - 0.31, ntap_y - 0.24, xmin.x + tap_width + 0.31, reference_top + 0.31)
rect("Metal1", xmin.x - 0.3, ptap_bar[0], xmst_x + 1.5, ptap_bar[1])
pcell("ptap1", xmin.x, ptap_bar[0] + 0.45, w=f"{round(xmst_x + 1.0 - xmin.x, 3)}u", l="0.7u")

# iref up from the bottom edge to XMin's source, refdiode from XMin's drain and XRf's foot to the top edge
iref_y = xmin.y + 0.35
rect("Metal3", IREF_X - 0.25, 0.0, IREF_X + 0.25, iref_y)
via("Metal2", "Metal3", IREF_X, iref_y, 0.5, 0.5)
rect("Metal2", IREF_X - 0.25, iref_y - 0.25, xmin.column(1), iref_y + 0.25)
via("Metal1", "Metal2", xmin.column(1), iref_y, 0.29, 0.6)
rect("Metal1", IREF_X - 0.25, foot - 0.15, xmin.column(0) + 0.08, foot + 0.15)
via("Metal1", "Metal3", IREF_X, foot, 0.5, 0.5)
rect("Metal3", IREF_X - 0.25, foot, IREF_X + 0.25, HEIGHT)

# inbias: XMin's gate, XRib's head and XMis's drain
left, right = xmin.gate(1)
poly_bar(left - 0.05, reference_top + 0.18, right + 0.05, reference_top + 0.54)
rect("Metal1", gate_middle - 0.15, reference_top + 0.3, gate_middle + 0.15, rib_y + 0.4)
x = xmis.column(0)
rect("Metal1", x - 0.08, rib_y + 0.1, x + 0.08, nmos_y)
rect("Metal1", x - 0.08, rib_y + 0.1, gate_middle + 0.15, rib_y + 0.4)

# inbias_top: XMib's gate and drain, XRib's foot and XMst's drain on one strap
left, right = xmib.gate(1)
poly_bar(left, reference_top + 0.18, right, reference_top + 0.54)
rect("Metal1", right - 0.1, reference_top + 0.23, rib_foot, reference_top + 0.49)
rect("Metal1", rib_foot - 0.08, reference_top, rib_foot + 0.08, nmos_y + 0.28)

# vdd: the Metal4 line onto the ntap bar, XMib's source down to it, and XMst's gate on Metal2
xmib.strap(0, ntap_y + 0.8, xmib.y)
rect("Metal4", REFERENCE_VDD_X - 0.3, ntap_y + 0.5, REFERENCE_VDD_X + 0.3, vdd_tracks[0])
via("Metal2", "Metal4", REFERENCE_VDD_X, vdd_tracks[0], 0.6, 0.6)
via("Metal1", "Metal4", REFERENCE_VDD_X, ntap_y + 0.5, 0.6, 0.6)
via("Metal2", "Metal4", REFERENCE_VDD_X, reference_tab_y, 0.6, 0.6)
x = xmst_x + 0.77
poly_bar(x - 0.3, nmos_y + 0.405, x + 0.3, nmos_y + 0.765)
rect("Metal1", x - 0.15, nmos_y + 0.5, x + 0.15, reference_tab_y)
via("Metal1", "Metal2", x, reference_tab_y, 0.5, 0.5)
rect("Metal2", REFERENCE_VDD_X - 0.3, reference_tab_y - 0.25, x, reference_tab_y + 0.25)

# nref: XMis's gate across to the Metal3 line down from XRf's top
x = gate_tab(xmis, 1, nmos_y + XMIS_FINGER + 0.18, reference_tab_y, "Metal2")
rect("Metal2", rf_middle - 0.25, reference_tab_y - 0.25, x, reference_tab_y + 0.25)
via("Metal2", "Metal3", rf_middle, reference_tab_y, 0.5, 0.5)
rect("Metal3", rf_middle - 0.25, reference_tab_y, rf_middle + 0.25, sink_top + 0.6)

# vss: XMis's and XMst's sources up to the ptap bar, and the bar across on Metal2 to the vss column
xmis.strap(1, nmos_y + XMIS_FINGER, ptap_bar[0] + 0.1)
rect("Metal1", xmst_x + 0.07, nmos_y + 0.28, xmst_x + 0.23, ptap_bar[0] + 0.1)
y = sum(ptap_bar) / 2
via("Metal1", "Metal2", xmin.x + 0.5, y, 0.5, 0.5)
rect("Metal2", VSS_X, y - 0.3, xmin.x + 0.75, y + 0.3)

# replica: XMrep over XRoff, and the cascoded pmos source beside it
rep_y = pair_y + 3.0
xmrep = draw.mos("nmos", XMREP_FINGER, XMREP_L, 1, 18.0, rep_y)
left, right = xmrep.gate(1)
rep_top = rep_y + XMREP_FINGER
poly_bar(left - 0.2, rep_top + 0.18, right + 0.2, rep_top + 0.54)
rect("Metal1", xmrep.column(0) - 0.145, rep_y + 0.18, xmrep.column(0) + 0.145, rep_top + 0.6)
via("Metal1", "Metal3", xmrep.column(0), rep_y + 0.48, 0.29, 0.6)
rect("Metal3", xmrep.column(0) - 0.25, vrep_y, xmrep.column(0) + 0.25, rep_y + 0.48)
roff_x = xmrep.column(1) - RES_W / 2
roff_head = rep_y - 1.0
roff_y = roff_head - 0.28 - ROFF_L
pcell("rppd", roff_x, roff_y, w=f"{RES_W}u", l=f"{ROFF_L}u")
xmrep.strap(1, roff_head, rep_y)
rect("Metal1", xmrep.column(1) - 0.23, 1.0, xmrep.column(1) + 0.23, roff_y - 0.15)

replica_y = pair_y
xmrp, xmrpc, xmrm, xmrc, xmcb = row("pmos", [
    (REPLICA_FINGER, REPLICA_L, 1), (REPLICA_FINGER, REPLICA_CASCODE_L, 1), (REPLICA_FINGER, REPLICA_L, 1),
    (REPLICA_FINGER, REPLICA_CASCODE_L, 1), (XMCB_FINGER, XMCB_L, 1)], 23.0, replica_y, 1.0)
replica_right = xmcb.x + xmcb.width
replica_bar = (replica_y + REPLICA_FINGER + 1.0, replica_y + REPLICA_FINGER + 3.0)
rect("Metal1", xmrp.x - 1.0, replica_bar[0], VDD_X + 1.5, replica_bar[1])
stack("Metal1", "Metal2", VDD_X - 1.5, replica_bar[0], VDD_X + 1.5, replica_bar[1])
rect("Metal2", VDD_X - 1.5, replica_bar[0], VDD_X + 1.5, HEIGHT)
pcell("ntap1", xmrp.x, replica_bar[0] + 0.5, w=f"{round(replica_right - xmrp.x, 3)}u", l="1u")
rect("NWell", xmrp.x - 1.0, replica_y - 1.2, replica_right + 1.0, replica_bar[1] + 0.2)
for device, finger in ((xmrp, REPLICA_FINGER), (xmrm, REPLICA_FINGER), (xmcb, XMCB_FINGER)):
    device.strap(0, replica_y + finger, replica_bar[0] + 0.1)

# rtop and rout across the cascode pairs
link_y = replica_y + 2.0
for lower, upper in ((xmrp, xmrpc), (xmrm, xmrc)):
    a, b = lower.column(1), upper.column(0)
    vias("Metal1", "Metal2", [(a, link_y), (b, link_y)])
    rect("Metal2", a - 0.145, link_y - 0.3, b + 0.145, link_y + 0.3)

# gates from below: rmirror and rcas lines, each reaching its sink's drain
rmirror_y, rcas_y = replica_y - 1.8, replica_y - 3.0
bar_y = replica_y - 0.54
rmirror_gates = [gate_tab(device, 1, bar_y, rmirror_y, "Metal2") for device in (xmrp, xmrm)]
rcas_gates = [gate_tab(device, 1, bar_y, rcas_y, "Metal2") for device in (xmrpc, xmrc, xmcb)]
x = xmrpc.column(1)
via("Metal1", "Metal2", x, replica_y + 1.0, 0.29, 0.6)
rect("Metal2", x - 0.145, rmirror_y, x + 0.145, replica_y + 1.0)
x = xmcb.column(1)
via("Metal1", "Metal2", x, replica_y + 0.5, 0.29, 0.6)
rect("Metal2", x - 0.145, rcas_y, x + 0.145, replica_y + 0.5)
for net, y, right in (("rmirror", rmirror_y, rmirror_gates[-1]), ("rcas", rcas_y, xmcb.column(1))):
    x = drains[net]
    rect("Metal2", x - 0.25, y - 0.25, right + 0.25, y + 0.25)
    via("Metal2", "Metal3", x, y, 0.5, 0.5)
    rect("Metal3", x - 0.25, y, x + 0.25, drain_y)

# vrep: XMa's gates, XMrep, XMrc's drain and Cr's tab on one Metal2 line
XR_TAB_X = 56.0
x = xmrc.column(1)
via("Metal1", "Metal3", x, link_y, 0.29, 0.6)
rect("Metal3", x - 0.25, vrep_y, x + 0.25, link_y)
rect("Metal2", vrep_left - 0.25, vrep_y - 0.25, XR_TAB_X + 0.25, vrep_y + 0.25)
vias("Metal2", "Metal3", [(x, vrep_y), (xmrep.column(0), vrep_y), (XR_TAB_X, vrep_y)], 0.5, 0.5)

# capacitors: Co in five pieces, three on the left and two on the right under Cf and Cr
left_x, right_x = -GAP / 2 - CO_W, GAP / 2
co = [mim(CO_W, left_x, CAP_Y + row_index * ROW_PITCH, CO_L) for row_index in range(3)]
co += [mim(CO_W, right_x, CAP_Y + row_index * ROW_PITCH, CO_L) for row_index in range(2)]
cf = mim(CF_SIDE, right_x, CAP_Y + 2 * ROW_PITCH)
cr = mim(CR_SIDE, right_x + CF_SIDE + GAP, cf.top - CR_SIDE)

# Co's top plates joined on TopMetal1 and its bottom plates on Metal5, each across the gaps
for row_index in range(2):
    low = CAP_Y + row_index * ROW_PITCH + CO_L
    rect("TopMetal1", -30.0, low - 1.0, -20.0, low + GAP + 1.0)
    rect("Metal5", -42.0, low, -38.0, low + GAP)
    middle = CAP_Y + row_index * ROW_PITCH + CO_L / 2
    rect("TopMetal1", -GAP / 2 - 1.0, middle - 10.0, GAP / 2 + 1.0, middle)
    rect("Metal5", -GAP / 2, middle + 5.0, GAP / 2, middle + 15.0)
low = CAP_Y + CO_L
rect("TopMetal1", 30.0, low - 1.0, 40.0, low + GAP + 1.0)
rect("Metal5", 50.0, low, 56.0, low + GAP)

# Co's top plates up to the vreg rail
tab_y = (top_rail[0] + top_rail[1]) / 2
for x in (-62.0, -30.0, -8.0):
    top_plate_tab(co[2], x, tab_y)
    stack("Metal1", "Metal3", x - 1.1, tab_y - 0.9, x + 1.1, tab_y + 0.9)

# Resr under the bottom plates' bridge, vss at its foot down to the rail
resr_x, resr_y = -42.0, CAP_Y + CO_L - 7.5
pcell("rppd", resr_x, resr_y, w=f"{RESR_W}u", l=f"{RESR_L}u")
head = resr_y + RESR_L + 0.28
via("Metal1", "Metal3", -40.0, head, 3.0, 0.29)
rect("Metal3", -40.25, head, -39.75, low + GAP / 2)
stack("Metal3", "Metal5", -40.6, low + GAP / 2 - 0.6, -39.4, low + GAP / 2 + 0.6)
rect("Metal1", -40.25, 1.0, -39.75, resr_y - 0.13)

# Cf and Cr: bottom plates joined and down to the vss bar, top plates through tabs above them
rect("Metal5", cf.right, cr.bottom + 3.0, cr.left, vss_bar[1] + 1.6)
stack("Metal1", "Metal5", cf.right + 0.6, vss_bar[0] + 0.2, cr.left - 0.6, vss_bar[1] - 0.2)
plate_tab_y = cf.top + 2.0
top_plate_tab(cf, 22.0, plate_tab_y)
rect("Metal3", 21.75, nref_y - 0.25, 22.25, plate_tab_y)
rect("Metal3", nref_x - 0.25, nref_y - 0.25, 22.25, nref_y + 0.25)
top_plate_tab(cr, XR_TAB_X, plate_tab_y)
rect("Metal3", XR_TAB_X - 0.25, vrep_y, XR_TAB_X + 0.25, plate_tab_y)

# ports at the top edge, iref at the bottom
label("Metal1", "vreg", 0.0, tab_y)
label("Metal2", "vdd", VDD_X, HEIGHT - 0.5)
label("Metal2", "vss", VSS_X, HEIGHT - 0.5)
label("Metal3", "refdiode", IREF_X, HEIGHT - 0.3)
label("Metal3", "vsense", VSENSE_X, HEIGHT - 0.3)
label("Metal3", "iref", IREF_X, 0.3)

draw.write()
