steady oscillation from a preset resonator state
.include ../cells/flosonic.spice
.include ../cells/flosonic_open.spice
.include parts/saw_bvd.spice
.include parts/lmatch.spice

* motional capacitor voltage for the settling run, inside the settled 26 to 35 V of the four corners
.param preset=32

* supply and reference
Vsup sup 0 {vdd}
Rsup sup vdd 0.5
Iref vdd iref 20u
Rref vdd iref 1meg
Cref vdd iref 1p

Xdut vdd 0 iref xp xn rfout flosonic
Xsaw xp xn saw_bvd preset={preset}
Xmatch rfout vdd ant lmatch
Rant ant 0 50

.save v(xp) v(xn) v(ant) i(vsup) v(xsaw.m2) v(xsaw.m3)

* trapezoidal only, since gear damps the resonator more than the loop grows it
.options method=trap

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* settled motional amplitude
* a coarse step lowers every resonance alike but moves the amplitude little (0.1% from 10 ps at tt)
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
tran 7p 1.2u 0 7p
let vd = v(xp)-v(xn)
let vload = v(ant)
let idd = -i(vsup)
wrdata steady.txt vd vload idd
.endc
.end
