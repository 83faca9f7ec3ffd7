buffer output power at the core's swing, into the l-match and the antenna
.include ../cells/flosonic_buffer.spice
.include ../cells/flosonic_regulator.spice
.include ../cells/flosonic_bias.spice
.include parts/lmatch.spice

* supply and reference
Vsup sup 0 {vdd}
Rsup sup vdd 0.5
Iref vdd iref 20u
Rref vdd iref 1meg
Cref vdd iref 1p

* the bias on the rail as in the macro, since vcas sets the buffer's headroom
* the split sources, the fixed-load sink and the ota tail stand as one sink for the regulator's load
Xregulator vdd 0 iref refdiode vreg vreg flosonic_regulator
Xbias vreg 0 refdiode nbias vcmref vcas flosonic_bias
XMload vreg nbias 0 0 sg13_lv_nmos w=330u l=2u ng=55
Xdut vdd 0 xp xn nbias vcas rfout flosonic_buffer
Xmatch rfout vdd ant lmatch
Rant ant 0 50

* core drains: 0.5 V peak differential around vcmref, which the common-mode loop holds them at
* each side has half the resonator's 2685 ohm at parallel resonance as its source resistance
Vp drivep vcmref dc 0 sin(0 0.25 407.6meg)
Vn driven vcmref dc 0 sin(0 -0.25 407.6meg)
Rp drivep xp 1.34k
Rn driven xn 1.34k

.save v(xp) v(xn) v(ant)

* trapezoidal, as every transient bench
.options method=trap

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* the l-match rings out in a few ns, the measurement takes the last 60 ns
tran 10p 90n 0 10p
let vd = v(xp)-v(xn)
let vload = v(ant)
wrdata buffer.txt vd vload
.endc
.end
