regulator loop gain by double injection between the rail and its sense input, with the core oscillating as its load
.include ../cells/flosonic_open.spice
.include parts/saw_bvd.spice
.include parts/lmatch.spice

* supply and reference
Vsup sup 0 dc {vdd} ac 0
Rsup sup vdd 0.5
Iref vdd iref 20u
Rref vdd iref 1meg
Cref vdd iref 1p

Xdut vdd 0 iref xp xn xn xp pgate pgate rfout vsense vreg flosonic_open
Xsaw xp xn saw_bvd
Xmatch rfout vdd ant lmatch
Rant ant 0 50

* break: rail, junction, sense input
Vy junction vreg dc 0
Vz junction k dc 0 ac 0
Vx k vsense dc 0
Iz 0 junction dc 0 ac 0

* a starting point near the corners' operating points, since gmin stepping alone failed at one supply of a mismatch sample
.nodeset v(vreg)=0.9 v(vsense)=0.9 v(xp)=0.72 v(xn)=0.72 v(pgate)=0.33 v(xdut.refdiode)=0.38

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

op
let vreg_v = v(vreg)
let idd_ma = -1000*i(vsup)
echo "vreg_v = $&vreg_v"
echo "idd_ma = $&idd_ma"

* supply ripple with the loop closed
alter vsup acmag = 1
ac dec 20 1meg 100meg
let vreg_re = real(v(vreg))
let vreg_im = imag(v(vreg))
let vdd_re = real(v(vdd))
let vdd_im = imag(v(vdd))
let gs_re = real(v(xdut.xregulator.gate)-v(vdd))
let gs_im = imag(v(xdut.xregulator.gate)-v(vdd))
wrdata regulator_ripple.txt vreg_re vreg_im vdd_re vdd_im gs_re gs_im
alter vsup acmag = 0

* loop
alter @vz[acmag] = 1
alter @iz[acmag] = 0
ac dec 40 1k 10g
let vx_re = real(v(vsense))
let vx_im = imag(v(vsense))
let vy_re = real(v(vreg))
let vy_im = imag(v(vreg))
wrdata regulator_v.txt vx_re vx_im vy_re vy_im

alter @vz[acmag] = 0
alter @iz[acmag] = 1
ac dec 40 1k 10g
let ix_re = real(i(vx))
let ix_im = imag(i(vx))
let iy_re = real(i(vy))
let iy_im = imag(i(vy))
wrdata regulator_i.txt ix_re ix_im iy_re iy_im

* line regulation over the supply range, and its slope near the ripple's trough
dc vsup 1.08 1.32 0.24
let line_mv = 1000*abs(v(vreg)[1]-v(vreg)[0])
echo "line_mv = $&line_mv"

* the source's voltage across it at both ends, and the change of its current through Rref
let iref_drop_low_v = v(vdd)[0]-v(iref)[0]
let iref_drop_high_v = v(vdd)[1]-v(iref)[1]
let iref_change_pct = 100*(iref_drop_high_v-iref_drop_low_v)/(20e-6*1e6+iref_drop_low_v)
echo "iref_drop_low_v = $&iref_drop_low_v"
echo "iref_drop_high_v = $&iref_drop_high_v"
echo "iref_change_pct = $&iref_change_pct"
dc vsup 1.04 1.12 0.08
let line_slope = (v(vreg)[1]-v(vreg)[0])/0.08
echo "line_slope = $&line_slope"
.endc
.end
