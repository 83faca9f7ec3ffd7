import parts

# regulator below the bias, bias below the core, buffer above it, OTA on the left beside the loads and the sense resistors
GAP_BELOW, GAP_ABOVE, GAP_LEFT, GAP_REGULATOR = 3.0, 4.0, 4.0, 3.0

# xp and xn leave at the two side edges in the gap under the buffer, mirror images of each other,
# each over a vss shield of Metal3 so that the supply and bias lines that cross below them do not couple
EXIT_Y_OFFSET = 2.0

# vertical lines at the sides, on Metal2 where they pass under the xp and xn exits
# vreg rises on Metal5 beside the bias block and stops at the core, below the exits
VSS_TRUNK = (-71.5, -68.5)
VDD_TRUNK = (68.5, 71.5)
VREG_TRUNK = (52.0, 56.0)
NBIAS_RIGHT_X, VSENSE_X, VCAS_X = 58.0, 60.5, 63.0

draw = parts.Drawing("flosonic_open")
rect, label, via, stack = draw.rect, draw.label, draw.via, draw.stack

core, core_box = draw.block("flosonic_core", 0.0, 0.0)
core_top = core_box.top

# bias, top edge below the core
bias_height = parts.box("flosonic_bias").height()
bias_y = -GAP_BELOW - bias_height
bias, bias_box = draw.block("flosonic_bias", 0.0, bias_y)

# regulator, its vreg rail under the bias block's bottom rail
regulator_y = bias_y - GAP_REGULATOR - parts.box("flosonic_regulator").height()
regulator, regulator_box = draw.block("flosonic_regulator", 0.0, regulator_y)
EDGE = max(73.0, regulator_box.right)

# OTA, with its pgate level with the core's pgate bar and its vcm level with the core's vcm bar
cmfb_width = parts.box("flosonic_cmfb").width()
cmfb_x = core_box.left - GAP_LEFT - cmfb_width / 2
cmfb_y = core["vcm"][2] - 22.31
cmfb, cmfb_box = draw.block("flosonic_cmfb", cmfb_x, cmfb_y)

# buffer above the core, on the same axis
buffer_y = core_top + GAP_ABOVE
buffer, buffer_box = draw.block("flosonic_buffer", 0.0, buffer_y)
buffer_top = buffer_box.top


def pin(block, name):
    return block[name][1], block[name][2]


# nbias from the bias block into the core's column, and a Metal4 bus along the gap to both sides
x, y = pin(bias, "nbias")
rect("Metal3", -0.25, y - 0.3, 0.25, core["nbias"][2] + 0.3)
bus_y = -GAP_BELOW / 2
nbias_left_x, _ = pin(cmfb, "nbias")
via("Metal3", "Metal4", 0.0, bus_y, 0.5, 0.5)
rect("Metal4", nbias_left_x - 0.25, bus_y - 0.25, NBIAS_RIGHT_X + 0.25, bus_y + 0.25)

# nbias and vcmref up the left side to the OTA's bottom edge
x, y = pin(cmfb, "nbias")
rect("Metal4", x - 0.25, bus_y - 0.25, x + 0.25, y + 0.3)
via("Metal3", "Metal4", x, y + 0.3, 0.5, 0.5)
x, y = pin(cmfb, "vcmref")
bx, by = pin(bias, "vcmref")
rect("Metal3", x - 0.25, by - 0.25, bx, by + 0.25)
rect("Metal3", x - 0.25, by - 0.25, x + 0.25, y + 0.3)

# the OTA's vcm straight across to the core's vcm bar
x, y = pin(cmfb, "vcm")
rect("Metal3", x, y - 0.25, -13.0, y + 0.25)

# core pgate out to a stub that stops short of the OTA's output, which flosonic bridges
pgate_y = core["pgate"][2]
rect("Metal2", -20.9, pgate_y - 0.25, -10.6, pgate_y + 0.25)
via("Metal2", "Metal3", -20.6, pgate_y, 0.6, 0.5)
PGATE_STUB_END = -21.6
rect("Metal3", PGATE_STUB_END, pgate_y - 0.25, -20.3, pgate_y + 0.25)

# nbias and vcas up the right side to the buffer, on Metal2 under the xn exit
x, y = pin(buffer, "nbias")
via("Metal2", "Metal4", NBIAS_RIGHT_X, bus_y, 0.5, 0.5)
rect("Metal2", NBIAS_RIGHT_X - 0.25, bus_y - 0.25, NBIAS_RIGHT_X + 0.25, y + 0.25)
via("Metal2", "Metal3", NBIAS_RIGHT_X, y, 0.5, 0.5)
rect("Metal3", x, y - 0.25, NBIAS_RIGHT_X, y + 0.25)
x, y = pin(buffer, "vcas")
bx, by = pin(bias, "vcas")
rect("Metal3", bx, by - 0.25, VCAS_X, by + 0.25)
via("Metal2", "Metal3", VCAS_X, by, 0.5, 0.5)
rect("Metal2", VCAS_X - 0.25, by - 0.25, VCAS_X + 0.25, y + 0.25)
via("Metal2", "Metal3", VCAS_X, y, 0.5, 0.5)
rect("Metal3", x, y - 0.25, VCAS_X, y + 0.25)

# xp and xn from the core's columns up to the buffer's inputs and out to the side edges
exit_y = core_top + EXIT_Y_OFFSET
for net, side in (("xp", -1), ("xn", 1)):
    column_x = core[net][1]
    via("Metal3", "Metal4", column_x, 64.0, 0.6, 0.6)
    x, y = pin(buffer, net)
    rect("Metal4", column_x - 0.3, 63.7, column_x + 0.3, y + 0.25)
    rect("Metal4", column_x, exit_y - 0.3, side * EDGE, exit_y + 0.3)
    rect("Metal3", side * 10.0, exit_y - 1.0, side * EDGE, exit_y + 1.0)
    label("Metal4", net, side * (EDGE - 0.5), exit_y)

# shields to the buffer's vss rail
for side in (-1, 1):
    stack("Metal1", "Metal3", side * 20.0 - 0.5, exit_y - 0.9, side * 20.0 + 0.5, exit_y + 0.9)
    rect("Metal1", side * 20.0 - 0.5, exit_y, side * 20.0 + 0.5, buffer_y + 1.4)

# vss and vdd from the regulator's top edge into the side trunks
turn_y = regulator_box.top + GAP_REGULATOR / 2
for name, trunk, top in (("vss", VSS_TRUNK, buffer_y + 1.8), ("vdd", VDD_TRUNK, buffer_top)):
    x, y = pin(regulator, name)
    rect("Metal2", x - 1.5, y, x + 1.5, turn_y + 1.0)
    rect("Metal2", min(x - 1.5, trunk[0]), turn_y - 1.0, max(x + 1.5, trunk[1]), turn_y + 1.0)
    rect("Metal2", trunk[0], turn_y - 1.0, trunk[1], top)

# vss: the bias block's top rail to the core's bar, the left trunk to every block
vss_trunk_x = sum(VSS_TRUNK) / 2
rect("Metal1", VSS_TRUNK[0], bias_y + bias_height - 2.0, bias_box.left, bias_y + bias_height)
stack("Metal1", "Metal2", VSS_TRUNK[0], bias_y + bias_height - 2.0, VSS_TRUNK[1], bias_y + bias_height)
for x in (-12.0, 12.0):
    rect("Metal1", x - 1.0, bias_y + bias_height - 1.0, x + 1.0, 1.0)
rect("Metal1", VSS_TRUNK[0], cmfb_y, cmfb_box.left, cmfb_y + 2.0)
stack("Metal1", "Metal2", VSS_TRUNK[0], cmfb_y, VSS_TRUNK[1], cmfb_y + 2.0)
rect("Metal1", VSS_TRUNK[0], buffer_y, buffer_box.left, buffer_y + 1.8)
stack("Metal1", "Metal2", VSS_TRUNK[0], buffer_y, VSS_TRUNK[1], buffer_y + 1.8)

# vdd: the right trunk to the buffer's top rail
rect("Metal1", buffer_box.right, buffer_top - 1.8, VDD_TRUNK[1], buffer_top)
stack("Metal1", "Metal2", VDD_TRUNK[0], buffer_top - 1.8, VDD_TRUNK[1], buffer_top)

# vreg: the regulator's rail onto the bias block's bottom rail, and the trunk from there to the core and OTA
# through Metal5 from the core's Cpf bottom plate, which is on the supply
_, _, vreg_y = regulator["vreg"]
rect("Metal1", bias_box.left, vreg_y - 1.0, bias_box.right, bias_y + 2.0)
rect("Metal1", bias_box.right, bias_y, VREG_TRUNK[1], bias_y + 2.0)
stack("Metal1", "Metal5", VREG_TRUNK[0], bias_y, VREG_TRUNK[1], bias_y + 2.0)
VREG_STRAP_Y = 70.0
rect("Metal5", VREG_TRUNK[0], bias_y, VREG_TRUNK[1], VREG_STRAP_Y + 1.0)
rect("Metal5", 17.5, VREG_STRAP_Y - 1.0, VREG_TRUNK[1], VREG_STRAP_Y + 1.0)
cmfb_rail_y = cmfb_box.top - 1.0
rect("Metal5", cmfb_x - 16.0, cmfb_rail_y - 0.7, -17.5, cmfb_rail_y + 0.7)
stack("Metal1", "Metal5", cmfb_x - 17.0, cmfb_rail_y - 0.7, cmfb_x - 15.0, cmfb_rail_y + 0.7)

# vsense up the right side to a stub under the vreg strap beside the core's loads, where flosonic joins them
x, y = pin(regulator, "vsense")
vsense_y = regulator_box.top + 1.0
rect("Metal3", x - 0.25, y, x + 0.25, vsense_y + 0.25)
via("Metal2", "Metal3", x, vsense_y, 0.5, 0.5)
rect("Metal2", x - 0.25, vsense_y - 0.25, VSENSE_X + 0.25, vsense_y + 0.25)
rect("Metal2", VSENSE_X - 0.25, vsense_y - 0.25, VSENSE_X + 0.25, VREG_STRAP_Y + 0.25)
via("Metal2", "Metal3", VSENSE_X, VREG_STRAP_Y, 0.5, 0.5)
VSENSE_STUB_END = 19.5
rect("Metal3", VSENSE_STUB_END, VREG_STRAP_Y - 0.25, VSENSE_X + 0.25, VREG_STRAP_Y + 0.25)

# refdiode: the bias block's iref pin across the gap to the regulator's top edge
x, y = pin(bias, "iref")
refdiode_x, refdiode_y = pin(regulator, "refdiode")
refdiode_gap_y = regulator_box.top + 2.0
rect("Metal3", x - 0.3, refdiode_gap_y - 0.25, x + 0.3, y)
rect("Metal3", refdiode_x - 0.25, refdiode_gap_y - 0.25, x + 0.3, refdiode_gap_y + 0.25)
rect("Metal3", refdiode_x - 0.25, refdiode_y, refdiode_x + 0.25, refdiode_gap_y + 0.25)

# ports
label("Metal2", "vss", vss_trunk_x, 20.0)
label("Metal2", "vdd", sum(VDD_TRUNK) / 2, 20.0)
label("Metal3", "iref", *pin(regulator, "iref"))
label("Metal5", "vreg", sum(VREG_TRUNK) / 2, 0.0)
label("Metal3", "vsense", VSENSE_STUB_END + 0.3, VREG_STRAP_Y)
label("Metal2", "ga", *core["ga"][1:])
label("Metal2", "gb", *core["gb"][1:])
label("Metal3", "pgate", PGATE_STUB_END + 0.3, pgate_y)
label("Metal3", "pgate_ota", *pin(cmfb, "pgate"))
label("Metal3", "rfout", *pin(buffer, "rfout"))

draw.write()
