Design notes
============

Each note records a design failure met while the first cut was simulated, its
cause and its fix. Figures are from the schematic at tt unless a corner is named.
They come from ``signoff sim`` of the bench that each note names, or from a
whole ``signoff run`` where the note says so, at the state of the design the
note describes. The figures of the final design are in the README, from the
last ``.ci/run`` on a clean clone.

Common-mode loop gain of 2.8 dB
-------------------------------

The first common-mode loop drove pgate through a five-transistor OTA whose
output also carried a PMOS diode, so that the OTA could only steer 6 uA of the
diode's 31 uA. That limit was meant to keep the loads from starving one side of
the pair. The cmfb bench read 2.8 dB of dc loop gain, the drains sat 88 mV above
vcmref and moved 95 mV across 1.08 to 1.32 V. The cause is the diode: it makes
pgate a low-impedance node, so the OTA gain is the ratio of two
transconductances and never more than about one.

The loads were split instead. Six fingers of each load are biased from a fixed
replica of the split source and carry 75% of its current, and the OTA drives
the remaining three fingers over its full range. The cmfb bench now reads 39.6
dB of dc loop gain at tt and 31 dB at ss_hot. The drains sit 6 mV above vcmref
at tt and ff_cold, 16 mV above at ss_cold and 26 mV above at ss_hot. The loop
gain accounts for under 1 mV of that, so the rest is an offset of the OTA
itself, whose output and mirror nodes sit at different drain voltages.

Low-frequency loop gain at dc
-----------------------------

With split sources of 30 um at l = 1 um and 4 kohm sense resistors, the loop
gain at dc read -9.98 dB at tt and -7.6 dB at ss_hot, against the -10 dB limit.
The split sources sit at 0.25 V of drain voltage, close to their knee, where
the kit's lv device gives only about 10 kohm of output resistance at 250 uA.
The pair's differential gain at dc is the sense and load resistance over that
output resistance.

The split sources are now 144 um wide at l = 2 um, which lowers their
saturation voltage, and the sense resistors are 2.5 kohm. The dc loop gain is
-12.4 dB at tt and -11.9 dB at ff_cold. The zero-phase gain lost to the lower
sense resistance was bought back by running the pair at 300 uA.

Output power of -21.4 dBm
-------------------------

The first buffer had 20 um input devices, which need about 0.6 V of gate
voltage at 300 uA. With the drains at 0.77 V that left the 72 um tail at 0.16 V
of drain voltage, in triode, so it carried 240 uA and the steady bench read
-21.4 dBm. The input devices and cascodes are now 40 um wide and the tail is
180 um at l = 2 um for 500 uA. The steady bench now reads -17.0 dBm at tt and
-17.8 dBm at ss_hot.

Supply spur at the slow corners
-------------------------------

The first full sign-off run read -45.6 dBc at ss_cold and -49.1 dBc at ss_hot
against the -50 dBc limit, with 13 to 15 mV of common-mode ripple on the drains
for 20 mV on the supply. A transient at ss_cold that saved the inner nodes
showed four paths. The reference's 1 pF to the rippled supply left 0.6 mV of
ripple on nbias, because the gates on nbias alone set the filter corner near
2 MHz. The PMOS current source of the cascode bias ran in triode at 1.08 V, so
vcas carried 8 mV of ripple. The loads at l = 0.3 um passed the ripple into the
drains' common mode through their output resistance, and the common-mode loop
had only 12 dB of gain left at 10 MHz. The buffer tail at l = 1 um then turned
the common-mode ripple on its source node into amplitude modulation.

The fixes were a MIM capacitor and an rhigh resistor between the reference
diode and nbias, a capacitor that holds the PMOS reference's gate-source
voltage, filter capacitors on vcmref and vcas, a vcas lowered by about 0.1 V,
loads at l = 0.5 um, the OTA at 30 uA with a 0.5 pF Miller capacitor, and a
buffer tail at l = 2 um. With those, ss_hot read -49.7 dBc.

Two runs at ss_hot then split the supply. With the buffer and the L-match on
a clean supply and only the core, bias and OTA rippled, the load still showed
-49.9 dBc. With only the buffer rippled it showed -64 dBc. The remaining path
therefore enters through the core side and reaches the load through the
buffer's inputs and bias. The buffer tail now has a second RC filter on its
gate, and ss_hot reads -50.1 dBc, met with 0.14 dB to spare. The common-mode
ripple on the drains is still 14 mV at ss_hot, because the fixed loads' gate
follows the supply to only 95% and the sink under the fixed-load diode
modulates it through its output resistance.

Five changes were tried and not kept. An RC filter of its own on the gate of
the sink under the fixed-load diode still left the fixed loads' gate following
the supply at 95%, so nbias ripple is not what moves that gate. A 2 pF
capacitor from the same gate to vdd changed its ripple by under 1%, since the
sink acts through its output resistance. A sink of l = 4 um carried less
current than the l = 2 um sources that it must track, and the common-mode loop
lost its range. Doubling the OTA current raised the loop gain at 10 MHz by 6 dB
but left 40 degrees of phase margin at ff_cold. A 0.35 pF Miller capacitor
lowered the common-mode ripple from 14.2 to 12.7 mV at ss_hot, but the spur
moved by under 0.1 dB.

A 2 pF capacitor from pgate to vdd was also tried, as the plan placed the
compensation capacitor. It made pgate the dominant pole and lowered the loop
gain at 10 MHz, so the spur did not improve and the capacitor was removed.

Transient that started at full supply
-------------------------------------

The ramp bench first gave its supply source both a dc value and a PWL ramp
from zero. ngspice takes the dc value for the transient operating point when one
is given, so the run started fully biased and the supply then fell to zero in
the first step. The dc value is now kept only for the .noise run and set to zero
before the transient. The latch and demo benches, which had the same fault,
have no dc value.

Ramp run time
-------------

The first ramp run took 17 minutes at tt. The seeded noise source changed its
value every 40 ps, and each change is a breakpoint after which ngspice restarts
with a small step, so the run averaged 9 ps steps. The noise value is now held
for 400 ps, and its amplitude is corrected for the sinc^2 roll-off of a held
value at 407 MHz (0.92). The ramp now runs in about 4 minutes.

Solver stall at the resonator preset
------------------------------------

At ff_cold the steady bench stopped with 'timestep too small' at the 1 ps step
of the preset source in series with Cm. The step now takes 20 ps, which adds
about 3% of the motional current amplitude before the run proper begins.

Supply current after a ramp
---------------------------

After a 1 us supply ramp at tt the supply current peaks at 1.65 mA at 0.87 us
and falls to 1.43 mA at 2 us and 1.28 mA at 4 us, against 1.25 mA in steady
operation. nbias overshoots its final value by about 20 mV and then settles
through the 80 kohm ripple filter. The overshoot comes from the gate-drain
capacitance of the wide current sources, whose drains rise with the supply
while nbias is held only by the filter. The supply-current row is a
steady-state figure and is met, and the ramp bench includes the settling, but
a system that budgets its rail at start-up must allow 1.7 mA for the first
microseconds. A lower filter resistance would shorten the settling and pass
more of the reference's ripple to nbias. The run is a transient of the bias
and macro from a supply ramp, saved at its inner nodes, outside CI.

Latch bench offset too small
----------------------------

The latch bench first ramped the supply with 20 mV at the gates, which was
meant to exceed three sigma of mismatch. It moved the drains by 6.5 mV, while
the loop bench's 20 mismatch samples at tt give a drain offset of 5.8 mV one
sigma, 17 mV at three sigma. The offset is now 60 mV at the gates, which moves
the drains by 19 to 21 mV at the four corners and still finds no second state.

Recorded runs
=============

Half-step runs
--------------

Each transient bench was run again at tt with half its time step by
``make halfstep``, on the schematic. The trapezoidal rule lowers the resonance
by (w h)^2/12, 27 ppm (0.003 of the band) at the steady bench's 7 ps, so the
steady bench was moved from 10 ps to 7 ps after the first half-step run moved
its band by 0.0044, more than a tenth of its 0.033 margin.

.. list-table::
   :header-rows: 1

   * - Figure
     - Step
     - Figure at the step
     - Figure at half the step
     - Tenth of the margin
   * - ``steady.band``
     - 7 ps
     - 0.9666
     - 0.9688
     - 0.0033
   * - ``steady.pout_dbm``
     - 7 ps
     - -16.99
     - -16.99
     - 0.30
   * - ``steady.idd_ma``
     - 7 ps
     - 1.2520
     - 1.2522
     - 0.015
   * - ``ramp.growth``
     - 40 ps
     - 6790
     - 10200
     - a factor of 1.9
   * - ``ripple.spur_dbc``
     - 40 ps
     - -60.65
     - -61.23
     - 1.07

The figures at the step come from the last full sign-off run and those at half
the step from ``make halfstep``, both on the same design. The spur was also run
at half the step at ss_hot, where its margin is smallest. It read -50.26 dBc
against -50.14 dBc, a change of 0.12 dB against a margin of 0.14 dB, so at
ss_hot the spur row is met only by about the integration error.

The growth margin is taken on a log scale, since growth is a ratio of
amplitudes: 6790 against 10 is a factor of 680, and a tenth of that in decades
is a factor of 1.9.

``steady.band`` at tt agrees with ``loop.zp_band`` at tt within 0.005
(0.9666 against 0.9718), against the 0.02 that the plan allows.
