Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the
specification and the plan. Each finding below names the case that fails, how
much it costs, the fix taken into the design and the test or run that covers it.
R1 to R8 come from that review. R9 and R10 came from a second reading of the
plan, with nothing simulated, and were checked against the first cut. R11 to R14
record architecture changes made while the first cut was simulated. They were
not given to independent reviewers, so they stand here with the simulation that
shows each case. R15 to R18 come from a review of the first cut, read as
netlists and waveforms at the four corners. R19 and R20 record changes made
while those findings were mended and the crossings were run, again with the
simulation that shows each case. R21 to R25 record the changes made while the
rest of the macro was drawn and the model was built, with the run or test that
shows each case. They were not given to independent reviewers either. R26 to
R29 come from a review of the drawn macro, and R30 to R35 from a review of the
regulator's plan by a reviewer who had only the specification and the plan.
R46 and R47 record changes made after the crossing and half-step runs, with
the run that shows each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - 20 mV of 10 MHz supply ripple reaches the drains as common mode. A single
       common-source buffer on one drain would mix it into -30 to -42 dBc
       sidebands.
     - blocks the supply spur row
     - The buffer is a source-coupled pair with its own tail and cascodes.
     - ripple bench (``supply_spur``), which also prints ``cm_ripple_mv``
   * - R2
     - The common-mode loop ignored the pole of the drains' common-mode node,
       so a practical capacitor left 11 to 33 degrees of phase margin or a
       compensation too slow for start-up.
     - blocks CMFB stability or start-up
     - The loop gain is lowered by driving only a quarter of each load from the
       OTA (R11), and the OTA is Miller-compensated onto the drains' common
       mode, which puts unity gain far above the slewing problem.
     - cmfb bench (``cmfb_stability``), ramp bench (``startup``)
   * - R3
     - The trapezoidal rule lowers the resonance by (w h)^2/12, 0.15 of the band
       at a 50 ps step. Gear damps the resonator more than the loop grows it.
     - false verdicts on function and start-up
     - Trapezoidal integration only. The steady bench steps at 10 ps, and each
       transient bench has a recorded run at half its step.
     - half-step runs in the design notes, and ``steady.band`` against
       ``loop.zp_band`` at tt
   * - R4
     - Without an ``rfout`` port on ``flosonic_open`` the buffer is unbiased in
       the loop benches and LVS cannot match.
     - blocks output power and supply spur
     - ``rfout`` is a port of ``flosonic_open``, and every bench loads it with
       the L-match and the antenna.
     - every bench, and ``loop.idd_ma``
   * - R5
     - Rounded resonator values, ngspice's 27 C default reference and a missing
       tc2 each move the frequency by 35 to 150 ppm.
     - blocks model agreement
     - One resonator definition in ``flosonic.resonator`` generates the bench
       part at full precision, with tc1 and tc2 referred to 25 C.
     - ``tests/test_resonator.py``
   * - R6
     - Chp's reactance was left out of the zero-phase gain budget, and its
       phase lead raises the zero-phase frequency toward the top of the band.
     - costs 0.5 to 1.3 dB, can push the zero phase out of the band
     - The pair runs at 300 uA with gm near 5 mS, and a MIM capacitor across
       the drains keeps CL near 0.3 pF.
     - loop bench (``zero_phase_gain``, ``zero_phase_in_band``) at every corner
   * - R7
     - A ramp seeded from noise carries more low-frequency noise than carrier,
       so a raw envelope misreads growth.
     - false verdicts on start-up
     - The growth is measured on the differential voltage band-passed to 10 MHz
       either side of the band, from 0.5 us after the ramp.
     - ``tests/test_waveform.py`` (growing carrier under noise, drift alone, a
       20 MHz oscillation alone)
   * - R8
     - rhigh sense resistors at ss_cold turn a three-sigma source-to-load
       mismatch into 130 to 195 mV of drain offset.
     - costs the headroom margin
     - rppd sense resistors of 2.5 kohm, and the mismatch rows are judged at
       three sigma about the mean.
     - mismatch rows at tt and ss_cold, ``loop.drain_offset_mv``
   * - R9
     - At turn-on the sources sit in triode and the pair regenerates into a
       second dc state (one side off), which the common-mode loop accepts
       because the common mode is still right. The macro then never oscillates.
     - blocks every function row
     - 75% of each load is fixed from a replica of the split source, so the
       loads can never fall to the half current that the latched state needs,
       and the sense resistors are 2.5 kohm. The latch bench finds no second
       state at the four corners.
     - latch bench (``latch_free``): a ramp with a 60 mV gate offset of either
       sign, and a released 0.5 V kick of either sign
   * - R10
     - The reference's 1 Mohm and 1 pF return to the rippled supply. Through
       1 pF the ripple modulates the reference by 6%, and the mirror passes it
       to the buffer tail, giving sidebands near -31 dBc.
     - blocks the supply spur row
     - Every bench returns the reference to the macro's own supply. The mirror
       diode reaches nbias through an 80 kohm rhigh resistor and a 6 pF MIM
       capacitor, a 114 kHz corner with -36 dB at 10 MHz, and the buffer tail
       has a second filter of its own. The 1.4 us time constant lies inside
       the ramp bench, which measures growth from 1.5 us.
     - ripple bench (``supply_spur``)
   * - R11
     - A five-transistor OTA driving a diode-loaded pgate, as first built, gave
       a common-mode loop gain of 2.8 dB. The drains then sat 88 mV above the
       reference and moved 95 mV across the supply range.
     - costs headroom and the dc loop gain margin
     - Six of the nine fingers of each load are biased from a fixed replica
       (75% of the source current), and the OTA drives the other three over
       its full range.
     - cmfb bench (``dc_gain_db``), ``loop.vcm_v``
   * - R12
     - The split sources at l = 1 um have only 10 kohm of output resistance at
       their 0.25 V drain voltage, and the low-frequency loop gain reached
       -7.6 dB at ss_hot.
     - blocks the low-frequency loop gain row
     - The split sources are 144 um wide at l = 2 um, and the sense resistors
       are 2.5 kohm.
     - loop bench (``lf_loop_gain``) at every corner
   * - R13
     - The compensation capacitor of the plan returns to vdd at pgate. With the
       OTA's full range on only a quarter of the loads, a capacitor there sets
       no useful dominant pole.
     - blocks CMFB stability
     - The compensation capacitor runs from pgate to vcm, and the sense
       resistors act as its nulling resistor.
     - cmfb bench (``cmfb_stability``)
   * - R14
     - The loads' output resistance and the fixed loads' gate pass supply
       ripple into the drains' common mode (13 to 15 mV for 20 mV at the slow
       corners), and the buffer tail turns it into amplitude modulation.
     - blocks the supply spur row at ss_hot
     - Loads at l = 0.5 um, the OTA at 30 uA with a 0.5 pF Miller capacitor,
       filter capacitors on every bias node, and a buffer tail at l = 2 um
       with its own gate filter.
     - ripple bench (``supply_spur``, ``cm_ripple_mv``)
   * - R15
     - With the 20 uA reference removed, the steady bench at tt read band 0.954
       with 0.14 V of swing, so the function rows were met by a circuit that
       sustained nothing. The preset resonator rings at its own frequency for
       microseconds.
     - false verdict on the function rows
     - The steady and ripple measurements fail when the carrier's envelope
       decays or grows faster than a tenth of Rm/(2 Lm), 0.043 per us, the
       rate at which the unloaded resonator rings down.
     - ``tests/test_waveform.py`` (a ring-down at 2.33 us, rates either side of
       the limit, a growing carrier, a settled one), and the planted fault
       ``tests/faults/gate_straps_swapped.patch``, caught by ``function``
   * - R16
     - The steady window opened while the envelope still grew from a preset of
       13 V, about 40% of the settled motional amplitude, and the frequency
       read 20 to 30 ppm away from its settled value.
     - band, output power and supply current read off the operating point
     - The steady and ripple benches first settle at 40 ps, measure the
       motional amplitude and start the measuring run from it.
     - R15's check at every corner (``envelope_rate_per_us``)
   * - R17
     - The supply spur at ss_hot was met by 0.14 dB, and a half-step run moved
       it by 0.12 dB. The drains carried 14 mV of common-mode ripple, because
       the OTA input on its mirror side ran in triode at ss_hot and the
       common-mode loop had little gain at 10 MHz.
     - blocks the supply spur row on the extraction
     - A 24 um OTA mirror, a 60 uA OTA tail, a second filter on vcas, and a
       cascoded fixed-load sink with 2 pF on pfix, which keeps the phase
       margin (R19).
     - ripple bench (``supply_spur``, ``cm_ripple_mv``) at every corner, the
       half-step run at ss_hot and the 3 and 30 MHz records in the design
       notes
   * - R18
     - No fault found. The oscillation that a reader sees could push more than
       the small-signal loop, through amplitude-dependent capacitance, and a
       40 ps transient cannot measure it.
     - none for the rows, a figure the datasheet needs
     - Large-signal pushing is recorded from settled steady runs at 1.08 and
       1.32 V at each corner, at the steady bench's 7 ps step and at half of
       it. No frequency difference is taken from a 40 ps run.
     - ``make pushing``, recorded in the design notes
   * - R19
     - Doubling the OTA tail for R17 cut the common-mode phase margin at
       ff_cold from 70 to 53 deg, because the fixed loads' gate pfix, held only
       by its diode, forms a pole inside the common-mode loop.
     - costs the CMFB stability margin
     - A cascode on the sink under the fixed-load diode, gated from vcm, and
       2 pF from pfix to vdd.
     - cmfb bench (``cmfb_stability``) at every corner
   * - R20
     - At ss with bcs passives and 120 C, the 22 kohm rppd that sets vcmref
       above the pair replica falls, the split sources keep 1 mV above their
       saturation voltage, and the latch bench read 82 mV with the low-frequency
       loop gain at -9.1 dB.
     - misses ``latch_free`` and ``lf_loop_gain`` at a crossing
     - The replica's resistor is raised to about 26 kohm, which lifts the drains
       by about 45 mV at every corner.
     - ``make crossings`` (loop and latch at ss_bcs_hot and ff_hot_low_supply)
   * - R21
     - The buffer sits above the core and takes its supply, nbias and vcas from
       below, so every line that feeds it separates one side of the gap under
       it from the macro's edge. xp and xn cannot leave that gap on both sides
       without crossing them.
     - couples bias and supply lines into the resonator terminals
     - xp and xn leave to the two side edges on Metal4, as mirror images of
       equal length, each over a 2 um vss shield of Metal3. Every line that
       crosses them runs on Metal2 under the shield.
     - DRC and LVS of flosonic_open and flosonic, and every row of the macro
       on the extraction of flosonic_open
   * - R22
     - Magic writes one instance per finger. The steady bench at tt on the
       extracted core took 7 min 39 s this way and 1 min 57 s with the fingers
       of each device as one instance, with the same figures, and the whole
       macro has 200 fingers.
     - the 30 minutes of CI
     - ``flosonic.fingers`` merges the fingers that share model, terminals,
       width and length into one instance with m, and signoff matches the
       merged netlist against the schematic. A merged device draws one
       mismatch sample for all its fingers, which overstates the mismatch of
       wide devices.
     - ``tests/test_fingers.py``, and the extracted key of every cell in
       signoff/flosonic.toml
   * - R23
     - The preset released as a voltage on Cm, along a half cosine, stalled the
       solver at ss_hot on the merged netlist for presets of 32 and 35.5 V.
     - the steady and ripple benches void at a corner
     - The operating point circulates the preset's current round Lm, with the
       energy of Cm charged to the preset, and a current source hands it to
       the branch over 100 ps. The circuit sees no step of voltage.
     - ``tests/test_resonator.py`` (ring-down from the preset current), the
       steady and ripple benches at every corner
   * - R24
     - Chp's phase lead (27 to 35 degrees, model fit) makes the loop's zero
       phase differ from the frequency where the admittance across the
       resonator is real. A model of that frequency would compare with a
       figure that no row uses. This case was reasoned, not simulated.
     - the model agreement row
     - The model solves the loop's own phase condition with the resonator
       loaded by the passive admittance and the pair's complex transconductance,
       both taken from block simulations without the resonator.
     - model bench (``model_agreement``), ``tests/test_model.py`` (the solver
       against a direct search of the loop's zero phase)
   * - R25
     - A trim capacitor of twice its size still matches its schematic, pulls
       the frequency about 200 ppm down and leaves it inside the band, so no
       locked row sees it.
     - unchecked frequency offset of the delivered macro
     - The load capacitance from the model's fit is held between the 0.25 and
       0.5 pF of the architecture's budget.
     - ``load_capacitance``, and the planted fault
       ``tests/faults/trim_capacitor_doubled.patch``
   * - R26
     - The oscillation that a reader of the temperature sees moved by -7.9 ppm
       at tt and -10 ppm at ss_cold from 1.08 to 1.32 V, because the core's
       swing was limited by the supply, and about 2.5 ppm of it followed iref's
       1.2% through the reference's 1 Mohm.
     - none for the rows; the main figure of a sensor
     - The regulator holds the rail of the bias, the core and the OTA, so the
       swing no longer follows vdd, and its reference input holds iref's pin a
       fixed drop below vdd, so the 1 Mohm's share falls to 0.02 to 0.11 ppm.
     - ``make pushing``, with a run without the 1 Mohm (design notes)
   * - R27
     - The model gives the zero-phase frequency, and the oscillation sits about
       100 ppm below it, with an offset that moves by several ppm across
       temperature.
     - the datasheet understated the macro's temperature error
     - The datasheet gives the oscillation frequency at -40, 25 and 120 C at tt
       from settled steady runs beside the model, with the model's offset.
     - ``make temperature-record``
   * - R28
     - 20 mV of 30 MHz ripple at ss_hot gave -51.3 dBc, 1.3 dB inside the limit
       that holds at 10 MHz.
     - no row; margin a user expects
     - The regulator's rejection at 3, 10 and 30 MHz, held by its own rows on
       the rail, and the spur recorded at 3 and 30 MHz at ss_hot.
     - ``rail_ripple_3mhz``, ``rail_ripple_10mhz``, ``rail_ripple_30mhz``,
       ``make ripple-frequencies``
   * - R29
     - The supply current peaked at 1.5 to 1.77 mA after the ramp, and no run
       said which branch drew it.
     - no row; the supply must deliver it
     - The start-up record gives each branch's current and its peak, the
       regulator's pass and its own current among them.
     - ``make startup`` (branches on the schematic)
   * - R30
     - Miller compensation from the rail to the pass gate ties the gate to the
       rail, so about three quarters of the supply ripple appears across the
       pass's gate and source, and the rail carries 0.70 of the ripple at
       10 MHz.
     - blocks the ripple budget
     - The pass is a 1:108 mirror of a PMOS diode on vdd that the error
       amplifier's input pair pulls, so the gate follows vdd up to the gate's
       pole. The loop is compensated by the 34 pF on the rail with a series
       resistor, not by a capacitor on the gate. The gate-source ripple is 1 to
       14% of the supply's from 3 to 30 MHz.
     - regulator bench (``regulator.gate_ripple_*``, the three rail ripple
       rows) at every corner, and the ripple bench
   * - R31
     - At the 1.06 V trough at 120 C a pass with too little drain voltage loses
       its output resistance, and the rejection at 10 MHz is gone.
     - blocks the ripple budget at ss_hot
     - The rail tracks a replica of the pair, which falls with temperature,
       and the pass is wide (936 um). The rail is 0.90 V at ss_hot and 0.93 V
       at ss_cold. At ss_hot and 1.06 V the pass is 2 mV under its saturation
       voltage with 0.68 mS of output conductance, and the loop, whose
       crossover is 16 to 29 MHz, carries the rejection at 10 MHz.
     - ``make saturation`` (the pass's conductance at 1.06 and 1.08 V), the
       regulator bench's ``line_slope`` from 1.04 to 1.12 V
   * - R32
     - At ss_cold the core needed about 1.01 V while the pass allows about
       0.975 V, and the OTA's output-side input leaves saturation with pgate
       near 0.30 V.
     - costs saturation margin behind the loop and common-mode rows
     - The pair is twice as wide, the loads wider, the bias block's copies
       shorter, and vcmref is a replica at the pair's new density over 24 kohm,
       so vcmref is 0.78 V at ss_cold and 0.70 V at ss_hot. The OTA, the
       loads, the sink cascode and the buffer still sit under their saturation
       voltages at some corners (design notes), and the rows they serve are
       met.
     - ``make saturation`` at ss_cold and ss_hot at 1.06 and 1.08 V, the
       ss_cold mismatch rows
   * - R33
     - A reference behind the 114 kHz nbias filter settles 4 to 8 us after the
       ramp, and the ramp bench hid the filter with a dc reference.
     - can block startup
     - Every bench that ramps the supply raises iref on the same edge. The
       regulator takes its reference from the unfiltered diode through its own
       0.6 MHz filter, and the rail is within 5% by 1.5 to 2.3 us. The
       reference input holds the pin 0.14 to 0.41 V below vdd, so the 1 Mohm
       beside the source carries a nearly constant current and iref moves by
       0.13 to 0.26% across the supply range in place of 1.2%.
     - ``rail_startup`` (ramp bench, ``vreg_settle_us``) and
       ``line_regulation`` and ``iref_change_pct`` (regulator bench) at every
       corner, ``startup``
   * - R34
     - A tenth of the load cannot be made by lowering iref when the reference
       follows it.
     - the light-load case cannot be computed
     - The regulator's own configuration loads it with a current sink at a
       tenth and at all of the load, with 4 pF standing for the core's
       capacitance on the rail, and holds the margin at a tenth.
     - signoff/flosonic_regulator.toml (``light_phase_margin``,
       ``quiescent_current``), regulator extracted
   * - R35
     - Regulating the core and the OTA alone made the pushing worse, because
       vcmref still followed vdd.
     - blocks the purpose of the regulator
     - The bias block is on the rail with the core and the OTA, and only the
       buffer stays on vdd.
     - loop bench at the four corners (``pushing``, ``pushing_mismatch``)
   * - R46
     - At ff, 120 C and bcs passives the zero-phase gain read 5.88 to 5.95 dB
       across the supply range, with Chp at 1.8 pF.
     - misses ``zero_phase_gain`` at a crossing
     - Chp is 2.15 pF.
     - ``make crossings`` (ff_hot at three supplies)
   * - R47
     - The datasheet gave the iref drop from the corners alone (0.23 to
       0.32 V) and steady frequencies without the 7 ps step's 27 ppm.
     - misleads a user
     - Drop over the crossings (0.14 to 0.41 V), step error stated.
     - ``make crossings``, ``make halfstep``
