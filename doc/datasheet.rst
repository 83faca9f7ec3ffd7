Flosonic 407 MHz SAW oscillator macro
=====================================

Flosonic sustains an off-chip SAW resonator near its parallel resonance at
407.6 MHz and drives a 50 ohm antenna through an off-chip L-match. It is built
for a wireless temperature-sensor chip on IHP SG13G2, in which the resonator is
both the frequency reference and the sensor (-74 ppm/C), so the macro is
designed to add as little frequency error of its own as possible. It runs from
1.08 to 1.32 V and from -40 to 120 C, shares its rail with switching logic,
needs no trim and no enable, and starts from every supply ramp.

The sustaining circuit is an NMOS cross-coupled pair whose two branches have
their own current sources, joined by a MIM capacitor Chp. The pair therefore
shows a negative conductance only well above dc, so the resonator's 8 pF of
static capacitance cannot latch it or pull it into a low-frequency mode. The
technique follows Y. Zhu et al., "An Energy Autonomous 400 MHz Active Wireless
SAW Temperature Sensor Powered by Vibration Energy Harvesting", Section IV.A.

Block diagram
-------------

::

  vdd, iref 20 uA ---> regulator -- vreg --> bias, core and cmfb
                          | refdiode            ^ vsense, strapped to vreg at the core's loads
                          v
                        bias -- nbias -----------------------> core <---- pgate ---- cmfb
                          | \--- vcmref -----------------------------------------------> ^
                          |                            xp      xn ---- vcm --------------/
                          |                             |  SAW  |   resonator, off chip
                          \--- nbias, vcas ------> buffer <-----/   (buffer on vdd)
                                                    | rfout
                                            L-match, off chip --> 50 ohm antenna

A capless regulator holds the rail vreg of the bias block, the core and the
OTA between 0.79 and 0.93 V, about 0.18 V above vcmref at every corner, and
only the buffer runs from vdd. The reference enters through the regulator's
input, which holds the iref pin a fixed drop below vdd, and reaches the bias
block's diode at refdiode. The bias block mirrors the 20 uA reference into the
core's split sources, the OTA's tail and the buffer's tail, through an RC
filter of 114 kHz because the reference returns to the rippled supply. It also
gives the common-mode reference vcmref, a replica of the pair over its source,
and the buffer's cascode bias vcas. Three quarters of each PMOS load in the
core are biased from a fixed replica, and a five-transistor OTA drives the
other quarter to hold the drains' common mode at vcmref. The buffer is a
source-coupled NMOS pair with its own tail and cascodes, so the drains'
common-mode ripple does not reach the antenna.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 12 48 30

   * - Pin
     - Type
     - Function
     - Layout
   * - vdd
     - supply
     - 1.08 to 1.32 V
     - Metal2 strap along the right edge, x 68.5 to 71.5 um
   * - vss
     - ground
     - Ground and substrate
     - Metal2 strap along the left edge, x -71.5 to -68.5 um
   * - iref
     - input
     - 20 uA reference current, sunk by the macro from a source on vdd, at
       0.14 to 0.41 V below vdd
     - Metal3, bottom edge at x = -47 um
   * - xp, xn
     - analog
     - Resonator terminals, drains of the cross-coupled pair
     - Metal4, left and right edges at y = 94.5 um, mirror images
   * - rfout
     - output
     - Buffer output, to the L-match whose shunt inductor returns to vdd
     - Metal3, top edge at x = -8 um

Coordinates are from the macro's origin on the core's axis, with the macro
from x = -74.6 to 74.6 um and y = -338.9 to 136.6 um.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Junction temperature
     - -40
     - 25
     - 120
     - C
   * - Reference current into iref
     -
     - 20
     -
     - uA
   * - Voltage across the reference source, vdd - v(iref)
     - 0.14
     -
     - 0.41
     - V
   * - Supply ripple at 10 MHz, for the spur below
     -
     -
     - 20
     - mV peak

The drop across the reference source comes from the regulator bench
(``iref_drop_low_v`` at 1.08 V, ``iref_drop_high_v`` at 1.32 V) on the
extracted macro at the four corners and at the eight crossings of
``make crossings``. It is least, 0.14 V, at ss, 1.08 V, 120 C with bcs
passives, and greatest, 0.41 V, at ff, 1.32 V, -40 C with wcs passives,
because the drop is set partly by 2 uA in an rhigh resistor. The four corners
alone span 0.23 to 0.32 V.

The characteristics below assume the resonator and the L-match of the
application notes, a supply with 0.5 ohm of series resistance, and a reference
of 20 uA with 1 Mohm and 1 pF beside it to vdd.

Electrical characteristics
--------------------------

Minimum, typical and maximum are over the four corners of process, supply,
temperature and passives (tt at 1.2 V and 25 C, ss at 1.08 V and 120 C, ss at
1.08 V and -40 C, ff at 1.32 V and -40 C). The mismatch rows give the worst of
20 fixed-seed samples at tt and at ss_cold, judged at three sigma about the
mean. Every figure comes from the extracted layout of the whole macro (Magic,
capacitance only) in ngspice, unless the source column says otherwise.

Each figure names the bench of signoff/flosonic.toml that made it. The
figures are those of ``.ci/run`` on a clean clone of the released commit (it
runs ``signoff run`` on every configuration), and the worst case names its
corner.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 8 14 17

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Bench, figure
   * - Oscillation frequency, steady state
     - 404.579
     - 407.451
     - 409.419
     - MHz
     -
     - ``steady.f_hz``
   * - Position in the resonator band, 0 at fs(T), 1 at fp(T)
     - 0.958
     - 0.961
     - 0.963 (ff_cold)
     -
     - 0 to 1
     - ``steady.band``
   * - Zero-phase frequency of the loop, position in the band
     - 0.966
     - 0.970
     - 0.974 (ff_cold)
     -
     - 0 to 1
     - ``loop.zp_band``
   * - Loop gain from dc to 40 MHz
     - -14.05
     - -13.30
     - -12.27 (ss_cold)
     - dB
     - at most -10
     - ``loop.lf_gain_db``
   * - Loop gain at the zero-phase frequency
     - 8.07 (ff_cold)
     - 8.32
     - 9.88
     - dB
     - at least 6
     - ``loop.zp_gain_db``
   * - Pushing of the zero-phase frequency, 1.08 to 1.32 V
     - 0.16
     - 0.35
     - 0.67 (ff_cold)
     - ppm
     - at most 40 (15 stretch)
     - ``loop.pushing_ppm``
   * - Envelope growth within 10 us of a 1 us supply ramp
     - 12220 (tt)
     - 12220
     - 20835
     -
     - at least 10
     - ``ramp.growth``
   * - Spur at carrier +-10 MHz, 20 mV peak of 10 MHz on the supply
     - -63.0
     - -58.9
     - -56.3 (ss_hot)
     - dBc
     - at most -50
     - ``ripple.spur_dbc``
   * - Common-mode ripple on the drains, same condition
     - 2.4
     - 2.7
     - 3.7
     - mV peak
     -
     - ``ripple.cm_ripple_mv``
   * - Output power into 50 ohm through the L-match
     - -18.21 (ss_hot)
     - -17.69
     - -17.28
     - dBm
     - at least -20
     - ``steady.pout_dbm``
   * - Differential swing across xp and xn
     - 0.39
     - 0.42
     - 0.45
     - V peak
     -
     - ``steady.vd_peak_v``
   * - Supply current, oscillating
     - 1.221
     - 1.242
     - 1.258
     - mA
     - at most 1.4 at tt
     - ``steady.idd_ma``
   * - Common-mode loop phase margin
     - 93.8 (ff_cold)
     - 103.0
     - 109.0
     - deg
     - at least 45
     - ``cmfb.phase_margin_deg``
   * - Common-mode loop gain at dc
     - 14.8
     - 15.5
     - 17.2
     - dB
     -
     - ``cmfb.dc_gain_db``
   * - Drain offset after a start with a 60 mV gate offset or a 0.5 V kick
     - 16.4
     - 16.4
     - 18.0 (ss_hot)
     - mV
     - at most 50
     - ``latch.vd_end_mv``
   * - Load capacitance across xp and xn, model fit
     - 440
     - 443
     - 444 (ss_hot)
     - fF
     - 250 to 500
     - ``model.cl_ff``
   * - Regulated rail
     - 0.790
     - 0.846
     - 0.933
     - V
     -
     - ``regulator.vreg_v``
   * - Regulator phase margin, core and common-mode loop as its load
     - 65.9 (ff_cold)
     - 68.5
     - 72.6
     - deg
     - at least 45
     - ``regulator.phase_margin_deg``
   * - Regulator loop crossover
     - 16.1
     - 23.0
     - 28.8
     - MHz
     -
     - ``regulator.unity_hz``
   * - Regulator loop gain at dc
     - 31.1
     - 34.8
     - 35.5
     - dB
     -
     - ``regulator.dc_gain_db``
   * - Rail ripple at 3 MHz, share of the supply's
     - 0.089
     - 0.090
     - 0.108 (ss_hot)
     -
     - at most 0.5
     - ``regulator.ripple_3mhz``
   * - Rail ripple at 10 MHz
     - 0.166
     - 0.186
     - 0.258 (ss_hot)
     -
     - at most 0.5
     - ``regulator.ripple_10mhz``
   * - Rail ripple at 30 MHz
     - 0.402
     - 0.430
     - 0.478 (ss_hot)
     -
     - at most 0.5
     - ``regulator.ripple_30mhz``
   * - Pass gate-source ripple at 10 MHz, share of the supply's
     - 0.027
     - 0.037
     - 0.077
     -
     -
     - ``regulator.gate_ripple_10mhz``
   * - Rail change, 1.08 to 1.32 V
     - 5.9
     - 6.2
     - 7.2 (ss_hot)
     - mV
     - at most 10
     - ``regulator.line_mv``
   * - Rail slope from 1.04 to 1.12 V
     - 0.023
     - 0.027
     - 0.039
     - V/V
     -
     - ``regulator.line_slope``
   * - Time until the rail stays within 5%, from the start of the ramp
     - 1.48
     - 1.68
     - 2.31 (ss_cold)
     - us
     - at most 3
     - ``ramp.vreg_settle_us``
   * - Loop gain from dc to 40 MHz, mismatch
     - -13.37
     -
     - -12.22 (ss_cold)
     - dB
     - at most -10
     - loop, three sigma
   * - Loop gain at the zero-phase frequency, mismatch
     - 7.83 (tt)
     -
     - 10.23
     - dB
     - at least 6
     - loop, three sigma
   * - Pushing, mismatch
     - -0.07
     -
     - 0.98 (ss_cold)
     - ppm
     - at most 40
     - loop, three sigma

The oscillation frequency and its position in the band come from the steady
bench at its fixed 7 ps step, which puts them about 27 ppm (0.003 of the band)
below the step-converged oscillation (see Frequency against temperature).
The zero-phase rows come from AC solutions and have no such error. The supply
current limit applies at tt only, and the other corners are given
for reference. The rail change of 1.08 to 1.32 V is the project's own row from
the architecture's budget. The mismatch rows give the lowest and highest of
the mean minus and plus three sigma at tt and ss_cold. A merged transistor in
the extracted netlist draws one mismatch sample for all of its fingers, which
overstates the mismatch of wide devices.

Each drawn block is also held to rows of its own, simulated with that block
extracted and the others as schematics (signoff/flosonic_regulator.toml,
flosonic_bias.toml, flosonic_cmfb.toml, flosonic_buffer.toml,
flosonic_core.toml, and for the top levels flosonic_open.toml and
flosonic_top.toml).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 10 26

   * - Row
     - Worst
     - Unit
     - Limit
     - Configuration, bench
   * - Regulator phase margin at a tenth of the load, 4 pF on the rail
     - 48.6 (ff_cold)
     - deg
     - at least 45
     - flosonic_regulator, regulator_load
   * - Regulator's own supply current at full load
     - 35.3 (tt)
     - uA
     - at most 40
     - flosonic_regulator, regulator_load
   * - Split-source current change from 1.08 to 1.32 V, on a replica
     - 0.24 (ss_cold)
     - %
     - at most 2
     - flosonic_bias, bias
   * - Common-mode loop phase margin, OTA extracted
     - 95.4 (ff_cold)
     - deg
     - at least 45
     - flosonic_cmfb, cmfb
   * - Output power from a 0.5 V peak differential drive
     - -18.34 (ss_hot)
     - dBm
     - at least -20
     - flosonic_buffer, buffer
   * - Core's conductance across xp and xn in the band
     - -1.66 (ff_cold)
     - mS
     - at most -0.8
     - flosonic_core, core
   * - Common-mode loop phase margin, flosonic_open extracted
     - 93.8 (ff_cold)
     - deg
     - at least 45
     - flosonic_open, cmfb
   * - Macro's conductance across xp and xn in the band
     - -1.66 (ff_cold)
     - mS
     - at most -0.8
     - flosonic_top, core

Regulator
---------

The bias block, the core and the OTA run from the regulated rail vreg, and
only the buffer from vdd. The rail sits about 0.18 V above vcmref, a replica
of the pair over its source headroom, so it follows the pair's gate-source
voltage over process and falls with temperature. The rail is internal and
has no pin. The table gives the rail against temperature from the regulator
bench at each process corner's supply (``signoff sim`` with ``--at
temp=-40,25,120``, extracted macro).

.. list-table::
   :header-rows: 1

   * - Process, supply
     - -40 C
     - 25 C
     - 120 C
     - Unit
   * - tt, 1.2 V
     - 0.863
     - 0.846
     - 0.814
     - V
   * - ss, 1.08 V, wcs passives
     - 0.933
     - 0.924
     - 0.898
     - V
   * - ff, 1.32 V, bcs passives
     - 0.790
     - 0.770
     - 0.733
     - V

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Rail change from 1.08 to 1.32 V (line regulation)
     - 5.9
     - 6.2
     - 7.2 (ss_hot)
     - mV
     - regulator bench, ``line_mv``
   * - Rail ripple at 3 MHz, share of the supply's
     - 0.089
     - 0.090
     - 0.108 (ss_hot)
     -
     - regulator bench, ``ripple_3mhz``
   * - Rail ripple at 10 MHz
     - 0.166
     - 0.186
     - 0.258 (ss_hot)
     -
     - regulator bench, ``ripple_10mhz``
   * - Rail ripple at 30 MHz
     - 0.402
     - 0.430
     - 0.478 (ss_hot)
     -
     - regulator bench, ``ripple_30mhz``
   * - Phase margin, core and common-mode loop as the load
     - 65.9 (ff_cold)
     - 68.5
     - 72.6
     - deg
     - regulator bench, ``phase_margin_deg``
   * - Phase margin at a tenth of the load, regulator extracted
     - 48.6 (ff_cold)
     - 51.3
     - 56.2
     - deg
     - flosonic_regulator, ``light_phase_margin_deg``
   * - Quiescent current, full load
     -
     - 35.3
     -
     - uA
     - flosonic_regulator, tt only
   * - Rail within 5% of its final value, from the start of a 1 us ramp
     - 1.48
     - 1.68
     - 2.31 (ss_cold)
     - us
     - ramp bench, ``vreg_settle_us``

The rail moves 5.9 to 7.2 mV across the supply range, inside the 10 mV of the
architecture's budget. Most of it is the replica's own current, and the
reference input keeps iref itself within 0.2%. The dc loop gain is 31 to
36 dB. Above the three budgeted frequencies the rail's share of the ripple
peaks at 0.50 to 0.60 between 50 and 63 MHz, where the loop no longer rejects
and the series resistor of the rail capacitor sets the impedance.

.. image:: plots/rail_ripple.png

Pushing
-------

The specification's pushing is the change of the small-signal loop's
zero-phase frequency from 1.08 to 1.32 V. The oscillation that a reader of
the temperature sees is recorded from settled steady runs at both ends of the
supply (``make pushing``) beside the zero-phase figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - Zero-phase pushing (loop)
     - Large-signal pushing, 7 ps (steady)
     - Large-signal pushing, 3.5 ps (steady)
   * - tt
     - 0.35 ppm
     - +0.28 ppm
     - +0.28 ppm
   * - ss_hot
     - 0.16 ppm
     - +0.17 ppm
     - +0.18 ppm
   * - ss_cold
     - 0.65 ppm
     - +0.32 ppm
     - +0.32 ppm
   * - ff_cold
     - 0.67 ppm
     - +0.10 ppm
     - +0.10 ppm

The zero-phase figures come from the loop bench, the large-signal figures
from ``make pushing`` (steady bench at each end of the supply, extracted
macro). The large-signal figure is signed, from 1.08 to 1.32 V. Both stay
under 1 ppm at every corner, because the regulator holds the core's swing and
references. Of the large-signal figure, 0.02 to 0.11 ppm follows the 1 Mohm
beside the bench's reference source, which moves iref by 0.2% across the
range. The mismatch rows give at most 0.98 ppm of zero-phase pushing at three
sigma.

Start-up
--------

The macro starts from its own noise on every supply ramp, with the reference
current rising on the same 1 us edge. The rail is within 5% of its final value
1.5 to 2.3 us after the ramp starts, and the differential envelope grows at
least 12200 times within 10 us (ramp bench, ``growth``, worst at tt,
against a limit of 10). ``make startup`` runs the same start for 20 us at each
corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Unit
   * - Amplitude at 90% of its final value
     - 11.2
     - 11.6
     - 11.5
     - 11.6
     - us
   * - Frequency within 10 ppm of its final value
     - 11.6
     - 11.8
     - 11.7
     - 12.1
     - us
   * - Start-up supply current, largest 100 ns mean
     - 1.24
     - 1.22
     - 1.25
     - 1.25
     - mA
   * - Supply current after start-up
     - 1.24
     - 1.22
     - 1.25
     - 1.25
     - mA

Times are from the start of the supply ramp. The supply current rises to its
final value without overshoot, since every current source follows nbias
through its filter and the regulator's pass follows the error amplifier's
20 uA tail. The supply must deliver the settled current from about 12 us on.
The plot shows the envelope from the ramp bench at ss_hot.

.. image:: plots/startup.png

Frequency against temperature
-----------------------------

The Verilog-A model (model/flosonic_frequency.va) gives the loop's zero-phase
frequency against temperature and supply. It is the resonator of the
application notes loaded by the sustaining circuit's passive admittance
G + j w C and by the pair's transconductance, whose phase lead phi comes from
Chp. C, G and phi are fitted at each corner from AC simulations of the
extracted macro without the resonator, at seven temperatures from -40 to
120 C and at 1.08, 1.2 and 1.32 V. The model agrees with the extracted loop
within 0.14 ppm at every corner, against a limit of 10 ppm.

.. list-table::
   :header-rows: 1

   * - Corner
     - Error against the loop (ppm)
     - Slope added to -74 ppm/C (ppm/C)
     - C (fF)
     - G (uS)
     - phi (deg)
   * - tt
     - 0.09
     - -0.188
     - 443
     - 446
     - 31.0
   * - ss_hot
     - 0.09
     - -0.178
     - 444
     - 447
     - 26.6
   * - ss_cold
     - 0.08
     - -0.178
     - 440
     - 398
     - 31.3
   * - ff_cold
     - 0.14
     - -0.233
     - 442
     - 447
     - 35.0

The figures come from the model bench (``error_ppm``, ``added_slope_ppm_c``,
``cl_ff``, ``gl_us``, ``phi_deg``). The added slope is the least-squares slope
of the model's frequency relative to the resonator's own from -40 to 120 C
at the corner's supply. ss_hot and ss_cold share one fit, which is why their
slopes agree. The macro thus adds -0.18 to -0.23 ppm/C to the resonator's
-74 ppm/C, 0.3% of the sensor's slope. The plot below comes from
``make model-record``, the model from -40 to 120 C at 1.08, 1.2 and 1.32 V at
each corner, and gives the frequency relative to the resonator's parallel
resonance at the same temperature.

.. image:: plots/frequency_model.png

The model gives the loop's zero-phase frequency, and the oscillation sits
below it. Settled steady runs at tt and 1.2 V (``make temperature-record``,
extracted macro) give the oscillation beside the model:

.. list-table::
   :header-rows: 1

   * - Temperature
     - Oscillation, steady bench at 7 ps
     - Position in the band, 7 ps
     - Model
     - Model's offset from the step-converged oscillation
   * - -40 C
     - 409.41260 MHz
     - 0.9611
     - 409.45050 MHz
     - +65.5 ppm
   * - 25 C
     - 407.45079 MHz
     - 0.9605
     - 407.48647 MHz
     - +60.8 ppm
   * - 120 C
     - 404.58212 MHz
     - 0.9594
     - 404.61390 MHz
     - +52.2 ppm

The steady bench integrates at a fixed 7 ps step, and its trapezoidal rule
lowers the oscillation by (w h)^2/12, 26.4 to 27.0 ppm here, so the
step-converged oscillation lies about 27 ppm above the frequencies in the
table (0.003 of the band). The half-step run in the design notes moved the
frequency at tt by 20 ppm, as the same formula gives between 7 and 3.5 ps.
The offsets are the model's frequency over the 7 ps oscillation less that
error at each temperature. The model's frequency comes from an AC solution
and has no step.

The offset falls by 13.4 ppm from -40 to 120 C, so the oscillation's own
slope is 0.08 ppm/C less negative than the model's -0.19 ppm/C at tt. The
macro adds about -0.10 ppm/C to the resonator's -74 ppm/C, 0.14% of the
sensor's slope, which a reader calibrated at one temperature sees as a gain
error of that size.

Loop gain and supply spur
-------------------------

.. image:: plots/loop_gain.png

The loop gain stays near Chp/(C0 + CL) from dc to 40 MHz, set by capacitor
ratios and not by the transistors. In the band it peaks near the parallel
resonance of the corner's temperature.

.. image:: plots/ripple_spectrum.png

Under 20 mV of 10 MHz supply ripple the sidebands at the carrier plus and
minus 10 MHz come from amplitude modulation, and the spectrum is taken after
5 us from a preset state.

Application notes
-----------------

The resonator of every bench is a Butterworth-Van Dyke model with the values
below, derived at full precision from C0 = 8 pF, a parallel resonance of
407.6 MHz with 2685 ohm there, and Q = 2950. Every frequency scales by
(1 - 74 ppm/C x (T - 25 C)), so Lm carries tc1 = 148 ppm/C and tc2 =
1.6428e-8 referred to 25 C.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
   * - C0
     - 8 pF
   * - Cm
     - 150.530 fF
   * - Lm
     - 1.031916 uH
   * - Rm
     - 0.887541 ohm
   * - Series resonance at 25 C
     - 403.8185 MHz

Each femtofarad across xp and xn pulls the frequency by about 1.07 ppm, so the
resonator's traces should add little and equal capacitance to both pins.

The L-match transforms the 50 ohm antenna to about 600 ohm at rfout. Its
values are fixed at the typical corner.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
   * - Shunt inductor from rfout to vdd
     - 74.7 nH, with 9.565 ohm of series loss for a Q of 20 at 407.6 MHz
   * - Series capacitor from rfout to the antenna
     - 2.15 pF

The reference current must be 20 uA. The split sources, the OTA and the
buffer tail scale with it, and the output power and the loop gain with them.
The macro filters the reference, so a reference that returns to the rippled
supply is allowed. The iref pin is held below vdd by the drop given in the
operating conditions, so the source must deliver its 20 uA with as little as
0.14 V across it, and a source whose output resistance returns to vdd then
delivers the same current at every supply. With the bench's 1 Mohm, iref
moves by 0.13 to 0.26% from 1.08 to 1.32 V over the corners and crossings
(regulator bench, ``iref_change_pct``). An output resistance that returns to
vss is not compensated, and 1 Mohm there would move iref by 1.2% and the rail
by about 6 mV.

Layout
------

The macro is drawn from the kit's PCells, one KLayout script a cell in
layout/, and measures 149.2 um by 475.5 um (70,945 um2). The regulator is at
the bottom, with its 34 pF stacked over its devices, the bias block above it,
then the core with the OTA to its left and the buffer above it.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Matching
   * - flosonic_regulator
     - 149.2 x 201.9
     - Pass and diode as one row of fingers with the diode and its cascode
       at the centre and dummies at the ends, input pair ABBA with dummies,
       replica on its resistor beside its cascoded source, reference sinks in
       one row of one orientation, reference input beside the reference
       filter, all under the rail capacitor
   * - flosonic_core
     - 37.7 x 92.5
     - Pair and split sources interdigitated in common centroid with dummies,
       Chp, Cl and Cpf stacked over them, loads and sense resistors mirrored
   * - flosonic_bias
     - 102 x 131
     - NMOS mirror and its references in one row of one orientation with
       dummies, PMOS mirror in one row, all under the 6 pF filter capacitor
   * - flosonic_cmfb
     - 42.5 x 25
     - Input pair ABBA and PMOS mirror in common centroid, with dummies
   * - flosonic_buffer
     - 48 x 40.1
     - Pair and cascodes as mirror halves about the axis of xp and xn
   * - flosonic_open, flosonic
     - 149.2 x 475.5
     - xp and xn as mirror images to the two side edges, each over a vss
       shield under which the supply and bias lines cross; the rail on
       Metal5 up the right side, clear of xp and xn

Every cell has zero DRC errors in the kit's KLayout deck and matches its
schematic in LVS.

.. image:: plots/layout.png

Open rows
---------

Every row of the specification and every row of the project's own is met on
the extracted macro at the four corners. Two rows are missed at a crossing of
the ranges outside the locked corners (``make crossings``), and stand in
signoff/pending: -9.40 dB of loop gain below 40 MHz and 51.1 mV of latch
offset at ss, 1.08 V, 120 C with bcs passives. The zero-phase gain at ff,
120 C with bcs passives is met at every supply, 6.49 dB at 1.08 V.
