.subckt flosonic_open vdd vss iref xp xn ga gb pgate_ota pgate rfout vsense vreg

Xregulator vdd vss iref refdiode vsense vreg flosonic_regulator
Xbias vreg vss refdiode nbias vcmref vcas flosonic_bias
Xcore vreg vss xp xn ga gb nbias pgate vcm flosonic_core
Xcmfb vreg vss vcm vcmref nbias pgate_ota flosonic_cmfb
Xbuffer vdd vss xp xn nbias vcas rfout flosonic_buffer

.ends
