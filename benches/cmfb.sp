common-mode loop gain by double injection between the ota output and the load gates
.include ../cells/flosonic_open.spice
.include ../cells/flosonic_regulator.spice
.include ../cells/flosonic_bias.spice
.include ../cells/flosonic_core.spice
.include ../cells/flosonic_cmfb.spice
.include ../cells/flosonic_buffer.spice
.include parts/saw_bvd.spice
.include parts/lmatch.spice

* supply and reference
Vsup sup 0 {vdd}
Rsup sup vdd 0.5
Iref vdd iref 20u
Rref vdd iref 1meg
Cref vdd iref 1p

Xdut vdd 0 iref xp xn xn xp pgate_ota pgate rfout vreg vreg flosonic_open
Xsaw xp xn saw_bvd
Xmatch rfout vdd ant lmatch
Rant ant 0 50

* break: ota output, junction, load gates
Vy junction pgate_ota dc 0
Vz junction k dc 0 ac 1
Vx k pgate dc 0
Iz 0 junction dc 0 ac 0

* a starting point near the corners' operating points, since gmin stepping alone failed at one supply of a mismatch sample
.nodeset v(vreg)=0.9 v(xp)=0.72 v(xn)=0.72 v(pgate)=0.33 v(pgate_ota)=0.33 v(xdut.refdiode)=0.38

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

op
let pgate_v = v(pgate)
echo "pgate_v = $&pgate_v"

ac dec 40 1k 10g
let vx_re = real(v(pgate))
let vx_im = imag(v(pgate))
let vy_re = real(v(pgate_ota))
let vy_im = imag(v(pgate_ota))
wrdata cmfb_v.txt vx_re vx_im vy_re vy_im

alter @vz[acmag] = 0
alter @iz[acmag] = 1
ac dec 40 1k 10g
let ix_re = real(i(vx))
let ix_im = imag(i(vx))
let iy_re = real(i(vy))
let iy_im = imag(i(vy))
wrdata cmfb_i.txt ix_re ix_im iy_re iy_im
.endc
.end
