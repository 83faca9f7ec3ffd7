regulator loop gain with a current-sink load at a tenth and at all of the macro's load, the bias block on its rail
.include ../cells/flosonic_regulator.spice
.include ../cells/flosonic_bias.spice

* the core's current and its capacitance on the rail
.param load=750u
.param core_cap=4p

* supply and reference
Vsup sup 0 dc {vdd}
Rsup sup vdd 0.5
Iref vdd iref 20u
Rref vdd iref 1meg
Cref vdd iref 1p

* the regulator's own current is what enters at vdd and does not leave at the rail
Vin vdd vddin dc 0
Xdut vddin 0 iref refdiode vsense vreg flosonic_regulator
Vrail vreg rail dc 0
Xbias rail 0 refdiode nbias vcmref vcas flosonic_bias
Iload rail 0 {load}
Ccore rail 0 {core_cap}

* break: rail, junction, sense input
Vy junction vreg dc 0
Vz junction k dc 0 ac 0
Vx k vsense dc 0
Iz 0 junction dc 0 ac 0

* a starting point near the corners' operating points, since every homotopy failed at ss_cold with the
* regulator extracted and the transient fallback left the rail capacitor's charging current in the supply's
.nodeset v(vreg)=0.9 v(vsense)=0.9 v(rail)=0.9 v(iref)={vdd-0.25} v(refdiode)=0.38 v(xdut.nref)=0.42
+ v(xdut.inbias_top)=0.52 v(xdut.inbias)=0.25 v(xdut.gate)=0.6 v(xdut.kbias)=0.4 v(xdut.diode_drain)=0.93
+ v(xdut.side)=0.58 v(xdut.tail)=0.3 v(xdut.vshift)=0.7 v(xdut.vrep)=0.71 v(xdut.rmirror)=0.54 v(xdut.rcas)=0.46

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* tenths of the load, named light and full in the files
foreach tenths 1 10
  let load_a = $tenths*75e-6
  alterparam load = $&load_a
  if $tenths = 1
    set share = light
  else
    set share = full
  end
  reset
  op
  let vreg_v = v(vreg)
  let quiescent_ua = 1e6*(i(vin)-i(vrail))
  echo "vreg_{$share}_v = $&vreg_v"
  echo "quiescent_{$share}_ua = $&quiescent_ua"

  alter @vz[acmag] = 1
  alter @iz[acmag] = 0
  ac dec 40 1k 10g
  let vx_re = real(v(vsense))
  let vx_im = imag(v(vsense))
  let vy_re = real(v(vreg))
  let vy_im = imag(v(vreg))
  set name = regulator_{$share}_v.txt
  wrdata $name vx_re vx_im vy_re vy_im

  alter @vz[acmag] = 0
  alter @iz[acmag] = 1
  ac dec 40 1k 10g
  let ix_re = real(i(vx))
  let ix_im = imag(i(vx))
  let iy_re = real(i(vy))
  let iy_im = imag(i(vy))
  set name = regulator_{$share}_i.txt
  wrdata $name ix_re ix_im iy_re iy_im
end
.endc
.end
