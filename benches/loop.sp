loop gain of the core by differential double injection at the pair gates
.include ../cells/flosonic_open.spice
.include parts/saw_bvd.spice
.include parts/lmatch.spice

* supply and reference
Vsup sup 0 {vdd}
Rsup sup vdd 0.5
Iref vdd iref 20u
Rref vdd iref 1meg
Cref vdd iref 1p

Xdut vdd 0 iref xp xn ga gb pgate pgate rfout vreg vreg flosonic_open
Xsaw xp xn saw_bvd
Xmatch rfout vdd ant lmatch
Rant ant 0 50

* break at ga: drain xn, junction ja, gate ga
Vya ja xn dc 0
Vza ja ka dc 0 ac 0.5
Vxa ka ga dc 0

* break at gb, injected in antiphase
Vyb jb xp dc 0
Vzb kb jb dc 0 ac 0.5
Vxb kb gb dc 0

* differential current injection
Iz jb ja dc 0 ac 0

* a starting point near the corners' operating points, since gmin stepping alone failed at one supply of a mismatch sample
.nodeset v(vreg)=0.9 v(xp)=0.72 v(xn)=0.72 v(pgate)=0.33 v(xdut.refdiode)=0.38

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
let corner_vdd = @vsup[dc]

op
let offset_mv = 1000*(v(xp)-v(xn))
let idd_ma = -1000*i(vsup)
let vcm_v = v(xdut.vcm)
echo "drain_offset_mv = $&offset_mv"
echo "idd_ma = $&idd_ma"
echo "vcm_v = $&vcm_v"

* low frequencies at the corner supply
alter @vza[acmag] = 0.5
alter @vzb[acmag] = 0.5
alter @iz[acmag] = 0
ac dec 20 1 40meg
let vx_re = real(v(ga)-v(gb))
let vx_im = imag(v(ga)-v(gb))
let vy_re = real(v(xn)-v(xp))
let vy_im = imag(v(xn)-v(xp))
wrdata loop_lf_v.txt vx_re vx_im vy_re vy_im

alter @vza[acmag] = 0
alter @vzb[acmag] = 0
alter @iz[acmag] = 1
ac dec 20 1 40meg
let ix_re = real(i(vxa)-i(vxb))
let ix_im = imag(i(vxa)-i(vxb))
let iy_re = real(i(vya)-i(vyb))
let iy_im = imag(i(vya)-i(vyb))
wrdata loop_lf_i.txt ix_re ix_im iy_re iy_im

* band window covering -40 to 120 C, 5 kHz steps
* label 0 is the corner supply
foreach label 0 1080 1140 1200 1260 1320
  if $label = 0
    let supply = corner_vdd
    set tag = corner
  else
    let supply = $label/1000
    set tag = $label
  end
  alter vsup dc = $&supply

  alter @vza[acmag] = 0.5
  alter @vzb[acmag] = 0.5
  alter @iz[acmag] = 0
  ac lin 2101 400e6 410.5e6
  let vx_re = real(v(ga)-v(gb))
  let vx_im = imag(v(ga)-v(gb))
  let vy_re = real(v(xn)-v(xp))
  let vy_im = imag(v(xn)-v(xp))
  set name = loop_band_{$tag}_v.txt
  wrdata $name vx_re vx_im vy_re vy_im

  alter @vza[acmag] = 0
  alter @vzb[acmag] = 0
  alter @iz[acmag] = 1
  ac lin 2101 400e6 410.5e6
  let ix_re = real(i(vxa)-i(vxb))
  let ix_im = imag(i(vxa)-i(vxb))
  let iy_re = real(i(vya)-i(vyb))
  let iy_im = imag(i(vya)-i(vyb))
  set name = loop_band_{$tag}_i.txt
  wrdata $name ix_re ix_im iy_re iy_im
end
.endc
.end
