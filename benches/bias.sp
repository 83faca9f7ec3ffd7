split-source current against supply, from a replica on nbias with the macro around the bias
.include ../cells/flosonic_regulator.spice
.include ../cells/flosonic_bias.spice
.include ../cells/flosonic_core.spice
.include ../cells/flosonic_cmfb.spice
.include ../cells/flosonic_buffer.spice
.include parts/lmatch.spice

* supply and reference
Vsup sup 0 {vdd}
Rsup sup vdd 0.5
Iref vdd iref 20u
Rref vdd iref 1meg
Cref vdd iref 1p

* the blocks wired as in flosonic_open, gates closed across the drains and the sense on the rail as in flosonic
Xregulator vdd 0 iref refdiode vreg vreg flosonic_regulator
Xbias vreg 0 refdiode nbias vcmref vcas flosonic_bias
Xcore vreg 0 xp xn xn xp nbias pgate vcm flosonic_core
Xcmfb vreg 0 vcm vcmref nbias pgate flosonic_cmfb
Xbuffer vdd 0 xp xn nbias vcas rfout flosonic_buffer
Csaw xp xn 8p
Xmatch rfout vdd ant lmatch
Rant ant 0 50

* one split source of the core, its drain held at the 0.28 to 0.32 V that the pair's sources sit at
XMs sa nbias 0 0 sg13_lv_nmos w=144u l=2u ng=24
Vsa sa 0 dc 0.3

.control
set numdgt=8
save vsa#branch nbias vcmref
dc vsup 1.08 1.32 0.12
let isrc = -i(vsa)
let low = isrc[0]
let middle = isrc[1]
let high = isrc[2]
let isrc_ua = 1e6*middle
let change = 100*(high-low)/middle
let isrc_change_pct = abs(change)
let nbias_v = v(nbias)[1]
let vcmref_v = v(vcmref)[1]
echo "isrc_ua = $&isrc_ua"
echo "isrc_signed_pct = $&change"
echo "isrc_change_pct = $&isrc_change_pct"
echo "nbias_v = $&nbias_v"
echo "vcmref_v = $&vcmref_v"
.endc
.end
