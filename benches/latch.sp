second dc state of the core, from a supply ramp with a gate offset and after a forced latch
.include ../cells/flosonic_open.spice
.include parts/lmatch.spice

* offset held for the whole run, or a kick released at 2 us
.param kick=0 hold=0

Vsup sup 0 pwl(0 0 1u {vdd})
Rsup sup vdd 0.5
* the reference rises on the supply's edge, as the system switches both
Iref vdd iref pwl(0 0 1u 20u)
Rref vdd iref 1meg
Cref vdd iref 1p

Xdut vdd 0 iref xp xn ga gb pgate pgate rfout vreg vreg flosonic_open
Vos ga xn pwl(0 {kick} 2u {kick} 2.1u {hold})
Vgb gb xp dc 0

* the motional branch is open at dc, so the static capacitance stands for the resonator
Csaw xp xn 8p
Xmatch rfout vdd ant lmatch
Rant ant 0 50

.control
let worst = 0
* 60 mV at the gates offsets the drains by more than three sigma of the loop bench's mismatch samples
foreach case 1 2 3 4
  if $case = 1
    alterparam kick = 0.06
    alterparam hold = 0.06
  end
  if $case = 2
    alterparam kick = -0.06
    alterparam hold = -0.06
  end
  if $case = 3
    alterparam kick = 0.5
    alterparam hold = 0
  end
  if $case = 4
    alterparam kick = -0.5
    alterparam hold = 0
  end
  reset
  * the reference rises with the supply, and the macro settles behind nbias's 114 kHz filter by about 7 us
  tran 2n 10u
  let vd = v(xp)-v(xn)
  meas tran vd_end find vd at=10u
  let vd_mv = 1000*abs(vd_end)
  echo "case $case: |vd| = $&vd_mv mV"
  if vd_mv > worst
    let worst = vd_mv
  end
end
echo "vd_end_mv = $&worst"
.endc
.end
