supply ripple of 20 mV peak at 10 MHz on a steady oscillation
.include ../cells/flosonic.spice
.include ../cells/flosonic_open.spice
.include parts/saw_bvd.spice
.include parts/lmatch.spice

* motional capacitor voltage for the settling run, inside the settled 26 to 35 V of the four corners
.param preset=32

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

.save v(xp) v(xn) v(ant) v(xsaw.m2) v(xsaw.m3)

* trapezoidal only, since gear damps the resonator more than the loop grows it
.options method=trap

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* settled motional amplitude, over two ripple periods
tran 40p 4u 0 40p
let vm = v(xsaw.m2)-v(xsaw.m3)
* a failed meas keeps the old value, so it starts from zero and zero stops the run
let vm_rms = 0
meas tran vm_rms rms vm from=3.8u to=4u
if vm_rms <= 0
  echo "error: no motional amplitude at the end of the settling run"
  quit 1
end
let settled = sqrt(2)*vm_rms
echo "preset_v = $&settled"
alterparam preset = $&settled
reset

* measuring run from the settled preset
tran 40p 7u 0 40p
let vload = v(ant)
let vcm = (v(xp)+v(xn))/2
wrdata ripple.txt vload vcm
.endc
.end
