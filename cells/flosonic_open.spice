.subckt flosonic_open vdd vss iref xp xn ga gb pgate_ota pgate rfout

Xbias vdd vss iref nbias vcmref vcas flosonic_bias
Xcore vdd vss xp xn ga gb nbias pgate vcm flosonic_core
Xcmfb vdd vss vcm vcmref nbias pgate_ota flosonic_cmfb
Xbuffer vdd vss xp xn nbias vcas rfout flosonic_buffer

* wire loads until drawn
XCwxp xp vss cparasitic c=20f
XCwxn xn vss cparasitic c=20f
XCwrf rfout vss cparasitic c=20f
XCwpg pgate vss cparasitic c=10f
XCwcm vcm vss cparasitic c=10f
XCwnb nbias vss cparasitic c=20f

.ends
