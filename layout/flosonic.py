import parts

draw = parts.Drawing("flosonic")
pins, _ = draw.block("flosonic_open", 0.0, 0.0)

# ga onto the xn column and gb onto the xp column, where each gate line crosses the other drain
draw.via("Metal2", "Metal3", 8.0, pins["ga"][2], 0.4, 0.4)
draw.via("Metal2", "Metal3", -8.0, pins["gb"][2], 0.4, 0.4)

# the ota's output across the gap onto the loads' pgate stub
_, ota_x, pgate_y = pins["pgate_ota"]
_, stub_x, _ = pins["pgate"]
draw.rect("Metal3", ota_x, pgate_y - 0.25, stub_x, pgate_y + 0.25)

# vsense onto the vreg strap at the core's loads
_, sense_x, sense_y = pins["vsense"]
draw.via("Metal3", "Metal5", sense_x, sense_y, 0.5, 0.5)

for name in ("vdd", "vss", "iref", "xp", "xn", "rfout"):
    draw.label(pins[name][0], name, *pins[name][1:])

draw.write()
