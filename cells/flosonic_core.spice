.subckt flosonic_core vdd vss xp xn ga gb nbias pgate vcm

* cross-coupled pair, 300 uA each, wide for a low gate-source voltage, so that vcmref and
* the stack above the split sources fit the regulated rail at the slow corners
XM1 xp ga sa vss sg13_lv_nmos w=144u l=0.13u ng=24
XM2 xn gb sb vss sg13_lv_nmos w=144u l=0.13u ng=24

* split sources, wide for a low saturation voltage and l=2u for output resistance,
* which keeps the pair's dc gain under -10 dB against the 5 kohm sense
XMs1 sa nbias vss vss sg13_lv_nmos w=144u l=2u ng=24
XMs2 sb nbias vss vss sg13_lv_nmos w=144u l=2u ng=24

* high-pass coupling, 2.15 pF keeps the low-frequency loop gain near Chp/(C0+CL), -12 dB
* any smaller and it degenerates the pair at the carrier, which cost the zero-phase gain its 6 dB at
* ff, 120 C and bcs passives
XChp sa sb cap_cmim w=36.5u l=39.1u

* loads, six fixed fingers and three on the cmfb, l=0.5u for output resistance
* against supply ripple, 19 um fingers for the rail's 0.18 V of headroom; longer ones break the
* 20 um latch-up distance to the well tie
* the fixed part alone carries 75% of the source current, so the cmfb can never
* starve one side of the pair into the latched state
XMp1 xp pfix vdd vdd sg13_lv_pmos w=114u l=0.5u ng=6
XMp2 xn pfix vdd vdd sg13_lv_pmos w=114u l=0.5u ng=6
XMp1c xp pgate vdd vdd sg13_lv_pmos w=57u l=0.5u ng=3
XMp2c xn pgate vdd vdd sg13_lv_pmos w=57u l=0.5u ng=3

* fixed load bias, one load finger over a sink at the source density, 37.5 uA
XMpf pfix pfix vdd vdd sg13_lv_pmos w=19u l=0.5u ng=1
XMsf pcas nbias vss vss sg13_lv_nmos w=18u l=2u ng=3

* cascode on the sink, gate on the drains' common mode
* without it pfix follows the supply ripple to only 95%, through the sink's output resistance
XMsfc pfix vcm pcas vss sg13_lv_nmos w=18u l=0.5u ng=3

* 2 pF, holds the fixed loads' source-gate voltage at 10 MHz and moves the pfix pole
* out of the common-mode loop
XCpf pfix vdd cap_cmim w=36.5u l=36.5u

* common-mode sense, 2.5 kohm, low enough that a latched pair cannot hold one side off
XRs1 xp vcm vss rppd w=1u l=9.4u
XRs2 xn vcm vss rppd w=1u l=9.4u

* 55 fF, since the wider pair and the buffer's wider pair add their gates and the drawn macro
* about 50 fF of wiring; keeps the load across the resonator inside 0.25 to 0.5 pF at every corner
XCl xp xn cap_cmim w=8.2u l=4.4u

.ends
