start-up from a 1 us supply ramp, seeded from the circuit's own noise
.include ../cells/flosonic.spice
.include ../cells/flosonic_open.spice
.include parts/saw_bvd.spice
.include parts/lmatch.spice

* noise current across the resonator, sized from the .noise run below
.param sigma=1n
.param noise_step=400p

* supply ramps from 0, the operating point sees the full supply for .noise
Vsup sup 0 dc {vdd} pwl(0 0 1u {vdd})
Rsup sup vdd 0.5
* the reference rises on the supply's edge, so the transient does not start with nbias settled
Iref vdd iref dc 20u pwl(0 0 1u 20u)
Rref vdd iref 1meg
Cref vdd iref 1p

Xdut vdd 0 iref xp xn rfout flosonic
Xsaw xp xn saw_bvd
Xmatch rfout vdd ant lmatch
Rant ant 0 50
Inoise xp xn dc 0 ac 1 trrandom(2 {noise_step} 0 {sigma} 0)

* trapezoidal only, since gear damps the resonator more than the loop grows it
.options method=trap

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* density below the band, where the circuit and not the resonator sets it
noise v(xp,xn) inoise lin 3 385e6 395e6
let density = mean(noise1.inoise_spectrum)

* a value held for noise_step has a one-sided density of 2 sigma^2 noise_step sinc^2(f noise_step)
* the long step keeps the solver's breakpoints sparse
let hold = 400e-12
let x = pi*407e6*hold
let sinc = sin(x)/x
let sigma_a = density/(sinc*sqrt(2*hold))
let density_pa = 1e12*density
let sigma_na = 1e9*sigma_a
echo "noise_density_pa = $&density_pa"
echo "noise_sigma_na = $&sigma_na"
alterparam sigma = $&sigma_a
alterparam noise_step = $&hold
reset

* the transient starts with the supply off
alter vsup dc = 0
alter iref dc = 0
save v(xp) v(xn) v(xdut.vreg)
tran 40p 10u 0 40p
let vd = v(xp)-v(xn)
let vreg = v(xdut.vreg)
wrdata ramp.txt vd vreg
.endc
.end
