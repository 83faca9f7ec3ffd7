supply ripple of 20 mV peak at 10 MHz on a steady oscillation
.include ../cells/flosonic.spice
.include ../cells/flosonic_open.spice
.include parts/saw_bvd.spice
.include parts/lmatch.spice

* motional capacitor voltage near the steady amplitude
.param preset=13

* supply and reference, both on the rippled rail
Vsup sup 0 dc {vdd} sin({vdd} 20m 10meg)
Rsup sup vdd 0.5
Iref vdd iref 20u
Rref vdd iref 1meg
Cref vdd iref 1p

Xdut vdd 0 iref xp xn rfout flosonic
Xsaw xp xn saw_bvd preset={preset}
Xmatch rfout vdd ant lmatch
Rant ant 0 50

.save v(xp) v(xn) v(ant)

* trapezoidal only, since gear damps the resonator more than the loop grows it
.options method=trap

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 40p 7u 0 40p
let vload = v(ant)
let vcm = (v(xp)+v(xn))/2
wrdata ripple.txt vload vcm
.endc
.end
