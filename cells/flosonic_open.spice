.subckt flosonic_open vdd vss iref xp xn ga gb pgate_ota pgate rfout

Xbias vdd vss iref nbias vcmref vcas flosonic_bias
Xcore vdd vss xp xn ga gb nbias pgate vcm flosonic_core
Xcmfb vdd vss vcm vcmref nbias pgate_ota flosonic_cmfb
Xbuffer vdd vss xp xn nbias vcas rfout flosonic_buffer

.ends
