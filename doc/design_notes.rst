Design notes
============

Each note records a design failure met while the design was simulated, its
cause and its fix. Figures are from the schematic unless a note says that the
core was extracted, and at tt unless a corner is named.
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

Function met with nothing biased
--------------------------------

With the 20 uA reference removed, the first cut's steady bench at tt still read
band 0.954 with 0.14 V of differential swing, so ``function_typical`` and
``function`` were met by a circuit that sustained nothing. The resonator was
preset to a motional voltage and rang at its own frequency for the whole
1.2 us run. The steady measurement now fits the log amplitude of the carrier,
one value per period, across its window and fails when the envelope decays or
grows faster than a tenth of Rm/(2 Lm), the rate at which the unloaded
resonator rings down (0.043 per us). A dead circuit decays at least that fast,
since loading only speeds the ring-down. The ripple bench applies the same
check to the load over its spur window. The figure is printed as
``envelope_rate_per_us``. A copy of the steady bench with the 20 uA reference
removed, run on the final design at tt with ``signoff sim``, now stops with
the envelope decaying at -0.49 per us, so ``function_typical`` gets no value
and is missed.

Steady window read before the amplitude settled
-----------------------------------------------

The first cut preset the motional capacitor to 13 V, while the settled
amplitude is 26 to 35 V over the four corners. The envelope therefore still
grew inside the measuring window and the frequency read 20 to 30 ppm high of
its settled value. The steady and ripple benches now run twice. A settling run
of 4 us at 40 ps starts from 32 V, the motional amplitude is measured over its
last 0.2 us, and the measuring run starts from that amplitude. A coarse step
warps every reactance alike and moves the settled amplitude by about 0.1%.
In the last whole run the steady envelope still grew by 0.008 to 0.012 per us
over the four corners, and the ripple bench's by under 0.001 per us, against
the 0.043 per us limit.

Solver stall at the preset release
----------------------------------

The preset source in series with Cm first stepped to zero in 1 ps, which
stalled the solver at ff_cold, and then along a 20 ps ramp. The measuring run
then stalled now and then in its first femtoseconds, on the preset source's
branch current. Neither a 100 ps ramp nor abstol raised to 10 pA cured it: the
steady bench stalled at ss_hot from a preset of 29.3117 V but ran from 29.3 V,
and stalled at ff with wcs passives and 120 C from 37.1176 V. The kink of a
linear release at t = 0 was the cause. The preset now falls along a half
cosine over 100 ps, whose slope starts at zero. Ten presets from 28 to 37 V
then started at ss_hot, at tt and at that crossing, with the default
tolerances. The motional branch starts about a sixth of a period further on
its cycle, which the settling run absorbs.

The half cosine stalled again once the benches simulated the merged netlist
of the next note. The steady bench at ss_hot stalled at presets of 32 and
35.5 V, two of eleven tried, and a voltage released along a PWL ramp passed
the settling runs but stalled at tt in the 7 ps measuring run. A voltage on
Cm always steps the circuit's side of the branch. The operating point now
circulates the preset's current, preset x sqrt(Cm/Lm), round Lm, which holds
the energy of Cm charged to the preset, and a current source beside Lm hands
it to the branch over 100 ps. The steady and ripple benches then ran at tt,
ss_hot and ss_cold from the presets that their settling runs chose.

Supply spur margin at ss_hot
----------------------------

The first cut met the supply spur row at ss_hot by 0.14 dB, with 14.3 mV of
10 MHz common-mode ripple on the drains for 20 mV on the supply. Runs of the
ripple bench at ss_hot on copies of the design, with test-only ideal elements
where noted, located the path.

.. list-table::
   :header-rows: 1

   * - Change to the first cut
     - Spur
     - Drains' common-mode ripple
   * - none
     - -50.1 dBc
     - 14.3 mV
   * - buffer pair 80 um wide
     - -49.3 dBc
     - 14.3 mV
   * - buffer pair 20 um wide
     - -48.2 dBc
     - 14.2 mV
   * - buffer tail at half the current density, out of triode
     - -48.4 dBc
     - 14.3 mV
   * - buffer inputs ac-coupled and biased from vcas through 40 kohm
     - -46.0 dBc
     - 14.3 mV
   * - ideal vcas
     - -51.3 dBc
     - 14.3 mV
   * - buffer inputs fed the differential voltage alone (ideal)
     - -60.8 dBc
     - 14.3 mV

The buffer converts the common mode of its inputs into amplitude and phase
modulation, and no change inside the buffer reduced it. The common mode of the
drains is therefore the path, as the review of the first cut suggested. A
small-signal run at the operating point showed why it was large at ss_hot
alone. The drains followed the supply to 65% at 10 MHz (19% at tt), and pgate
to 128%. The OTA input on the mirror side had 0.15 V of drain voltage against
0.26 V of saturation voltage, because the 6 um PMOS mirror needed 0.62 V of
source-gate voltage at 120 C. The OTA then lost most of its gain at ss_hot.

Three changes were tried in turn on the schematic, each recorded with the
ripple bench at ss_hot and the cmfb bench at ff_cold, where the phase margin
is least.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Spur at ss_hot
     - Common-mode ripple
     - Phase margin at ff_cold
   * - OTA mirror 24 um
     - -51.8 dBc
     - 9.6 mV
     - 66 deg
   * - and the OTA tail doubled to 60 uA
     - -53.2 dBc
     - 6.6 mV
     - 53 deg
   * - and a second RC filter on vcas
     - -54.0 dBc
     - 6.6 mV
     - 51 deg (extracted core)

The third meets 3 dB of margin but gives up 19 degrees of phase margin, so it
was not kept. The fixed loads' gate pfix turned out to be a pole inside the
common-mode loop as well as a ripple path. A cascode on the sink under the
fixed-load diode, with its gate on vcm, and 2 pF from pfix to vdd restore the
phase margin to 69 deg at ff_cold on the schematic. The final design keeps the
24 um mirror, the 60 uA tail, the 0.5 pF Miller capacitor and the vcas filter,
and reads -54.6 dBc with 6.4 mV of common-mode ripple at ss_hot on the
schematic. Two further changes made things worse and were dropped. Loads at
l = 1 um, twice as wide, raised the supply transfer to the drains from 0.37 to
0.44 at ss_hot, since their capacitance to the n-well outweighs their higher
output resistance. A capacitor from vcm to vss cut the phase margin to 34 deg
at ff_cold.

Extracted run time
------------------

Magic writes one instance for each finger. The steady bench at tt took
7 min 39 s on the extracted core this way, against 1 min 57 s with the fingers
of each device merged into one instance with m, and the figures agreed in
every digit printed. The whole macro has 200 fingers, so the benches now
simulate ``make extracted``'s netlist, in which ``flosonic.fingers`` merges the
fingers that share model, terminals, width and length and drops those with
every terminal on one net. signoff matches it against the schematic.

Merging into ng instead of m is not the same device. The kit's model divides
its gate fringe capacitance by ng, so twelve fingers of 6 um gave 56 fF of gate
capacitance as one ng = 12 device and 82 fF as twelve devices. The schematics,
which draw their devices with ng, therefore understate the gate capacitance of
the drawn fingers, and only the extraction carries the right figure. A merged
device also draws one mismatch sample for all its fingers, which overstates
the mismatch of a wide device in the mismatch rows.

Operating point by the transient fallback
-----------------------------------------

In the loop bench's third mismatch sample at ss_cold, on the whole macro
extracted, ngspice's gmin and source stepping both failed on the operating
point before the 1.14 V band sweep with the voltage injection, and its
transient fallback found it. The other 43 loop runs converged directly.
signoff notes the fallback, which can leave a node unsettled. That sample's
zero-phase frequencies read 409.43496, 409.43255, 409.43337, 409.43305 and
409.43290 MHz from 1.08 to 1.32 V, so the 1.14 V point sits between its
neighbours, and the sample's pushing of 5.9 ppm comes from the 1.08 V point.
The cause has not been found, and the case stays recorded here.

Split sources at their knee at a crossing
-----------------------------------------

The first crossing runs, with the core extracted, missed two rows at ss with
bcs passives, 1.08 V and 120 C. The latch bench read 82 mV against its 50 mV
limit, and the low-frequency loop gain read -9.1 dB. vcmref is a replica of
the pair over an rppd resistor that stands for the split sources' headroom,
and at bcs that resistor is low. The drains then sat at 0.70 V, and the split
sources kept 0.233 V against a saturation voltage of 0.232 V. A 60 mV gate
offset pushed one of them into triode. The resistor is now 50 um long (26 kohm
at typical, was 22 kohm), which lifts the drains by about 45 mV at every
corner. With the core extracted, the same crossing then read 28 mV and
-13.0 dB, and at the four corners the low-frequency loop gain gained about
0.5 dB, the zero-phase gain lost up to 0.2 dB (7.57 dB at ss_hot) and the
spur at ss_hot improved to -58.3 dBc, because the buffer's tail gained
headroom as well. These figures come from ``signoff sim`` of copies of the
design with the crossing corners added.

Regulator reference that followed the supply
--------------------------------------------

The first regulator fed its replica reference from a plain 2u/2u PMOS mirror
on vdd. In the regulator's own bench (a current-sink load, schematic) the
replica moved 24 to 38 mV from 1.08 to 1.32 V, and the rail 44 to 82 mV,
because the mirror's output device and the NMOS sink under its diode both
changed current with their drain voltages. The replica's PMOS source is now
cascoded (XMrpc, XMrc with a 2 uA bias branch), and the sinks on the
unfiltered reference (XMrs, XMcs) are self-cascoded. The replica then moved
6 to 8.5 mV.

Line regulation
---------------

The architecture budgets 10 mV of rail across the supply range, the
regulator's own row ``line_regulation``. Four designs missed it and the fifth,
as built, meets it. Each was run with ``signoff sim`` of the regulator bench
(schematic unless named).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Rail change, 1.08 to 1.32 V
     - What limited it
   * - Pass mirrored 1:64 from the error amplifier's diode, uncascoded replica
       source (regulator alone)
     - 44 to 82 mV
     - the replica's source followed vdd
   * - Cascoded replica source and self-cascoded sinks, pass at l = 0.26 um
       (regulator alone)
     - 20 to 30 mV
     - loop gain of 16 to 28 dB
   * - A third of the other input device's current returned to the diode
       (XMe, XMf)
     - 12.8 to 18.3 mV, whole macro extracted
     - replica, level shift and loop gain in about equal parts
   * - A slow booster OTA from the replica to the gate node
     - 16 to 31 mV, at 36 to 44 dB of dc loop gain
     - the booster's own mirror follows vdd, and the light-load margin fell
       to 42 degrees, so it was not kept
   * - Reference input held below vdd, and the pass diode's drain held at the
       rail (as built)
     - 5.9 to 7.2 mV, whole macro extracted
     - the replica's own current, which moves about 1.6% across the range
       at ss_cold

A dc sweep of the third design's macro split the rail's change into three
parts at each corner, with the bench as it is and without the reference's
1 Mohm (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Rail
     - Replica
     - Level shift
     - Loop
     - Rail without the 1 Mohm
   * - tt
     - 14.8 mV
     - 6.4 mV
     - 3.3 mV
     - 5.2 mV
     - 8.7 mV
   * - ss_hot
     - 18.3 mV
     - 7.5 mV
     - 3.7 mV
     - 7.1 mV
     - 11.0 mV
   * - ss_cold
     - 18.0 mV
     - 6.6 mV
     - 3.7 mV
     - 7.7 mV
     - 11.5 mV
   * - ff_cold
     - 12.8 mV
     - 5.5 mV
     - 2.9 mV
     - 4.3 mV
     - 7.4 mV

Five to seven millivolts followed iref, which the 1 Mohm moved by 1.2%, through
the I R share of the replica and of the level shift. The rest was the loop's
finite gain and the replica's own current. Two changes were made.

The reference now enters through a PMOS common-gate device (XMin) whose gate
sits a fixed drop below vdd, a PMOS diode's gate-source voltage (XMib) plus 2
uA over 150 kohm (XRib). The pin is therefore held 0.23 to 0.32 V below vdd
at the four corners, and 0.14 to 0.41 V over the crossings, since the rhigh
corner moves the drop. The 1 Mohm, which stands for the source's output
resistance to vdd, then carries a nearly constant current, and iref moves by
0.17 to 0.24% across the range at the corners in place of 1.2% (regulator bench, ``iref_drop_low_v``, ``iref_drop_high_v`` and
``iref_change_pct``, whole macro extracted). The bias block's diode takes the
current at refdiode. With 100 kohm the pin sat only 0.16 to 0.19 V below vdd
at the corners' supplies (schematic), which leaves a real source little
compliance. XMst, with vdd on its gate, carries 0.5 to 2 uA through XMib
(schematic), so the input conducts before nref exists. A reference whose
output resistance returned to vss would not be helped.

The error amplifier's diode (XMd) now drives the pass gate through a PMOS
cascode (XMk) whose gate sits one gate-source voltage below the rail (XMkd,
XMks), so XMd's drain sits at the rail and XMd sees the pass's drain-source
voltage. The 1:108 ratio then holds as the pass nears the edge of saturation
at low supply, and the input pair no longer moves to correct it. The loop's
part fell from 4.3 to 7.7 mV to 0.8 to 2.3 mV (schematic), and the regulator
bench's dc loop gain rose from 21 to 32 dB to 31 to 36 dB (extracted). At
ff_cold and 1.32 V XMk leaves saturation and XMd's drain rises 0.13 V above
the rail (schematic), where the pass is far into saturation and its ratio
needs no help.

A cascode with its own gate bias in place of the replica's self-cascoded sink
was tried and made the replica worse (5.7 to 7.1 mV), because the bias diode's
current followed vdd and left the lower device in its linear region, so the
self-cascode stays. The replica's own current is what remains, 3.1 to 4.4 mV
(schematic) of the rail.

The changes take the 1 Mohm's 0.65 uA out of every current in the macro, about
3%. On the whole macro extracted the spur at ss_hot moved from -58.2 to
-56.4 dBc (next note), the output power from -18.0 to -18.2 dBm, the ramp's
growth at ff_cold from 3860 to 3450, the mismatch zero-phase gain from 7.18
to 6.92 dB, the mismatch loop gain below 40 MHz from -13.2 to -13.1 dB and
the latch offset from 17.1 to 18.0 mV. The other rows moved by less than
0.05 dB or 0.1 ppm.

Supply spur after the line-regulation changes
---------------------------------------------

The reference input and the diode's cascode cost 1.8 dB of supply spur at
ss_hot, -58.2 to -56.4 dBc on the whole macro extracted (``signoff run``),
with the row's limit of -50 dBc. Copies at ss_hot (ripple bench through
``signoff sim``, schematic) split it.

.. list-table::
   :header-rows: 1

   * - Design
     - Spur
   * - Before both changes
     - -58.35 dBc
   * - Reference input alone
     - -57.32 dBc
   * - Diode's cascode alone
     - -57.67 dBc
   * - Both, as built
     - -56.68 dBc
   * - Both, with the bench's source raised to 20.65 uA
     - -57.49 dBc

About 0.8 dB comes from the 3% of current that the 1 Mohm no longer adds, and
the rest from the ripple paths of the two changes. The rail carries 0.258 of
the 10 MHz supply ripple at ss_hot against 0.251 before, and the pass
gate-source 0.077 against 0.065, since the diode's drain now follows the
rail's ripple as the pass's does. Neither fix was built: the bias block's
reference diode shares one finger width with its mirror row, so 3% more
current means redrawing that row, and vcas from a vdd-referenced bias
(1.4 dB in the earlier note on the spur) needs a second supply in the bias
block. The -60 dBc target stays missed at ss_hot and tt.

Operating points after the reference input
------------------------------------------

Once the reference input followed vdd, two decks lost their operating points.
The regulator's own bench at ss_cold, with the regulator extracted, failed
gmin and source stepping at full load, and ngspice's transient fallback found
node voltages within 0.1 mV of the schematic's but left the rail capacitor's
charging current in the supply current, so the quiescent figure read 25.4 uA
against 32.7 uA. The model's block deck failed the same way at ss_hot and
ss_cold, and the model command stopped on it, as it must. Both decks now give
ngspice a nodeset near the corners' operating points, as the loop bench does,
and converge directly at every corner.

Gate resistor against light-load phase margin
----------------------------------------------

With the third of the other side's current returned to the diode, the
regulator's phase margin at a tenth of its load was 38 to 49 degrees
(regulator bench with a current sink, schematic), because the gate's pole
follows the diode's current down. A 50 kohm resistor across the diode kept the
pole up but carried 8 uA of its own, so the input pair ran at 16.5 and 3.7 uA
and its offset took the rail 70 mV below the replica's target. On the whole
macro the drains then sat 40 mV under vcmref, pgate fell to 0.2 V and the
common-mode loop gain fell below 0 dB at tt and ss_hot. The resistor was
removed, and the rail capacitor now returns to vss through about 260 ohm of
rppd (XResr), a zero near 20 MHz. The light-load margin is 49 to 60 degrees on
the schematic and 51 to 60 degrees with the regulator extracted, and the
30 MHz ripple on the rail rose from 0.37 to 0.46 of the supply at ss_hot.

Rail capacitor larger than one PCell
------------------------------------

The 34 pF on the rail is 22,500 um2 of cap_cmim. The kit's PCell stops at
8 pF and 5,625 um2 for one capacitor, so XCo is five capacitors of 72 by
62.5 um in the schematic and the layout, stacked over the devices.

Latch bench with the reference on the supply's edge
---------------------------------------------------

Once the latch bench raised iref on the same 1 us edge as vdd, it read
307 mV at ss_cold for a -60 mV gate offset. A transient of that case showed
no second dc state. The rail reached 0.86 V at 2 us, but nbias settles behind
its 114 kHz filter, so vcm reached 0.69 V only at 5 us and the drains were
still recovering when the bench read them. At 7 us the offset was 20 mV. The
bench now reads the drains at 10 us, and the four corners give 15.7 to
17.1 mV.

False pushing from an operating point
-------------------------------------

On the whole macro extracted, the loop bench at ss_cold read 26.5 ppm of
pushing, against 0.6 ppm a run earlier. The operating point at 1.2 V had
fallen back to gmin stepping, which ended with nbias 1.8 mV low, and the
zero-phase frequency there 26 ppm below its neighbours. With 500 Newton
iterations (``itl1=500`` in every configuration) it converged directly. In
the next whole run, mismatch sample 16 at ss_cold failed gmin and source
stepping at 1.14 V, and ngspice's transient fallback left its zero-phase
frequency 343 ppm low, so ``pushing_mismatch`` read 247 ppm at three sigma.
The loop, cmfb and regulator benches now give ngspice a nodeset near the
corners' operating points (rail 0.9 V, drains 0.72 V, pgate 0.33 V). The same
sample then converged in under a second, the 40 loop runs of the mismatch rows
needed no fallback, and ``pushing_mismatch`` read 1.08 ppm at three sigma at
ss_cold.

Load capacitance on the drawn macro
-----------------------------------

The pair at twice its width added its gates across the resonator, and Cl went
from 0.2 to 0.15 pF on the schematic (0.46 pF of load at tt). Once the
regulator was placed, xp and xn ran to the taller macro's side edges, and the
extracted load was 494 to 523 fF against the row's 500 fF. Cl is now 0.1 pF
(8.2 um square), and the load is 449 to 468 fF.

Core, bias and OTA on the rail
------------------------------

The core had to win about 70 mV at both slow corners to fit under the pass's
headroom. These changes were made on the schematic with the bias, core and
OTA on an ideal rail at vcmref + 0.18 V, an exploration stand-in that is not in
the design.

- The pair is twice as wide (144 um), which lowers its gate-source voltage,
  and its replica in the bias block followed at 4.8 um.
- The bias block's PMOS copies (4u/1u) sat in triode with 0.18 V across them,
  so the replica's current and vcmref fell with the rail (0.73 V at tt). They
  are 8u/0.5u.
- The loads are 19 um fingers, since 20 um fingers broke the 20 um latch-up
  distance to the well tie (LU.a).
- The taller PMOS row put the bias block's vdd bar under Cp's Metal3 tab,
  which shorted pbias to the rail, and LVS caught it. The tab moved.

Supply spur limited by the buffer's headroom
--------------------------------------------

With the regulator in place the drains carried 2.1 to 3.6 mV of 10 MHz
common mode, against 8.6 mV before, but the spur at ss_hot rose from -57.2 to
-53.6 dBc (whole macro extracted). The drains now sit at the rail's vcm,
0.70 V at ss_hot, and the buffer's tail and pair were 71 and 50 mV below
their saturation voltages there (``make saturation``), so the buffer turned
what ripple remained into amplitude. Copies of the design at ss_hot
(``signoff sim`` of the ripple bench, schematic) read -53.95 dBc as built,
-54.5 dBc with twice the rail capacitance, -55.7 dBc with the pair and
cascodes at 60 um, -56.8 dBc with the pair alone at 80 um, and -58.2 dBc
with the source of vcas's PMOS moved to vdd, which also lets vcas follow vdd.
The pair is now 80 um, and the whole macro extracted reads -58.2 dBc at
ss_hot. A vcas made on vdd would need a vdd-referenced bias of its own in the
bias block and was not built.

Saturation margins on the rail
------------------------------

``make saturation`` prints every transistor's drain-source voltage above the
kit's saturation voltage (vdss) at the operating point, on the schematic, at
ss_cold and ss_hot at 1.06 and 1.08 V, at tt and at ff_cold. Devices under
50 mV in at least one run:

- by design, the inner devices of the self-cascodes (XMrs, XMcs) and the
  cascoded PMOS mirror's lower devices (XMrp, XMrm) in the regulator, which run
  at low drain voltage under their cascodes, the start-up device XMst, which
  runs in its linear region, and the diode's cascode XMk at tt and ff_cold,
  where the pass is far into saturation;
- the diode XMd, which sees the pass's drain-source voltage by design (7 to
  37 mV at the slow corners), and the input's sink XMis at ss_cold and 1.06 V
  (46 mV);
- the core's sink cascode XMsfc (-128 mV at ss_hot), whose gate is on vcm;
- the OTA's input pair and, at ss_hot, its tail (-65 to -96 mV), since
  pgate sits about 0.35 V above ground on the rail;
- the PMOS loads (-12 mV at ss_hot, +22 mV at ss_cold), the bias block's vcas
  source XMpc and replica source XMpr;
- the buffer's tail and pair at the slow corners;
- the pass at ss_hot at 1.06 V (-2 mV), with 0.68 mS of output conductance,
  and 0.96 mS at ss_cold at 1.06 V, against 0.24 to 0.27 mS at tt and
  ff_cold;
- the split sources at ss_hot and tt (23 and 41 mV).

The rows that depend on these devices are met with margin: the common-mode
loop keeps 15 to 17 dB of dc gain and 94 degrees of phase margin or more, and
the low-frequency loop gain is -12.3 dB or lower. The OTA and the sink cascode
need a topology with less stacked gate-source voltage to reach 50 mV on the
rail, which was not attempted.

Zero-phase gain at ff, 120 C and bcs passives
---------------------------------------------

The crossing of fast transistors, 120 C and bcs passives first ran at 1.08 V
alone and read 5.88 dB of zero-phase gain against 6 dB. The rail follows the
pair's gate-source voltage and sits near 0.73 V there at every supply
(regulator bench, 0.726 V at 1.08 V and 0.733 V at 1.32 V), so a higher supply
gives no more gain, and the loop bench read 5.92 dB at 1.2 V and 5.95 dB at
1.32 V (whole macro extracted). ``make crossings`` now runs the crossing at
all three supplies.

At that crossing (schematic, 1.08 V) the loads keep 190 mV against a
saturation voltage of 210 mV and the split sources 205 mV against 228 mV, so
both sit in triode. With typical passives and the same transistors, supply and
temperature the zero-phase gain reads 6.37 dB. The MIM corner alone costs
0.68 dB of it, because a smaller Chp degenerates the pair more at the carrier,
and the rppd corner alone costs 0.61 dB, because it lowers the rail's level
shift above the drains and the sense resistors.

Three attempts were recorded, each as ``signoff sim`` of copies of the design
on the schematic at that crossing and at ss, 1.08 V, 120 C with bcs passives,
where the low-frequency loop gain is a listed miss.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Zero-phase gain, ff, 1.08 V, 120 C, bcs
     - Low-frequency gain, ss, 1.08 V, 120 C, bcs
     - Outcome
   * - vcmref's and the regulator's replica resistors 6% longer (before the
       reference input, against 5.71 and -8.33 dB for the design then built)
     - 5.61 dB
     - -10.35 dB
     - not kept, the rail at ss_hot rises 14 to 23 mV with the pass at its
       saturation voltage, and the 30 MHz rail ripple reaches 0.46 to 0.47
   * - Rail's level shift 10% larger (same design)
     - 5.93 dB
     - -9.02 dB
     - not kept, for the same reason
   * - Chp with 20% more area (against 5.66 and -7.83 dB for the design as
       it then stood)
     - 6.30 dB
     - -7.83 dB
     - kept

Beside the third attempt, on the same copies, sense resistors 10% longer gave
5.85 dB, the level shift 10% larger 5.87 dB, vcmref's resistor 10% shorter
6.01 dB and loads at l = 0.6 um with their widths scaled 6.00 dB, and the last
two raised the low-frequency gain at the fast and hot crossing from -10.3 to
-7.5 and -7.8 dB, since the drains fall and the split sources go further into
triode. Chp is now 36.5 by 39.1 um (2.15 pF, 1.8 pF before). It leaves the
low-frequency gain at ss, 1.08 V, 120 C and bcs where it was, since that
figure is set at dc, where Chp is open. It raises the plateau near
Chp/(C0 + CL) between 3 and 40 MHz by 1.4 dB, which sets the low-frequency
row at ss_cold (-13.7 to -12.3 dB, whole macro extracted, ``signoff run``). On the whole macro extracted the fast and hot crossing reads
6.49, 6.53 and 6.57 dB at 1.08, 1.2 and 1.32 V, and the two listed misses at
ss, 1.08 V, 120 C and bcs read as before (-9.40 dB and 51.1 mV). The core is
4.6 um taller, since Cl and Cpf sit above Chp.

Recorded runs
=============

Each record below comes from a make target run once on the final design, with
the regulator, and with the whole macro extracted (flosonic_open, fingers
merged) unless the record says otherwise. The figures at the bench's own step
are from the design's ``signoff run``. The previous design's records, without
the regulator, are quoted where they are compared.

Half-step runs
--------------

``make halfstep`` runs steady, ramp and ripple at tt with half their time
step, in the settling runs too, on the whole macro extracted. The
trapezoidal rule lowers the resonance by (w h)^2/12, 27 ppm (0.003 of the
band) at the steady bench's 7 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - Step
     - Figure at the step
     - Figure at half the step
     - Tenth of the margin
   * - ``steady.band``
     - 7 ps
     - 0.9605
     - 0.9627
     - 0.0039
   * - ``steady.pout_dbm``
     - 7 ps
     - -17.685
     - -17.683
     - 0.23
   * - ``steady.idd_ma``
     - 7 ps
     - 1.2422
     - 1.2426
     - 0.016
   * - ``ramp.growth``
     - 40 ps
     - 12220
     - 26630
     - a factor of 2.0
   * - ``ramp.vreg_settle_us``
     - 40 ps
     - 1.678
     - 1.677
     - 0.13
   * - ``ripple.spur_dbc``
     - 40 ps
     - -58.85
     - -58.85
     - 0.89

Every change but the growth's is under a tenth of its margin. The growth is
a ratio of amplitudes, so its margin is taken in decades, and halving the
step moved it by a factor of 2.2 against a tenth of 3.1 decades (a factor of
2.0), mostly through the noise-seeded reference window (17.5 uV at 40 ps, 8.7 uV
at 20 ps), while the final envelope moved by 8%. The growth stays over a
thousand times its limit at both steps. In the design before the regulator the
same run moved it by a factor of 1.5.

Large-signal pushing
--------------------

``make pushing`` runs the steady bench at 1.08 and 1.32 V at each corner, at
its 7 ps step, at 3.5 ps, and at 7 ps with the reference's 1 Mohm removed
(build/pushing/table.txt). The zero-phase pushing of the loop bench, the
specification's figure, is beside it from the design's ``signoff run``.

.. list-table::
   :header-rows: 1

   * - Corner
     - f at 1.08 V, 7 ps
     - Large-signal pushing, 7 ps
     - Large-signal pushing, 3.5 ps
     - Without the 1 Mohm, 7 ps
     - Zero-phase pushing
     - Before the regulator, 7 ps
   * - tt
     - 407.45073 MHz
     - +0.28 ppm
     - +0.28 ppm
     - +0.21 ppm
     - 0.35 ppm
     - -7.87 ppm
   * - ss_hot
     - 404.57874 MHz
     - +0.17 ppm
     - +0.18 ppm
     - +0.16 ppm
     - 0.16 ppm
     - -6.50 ppm
   * - ss_cold
     - 409.40809 MHz
     - +0.32 ppm
     - +0.32 ppm
     - +0.23 ppm
     - 0.65 ppm
     - -9.96 ppm
   * - ff_cold
     - 409.41905 MHz
     - +0.10 ppm
     - +0.10 ppm
     - -0.01 ppm
     - 0.67 ppm
     - -7.02 ppm

The oscillation that a reader sees now moves by +0.10 to +0.32 ppm from 1.08
to 1.32 V, against -6.5 to -10 ppm before the regulator, so the target of
3 ppm is met at every corner. The differential swing still rises by about 1%
across the range (0.418 to 0.422 V peak at tt), against 14% before. The
reference's 1 Mohm accounts for 0.02 to 0.11 ppm, down from 0.2 to 0.9 ppm
before the reference input held iref constant. Halving the step moved the
figure by at most 0.01 ppm.

Start-up
--------

``make startup`` runs the ramp bench stretched to 20 us at the four corners,
with iref raised on the supply's 1 us edge as in every bench that ramps the
supply. On the whole macro extracted ``flosonic.startup`` reads the time at
which the envelope first reaches 90% of its final amplitude, the time after
which the frequency stays within 10 ppm of its final value, and the supply
current as its largest 100 ns mean. Times are from the start of the ramp.

.. list-table::
   :header-rows: 1

   * - Corner
     - Amplitude at 90%
     - Frequency within 10 ppm
     - Largest supply current
     - Final supply current
   * - tt
     - 11.18 us
     - 11.57 us
     - 1.243 mA
     - 1.238 mA
   * - ss_hot
     - 11.55 us
     - 11.85 us
     - 1.224 mA
     - 1.218 mA
   * - ss_cold
     - 11.48 us
     - 11.65 us
     - 1.253 mA
     - 1.250 mA
   * - ff_cold
     - 11.55 us
     - 12.12 us
     - 1.251 mA
     - 1.249 mA

Before the regulator, with a dc reference in the ramp bench, the amplitude
reached 90% at 9.7 to 11.9 us and the frequency settled at 10.3 to 12.4 us,
and the current peaked at 1.50 to 1.77 mA. The reference on the supply's edge
holds every current source behind nbias's filter, so the amplitude reaches
90% later, at 11.2 to 11.6 us, and the supply current now rises to its final
value without overshoot. The same run on the schematic, with each branch's current from its
devices, reads at tt a final 0.739 mA through the pass, which feeds the
split sources (0.612 mA), the fixed-load sink (0.038 mA), the OTA
(0.055 mA) and the bias block (0.048 mA), 0.445 mA in the buffer and
0.030 mA in the regulator's own PMOS branches. No branch peaks more than
1% above its final current at any corner, except the OTA at ss_hot, 1.9%
above at 9.3 us.

Supply spur at other ripple frequencies
---------------------------------------

``make ripple-frequencies`` runs the ripple bench at ss_hot with 3 MHz and
30 MHz of 20 mV ripple in place of 10 MHz, on the whole macro extracted.

.. list-table::
   :header-rows: 1

   * - Ripple
     - Spur
     - Common-mode ripple on the drains
     - Before the regulator
   * - 3 MHz
     - -57.5 dBc
     - 1.5 mV
     - -67.1 dBc, 6.2 mV
   * - 10 MHz (``signoff run``)
     - -56.3 dBc
     - 3.7 mV
     - -57.2 dBc, 7.8 mV
   * - 30 MHz
     - -57.4 dBc
     - 8.8 mV
     - -51.3 dBc, 17.4 mV

The regulator halves the drains' common-mode ripple at every frequency, and
the 30 MHz spur improves by 6 dB. The 3 MHz spur is 9.6 dB worse than before,
with a quarter of the common-mode ripple, because the buffer's tail and pair
sit under their saturation voltages at ss_hot (see the note on the spur's
headroom above). Before the reference input and the diode's cascode the same
runs read -60.3 and -58.3 dBc at 3 and 30 MHz. The target of -60 dBc is
missed at all three frequencies at ss_hot, by 2.5 to 3.7 dB, with the
attempts in the notes on the spur above. The specification holds the spur at
10 MHz alone, and it keeps 6.3 dB of margin.

Crossings
---------

``make crossings`` runs the loop, cmfb, latch, regulator and steady benches
once at eight crossings of the specification's ranges, listed in
benches/crossings.toml, on the whole macro extracted
(build/crossings/run/table.md).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Loop gain dc to 40 MHz, dB
     - Zero-phase gain, dB
     - Zero-phase band
     - Pushing, ppm
     - CMFB phase margin, deg
     - Latch drain offset, mV
     - Regulator phase margin, deg
     - Rail ripple at 30 MHz
     - Output power, dBm
   * - ff, 1.08 V, 120 C, bcs
     - -11.9
     - 6.49
     - 0.970
     - 0.3
     - 110
     - 35.9
     - 70
     - 0.42
     - -18.7
   * - ff, 1.2 V, 120 C, bcs
     - -12.0
     - 6.53
     - 0.970
     - 0.3
     - 109
     - 35.4
     - 70
     - 0.42
     - -18.6
   * - ff, 1.32 V, 120 C, bcs
     - -12.2
     - 6.57
     - 0.970
     - 0.3
     - 107
     - 34.9
     - 69
     - 0.42
     - -18.4
   * - ss, 1.32 V, -40 C, wcs
     - -12.3
     - 9.92
     - 0.969
     - 0.6
     - 96
     - 17.6
     - 66
     - 0.40
     - -17.2
   * - ss, 1.08 V, -40 C, bcs
     - -13.8
     - 8.43
     - 0.975
     - 0.4
     - 110
     - 23.9
     - 67
     - 0.42
     - -17.7
   * - ss, 1.08 V, 120 C, bcs
     - -9.40 (missed)
     - 6.99
     - 0.970
     - 0.7
     - 127
     - 51.1 (missed)
     - 71
     - 0.40
     - -18.9
   * - ff, 1.32 V, -40 C, wcs
     - -12.4
     - 9.51
     - 0.968
     - 0.7
     - 83
     - 17.7
     - 66
     - 0.41
     - -17.2
   * - ff, 1.32 V, 120 C, wcs
     - -12.9
     - 7.80
     - 0.966
     - 0.3
     - 97
     - 14.9
     - 71
     - 0.45
     - -18.0

Two binding rows are missed at a crossing that no locked corner reaches, and
both stand in signoff/pending. At ss, 1.08 V, 120 C and bcs passives the
low-frequency loop gain reads -9.40 dB and the latch offset 51.1 mV, the case
that R20 mended by raising vcmref's resistor: at bcs the replica's 24 kohm
falls to 21.6 kohm and the split sources keep little margin over their knee.
Before the reference input held iref constant, the same crossing read
-9.94 dB and 47 mV, since the 1 Mohm then added 0.7 uA to iref at 1.08 V and
raised vcmref by about 6 mV. The two attempts that raised vcmref or the rail
(see Zero-phase gain at ff, 120 C and bcs passives) cost the pass its
headroom at ss_hot. The zero-phase gain at ff, 120 C and bcs passives is met
at every supply since Chp was enlarged, and the line regulation row is met at
every crossing (4.6 to 8.7 mV).

Frequency against temperature
-----------------------------

``make temperature-record`` runs the model record at the four corners and
settled steady runs at -40, 25 and 120 C at tt on the whole macro extracted
(build/temperature_record/table.md). The oscillation reads 409.41260,
407.45079 and 404.58212 MHz (band 0.9611, 0.9605 and 0.9594) at the steady
bench's 7 ps step, and the model at 1.2 V sits +92.6, +87.6 and +78.6 ppm
above it. The step lowers the oscillation by (w h)^2/12, 27.0, 26.8 and
26.4 ppm at these frequencies (see Half-step runs), so the model sits +65.5,
+60.8 and +52.2 ppm above the step-converged oscillation. At the 7 ps step
the offset spans 14.0 ppm over the range, against 19.8 ppm with the 1.8 pF
Chp and 7.4 ppm before the regulator, where the design review had measured
band 0.95856, 0.95808 and 0.95719. The datasheet gives the table beside the
model.
