import parts

# device sizes, as in the schematic (finger width and length in um)
MIRROR_FINGER, MIRROR_L = 4.8, 2.0
PMOS_FINGER, PMOS_L = 8.0, 0.5
REPLICA_FINGER, CASCODE_FINGER, SHORT_L = 4.8, 0.7, 0.13
RES_W = 0.5
RF_L, RCF_L, ROFF_L, RCAS_L = 27.0, 34.0, 47.0, 34.0
CF_SIDE, CC_SIDE, CCF_SIDE, CR_SIDE, CP_SIDE = 63.2, 51.6, 36.5, 25.8, 18.3

HALF_WIDTH, HEIGHT = 51.0, 131.0

draw = parts.Drawing("flosonic_bias")
rect, label, stack, via = draw.rect, draw.label, draw.stack, draw.via
poly_bar, pcell, mim = draw.poly_bar, draw.pcell, draw.mim
top_plate_tab, bottom_plate_tab = draw.top_plate_tab, draw.bottom_plate_tab


def vias(lower, upper, points, width=0.29, height=0.6):
    for x, y in points:
        via(lower, upper, x, y, width, height)


# rails, vdd along the bottom and vss with its substrate tie along the top
rect("Metal1", -HALF_WIDTH, 0.0, HALF_WIDTH, 2.0)
rect("Metal1", -HALF_WIDTH, HEIGHT - 2.0, HALF_WIDTH, HEIGHT)
pcell("ptap1", -HALF_WIDTH + 1.0, HEIGHT - 1.35, w=f"{2 * HALF_WIDTH - 2.0}u", l="0.7u")
vss_rail_y = HEIGHT - 1.0

# capacitors: Cc and Ccf along the bottom, Cp and Cr on the left, Cf over the devices
cc = mim(CC_SIDE, -47.0, 5.0)
ccf = mim(CCF_SIDE, 10.5, 5.0)
cf = mim(CF_SIDE, -16.2, 61.6)
cp = mim(CP_SIDE, -21.2 - CP_SIDE, 61.6)
cr = mim(CR_SIDE, -21.2 - CR_SIDE, 84.9)

# bottom plates on vss: Metal5 bridges from Cc, Ccf and Cr to Cf, and Cf up to the rail
for x in (-10.0, 30.0):
    rect("Metal5", x - 1.0, cf.top, x + 1.0, vss_rail_y)
    stack("Metal1", "Metal5", x - 1.0, vss_rail_y - 0.8, x + 1.0, vss_rail_y + 0.8)
rect("Metal5", -11.0, cc.top, -9.0, cf.bottom)
rect("Metal5", 29.0, ccf.top, 31.0, cf.bottom)
rect("Metal5", cr.right, 89.0, cf.left, 91.0)

# pmos mirror: the pbias diode between its two copies, a dummy at either end
pmos_y = 66.0
pmos_names = ["dummy", "vcmref", "pbias", "vcasgen", "dummy"]
pmos = [draw.mos("pmos", PMOS_FINGER, PMOS_L, 1, -10.0 + 2.28 * index, pmos_y) for index in range(5)]
vdd_bar = (pmos_y + PMOS_FINGER + 0.4, pmos_y + PMOS_FINGER + 2.4)
rect("Metal1", -14.8, vdd_bar[0], pmos[-1].x + pmos[-1].width + 0.6, vdd_bar[1])
pcell("ntap1", pmos[0].x, vdd_bar[0] + 0.5, w=f"{round(pmos[-1].x + pmos[-1].width - pmos[0].x, 3)}u", l="1u")
# one pSD over the row, since the islands' own implants would leave notches
draw.top.shapes(draw.layout.layer(14, 0)).insert(
    parts.pya.DBox(pmos[0].x - 0.18, pmos_y - 0.3, pmos[-1].x + pmos[-1].width + 0.18, pmos_y + PMOS_FINGER + 0.3))
rect("NWell", pmos[0].x - 0.9, pmos_y - 1.0, pmos[-1].x + pmos[-1].width + 0.9, vdd_bar[1] + 0.2)

# gates of the three active devices on one bar, the diode's drain onto it
poly_bar(pmos[1].gate(1)[0], pmos_y - 0.54, pmos[3].gate(1)[1], pmos_y - 0.18)
pmos[2].strap(0, pmos_y - 0.5, pmos_y)
for device in pmos[1:4]:
    device.strap(1, pmos_y + PMOS_FINGER, vdd_bar[0] + 0.1)
for device in (pmos[0], pmos[-1]):
    left, right = device.gate(1)
    poly_bar(left, pmos_y + PMOS_FINGER + 0.18, right, pmos_y + PMOS_FINGER + 0.54)
    rect("Metal1", device.column(0) - 0.08, pmos_y + PMOS_FINGER, device.column(1) + 0.08, vdd_bar[0] + 0.1)

# pmos drains on Metal2 tracks
pmos_tracks = {"vcmref": pmos_y + 0.8, "pbias": pmos_y + 2.0, "vcasgen": pmos_y + 3.2}
VDD_X, PBIAS_X, VCMREF_X, VCASGEN_X = -14.5, -12.5, -11.5, 2.0
for device, net in zip(pmos[1:4], pmos_names[1:4]):
    via("Metal1", "Metal2", device.column(0), pmos_tracks[net], 0.29, 0.6)
rect("Metal2", VCMREF_X - 0.25, pmos_tracks["vcmref"] - 0.3, pmos[1].column(0) + 0.15, pmos_tracks["vcmref"] + 0.3)
rect("Metal2", PBIAS_X - 0.25, pmos_tracks["pbias"] - 0.3, pmos[2].column(0) + 0.15, pmos_tracks["pbias"] + 0.3)

# nmos mirror: XMnp's finger beside the two of XMref, dummy islands and substrate ties at the ends
nmos_y = 80.0
dummy_left = draw.mos("nmos", MIRROR_FINGER, MIRROR_L, 1, -10.0, nmos_y)
mirror = draw.mos("nmos", MIRROR_FINGER, MIRROR_L, 3, dummy_left.x + dummy_left.width + 0.5, nmos_y)
dummy_right = draw.mos("nmos", MIRROR_FINGER, MIRROR_L, 1, mirror.x + mirror.width + 0.5, nmos_y)
tie_x = (dummy_left.x - 1.7, dummy_right.x + dummy_right.width + 1.0)
for x in tie_x:
    pcell("ptap1", x, nmos_y, w="0.7u", l=f"{MIRROR_FINGER}u")

for dummy in (dummy_left, dummy_right):
    left, right = dummy.gate(1)
    poly_bar(left, nmos_y - 0.54, right, nmos_y - 0.18)
    rect("Metal1", dummy.column(0) - 0.08, nmos_y - 0.5, dummy.column(1) + 0.08, nmos_y + 0.05)

# column nets from the left: pbias, vss, iref, vss
vss_track, pbias_track = nmos_y + 1.0, nmos_y + 3.5
vss_points = [(dummy_left.column(0), vss_track), (dummy_left.column(1), vss_track), (mirror.column(1), vss_track),
              (mirror.column(3), vss_track), (dummy_right.column(0), vss_track), (dummy_right.column(1), vss_track),
              (tie_x[0] + 0.35, vss_track)]
vias("Metal1", "Metal2", vss_points)
VSS_X = tie_x[1] + 0.35
via("Metal1", "Metal3", VSS_X, vss_track, 0.29, 0.6)
rect("Metal2", tie_x[0] + 0.2, vss_track - 0.3, VSS_X + 0.15, vss_track + 0.3)
via("Metal1", "Metal2", mirror.column(0), pbias_track, 0.29, 0.6)
rect("Metal2", PBIAS_X - 0.25, pbias_track - 0.3, mirror.column(0) + 0.15, pbias_track + 0.3)

# XMnp's gate from below on nbias, XMref's gates over the top onto its drain
left, right = mirror.gate(1)
poly_bar(left, nmos_y - 0.54, right, nmos_y - 0.18)
NBIAS_X = (left + right) / 2
rect("Metal1", NBIAS_X - 0.3, nmos_y - 1.4, NBIAS_X + 0.3, nmos_y - 0.23)
via("Metal1", "Metal3", NBIAS_X, nmos_y - 1.15, 0.5, 0.5)
poly_bar(mirror.gate(2)[0], nmos_y + MIRROR_FINGER + 0.18, mirror.gate(3)[1], nmos_y + MIRROR_FINGER + 0.54)
mirror.strap(2, nmos_y + MIRROR_FINGER, nmos_y + MIRROR_FINGER + 0.3)
IREF_X = mirror.column(2)
iref_y = nmos_y + MIRROR_FINGER + 1.3
rect("Metal1", IREF_X - 0.3, nmos_y + MIRROR_FINGER + 0.49, IREF_X + 0.3, iref_y + 0.3)
via("Metal1", "Metal3", IREF_X, iref_y, 0.5, 0.5)

# replica and cascode diodes, each with its rppd to vss
cascode = draw.mos("nmos", CASCODE_FINGER, SHORT_L, 1, 9.0, pmos_y)
replica = draw.mos("nmos", REPLICA_FINGER, SHORT_L, 1, 11.0, pmos_y)
diode_tops = {}
for device, finger in ((cascode, CASCODE_FINGER), (replica, REPLICA_FINGER)):
    left, right = device.gate(1)
    top = pmos_y + finger
    poly_bar(left - 0.2, top + 0.18, right + 0.2, top + 0.54)
    rect("Metal1", device.column(0) - 0.08, top - 0.1, device.column(0) + 0.24, top + 0.6)
    diode_tops[device] = top
XRCAS_X, XROFF_X = 16.0, 14.0
pcell("rppd", XRCAS_X, pmos_y, w=f"{RES_W}u", l=f"{RCAS_L}u")
pcell("rppd", XROFF_X, pmos_y + 2.0, w=f"{RES_W}u", l=f"{ROFF_L}u")
rcas_foot = (XRCAS_X + RES_W / 2, pmos_y - 0.28)
roff_foot = (XROFF_X + RES_W / 2, pmos_y + 2.0 - 0.28)
vias("Metal1", "Metal2", [rcas_foot, roff_foot], 0.6, 0.29)
cascode.strap(1, rcas_foot[1], pmos_y + 0.1)
via("Metal1", "Metal2", cascode.column(1), rcas_foot[1], 0.29, 0.5)
rect("Metal2", cascode.column(1) - 0.145, rcas_foot[1] - 0.15, rcas_foot[0] + 0.3, rcas_foot[1] + 0.15)
via("Metal1", "Metal2", replica.column(1), roff_foot[1] - 0.15, 0.29, 0.6)
rect("Metal2", replica.column(1) - 0.145, roff_foot[1] - 0.15, roff_foot[0] + 0.3, roff_foot[1] + 0.15)
for x, top in ((XRCAS_X, pmos_y + RCAS_L), (XROFF_X, pmos_y + 2.0 + ROFF_L)):
    via("Metal1", "Metal3", x + RES_W / 2, top + 0.28, 0.6, 0.29)
    rect("Metal3", x + RES_W / 2 - 0.25, top + 0.28, x + RES_W / 2 + 0.25, vss_rail_y)
    via("Metal1", "Metal3", x + RES_W / 2, vss_rail_y, 0.5, 0.5)

# vcasgen: pmos drain, cascode diode, Cc's tab and the top of Rcf
x = cascode.column(0) + 0.25
rect("Metal1", x - 0.3, diode_tops[cascode] + 0.23, x + 0.3, pmos_tracks["vcasgen"] + 0.3)
via("Metal1", "Metal2", x, pmos_tracks["vcasgen"], 0.6, 0.5)
rect("Metal2", pmos[3].column(0) - 0.15, pmos_tracks["vcasgen"] - 0.3, x + 0.3, pmos_tracks["vcasgen"] + 0.3)
via("Metal2", "Metal3", VCASGEN_X, pmos_tracks["vcasgen"], 0.5, 0.5)
cc_tab_y = cc.top + 2.0
top_plate_tab(cc, VCASGEN_X, cc_tab_y)
via("Metal2", "Metal3", VCASGEN_X, cc_tab_y, 0.5, 0.5)
rect("Metal3", VCASGEN_X - 0.25, cc_tab_y, VCASGEN_X + 0.25, pmos_tracks["vcasgen"])

# Rcf under Ccf, vcas at its foot out to the right edge through Ccf's tab
RCF_X, rcf_y = 40.0, 8.0
pcell("rhigh", RCF_X, rcf_y, w=f"{RES_W}u", l=f"{RCF_L}u")
rcf_top = (RCF_X + RES_W / 2, rcf_y + RCF_L + 0.28)
via("Metal1", "Metal3", *rcf_top, 0.6, 0.29)
rect("Metal3", rcf_top[0] - 0.25, rcf_top[1], rcf_top[0] + 0.25, cc_tab_y)
via("Metal2", "Metal3", rcf_top[0], cc_tab_y, 0.5, 0.5)
rect("Metal2", VCASGEN_X - 0.25, cc_tab_y - 0.25, rcf_top[0] + 0.25, cc_tab_y + 0.25)
vcas_y = rcf_y - 0.28
via("Metal1", "Metal3", RCF_X + RES_W / 2, vcas_y, 0.6, 0.29)
top_plate_tab(ccf, ccf.right + 2.0, vcas_y)
rect("Metal3", RCF_X, vcas_y - 0.25, HALF_WIDTH, vcas_y + 0.25)

# vcmref: pmos copy, replica diode, Cr's tab and the left edge
x = replica.column(0) + 0.25
vcmref_y = pmos_y + 7.5
rect("Metal1", x - 0.3, diode_tops[replica] + 0.23, x + 0.3, vcmref_y + 0.3)
via("Metal1", "Metal2", x, vcmref_y, 0.6, 0.5)
rect("Metal2", VCMREF_X - 0.25, vcmref_y - 0.25, x + 0.3, vcmref_y + 0.25)
cr_tab_y = 100.0
vias("Metal2", "Metal3", [(VCMREF_X, vcmref_y), (VCMREF_X, pmos_tracks["vcmref"])], 0.5, 0.5)
rect("Metal3", VCMREF_X - 0.25, pmos_tracks["vcmref"], VCMREF_X + 0.25, cr_tab_y + 0.25)
top_plate_tab(cr, cr.right + 2.0, cr_tab_y)
rect("Metal3", -HALF_WIDTH, cr_tab_y - 0.25, VCMREF_X + 0.25, cr_tab_y + 0.25)

# pbias: Cp's tab, the pmos diode and XMnp's drain
cp_tab_y = 78.0
top_plate_tab(cp, cp.right + 2.0, cp_tab_y)
vias("Metal2", "Metal3", [(PBIAS_X, pmos_tracks["pbias"]), (PBIAS_X, pbias_track)], 0.5, 0.5)
rect("Metal3", PBIAS_X - 0.25, pmos_tracks["pbias"], PBIAS_X + 0.25, pbias_track)
rect("Metal3", cp.right + 2.0, cp_tab_y - 0.25, PBIAS_X + 0.25, cp_tab_y + 0.25)

# vdd: rail up to the pmos bar, Cp's bottom plate on the way
via("Metal1", "Metal3", VDD_X, 1.0, 0.5, 0.5)
via("Metal1", "Metal3", VDD_X, (vdd_bar[0] + vdd_bar[1]) / 2, 0.5, 0.5)
rect("Metal3", VDD_X - 0.25, 1.0, VDD_X + 0.25, (vdd_bar[0] + vdd_bar[1]) / 2)
cp_foot_y = 64.0
bottom_plate_tab(cp, -30.0, cp_foot_y)
rect("Metal3", -30.0, cp_foot_y - 0.25, VDD_X, cp_foot_y + 0.25)

# vss from the nmos ties up to the rail
rect("Metal3", VSS_X - 0.25, vss_track, VSS_X + 0.25, vss_rail_y)
via("Metal1", "Metal3", VSS_X, vss_rail_y, 0.5, 0.5)

# iref from the bottom edge to the diode and Rf, nbias from Rf to Cf's tab and the top edge
IREF_PIN_X = 7.5
rect("Metal3", IREF_PIN_X - 0.25, 0.0, IREF_PIN_X + 0.25, iref_y)
via("Metal2", "Metal3", IREF_PIN_X, iref_y, 0.5, 0.5)
rect("Metal2", IREF_X, iref_y - 0.25, IREF_PIN_X, iref_y + 0.25)
RF_X, rf_y = IREF_X - RES_W / 2, 92.0
pcell("rhigh", RF_X, rf_y, w=f"{RES_W}u", l=f"{RF_L}u")
via("Metal1", "Metal3", IREF_X, rf_y - 0.28, 0.6, 0.29)
rect("Metal3", IREF_X - 0.25, iref_y, IREF_X + 0.25, rf_y - 0.28)
rf_top_y = rf_y + RF_L + 0.28
via("Metal1", "Metal3", IREF_X, rf_top_y, 0.6, 0.29)
rect("Metal3", NBIAS_X - 0.25, rf_top_y - 0.25, IREF_X, rf_top_y + 0.25)
cf_tab_y = cf.top + 2.0
top_plate_tab(cf, 0.0, cf_tab_y)
rect("Metal3", NBIAS_X - 0.25, nmos_y - 1.15, NBIAS_X + 0.25, cf_tab_y + 0.25)
rect("Metal3", NBIAS_X - 0.25, cf_tab_y - 0.25, 0.0, cf_tab_y + 0.25)
rect("Metal3", -0.25, cf_tab_y, 0.25, HEIGHT)

# ports
label("Metal1", "vdd", 0.0, 1.0)
label("Metal1", "vss", 20.0, vss_rail_y)
label("Metal3", "nbias", 0.0, HEIGHT - 0.3)
label("Metal3", "iref", IREF_PIN_X, 0.3)
label("Metal3", "vcmref", -HALF_WIDTH + 0.3, cr_tab_y)
label("Metal3", "vcas", HALF_WIDTH - 0.3, vcas_y)

draw.write()
