the macro from a 1 us supply ramp, the resonator starting near its settled amplitude
.include ../cells/flosonic.spice
.include ../cells/flosonic_open.spice
.include parts/saw_bvd.spice
.include parts/lmatch.spice

* motional capacitor voltage near the settled amplitude at tt
* the unbiased macro damps the resonator during the ramp and the loop restores it,
* so presets of 34.6 and 42 V agree within 1% by 3.5 us
.param preset=35

* supply and reference
Vsup sup 0 pwl(0 0 1u {vdd})
Rsup sup vdd 0.5
* the reference rises on the supply's edge, as the system switches both
Iref vdd iref pwl(0 0 1u 20u)
Rref vdd iref 1meg
Cref vdd iref 1p

Xdut vdd 0 iref xp xn rfout flosonic
Xsaw xp xn saw_bvd preset={preset}
Xmatch rfout vdd ant lmatch
Rant ant 0 50

.save v(xp) v(xn) v(ant) i(vsup)

* trapezoidal only, since gear damps the resonator more than the loop grows it
.options method=trap

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 10p 4u 0 10p
let vd = v(xp)-v(xn)
let vload = v(ant)
let idd = -i(vsup)
wrdata steady.txt vd vload idd
.endc
.end
