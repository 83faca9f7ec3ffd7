# Flosonic

Flosonic is a 407 MHz oscillator macro for a wireless temperature-sensor chip on
IHP SG13G2. An off-chip SAW resonator is both its tank and the sensor, so the
temperature is read as frequency (-74 ppm/C). The macro sustains the resonator
near its parallel resonance and drives a 50 ohm antenna through an off-chip
L-match. It shares its rail with switching logic, has no trim and no enable, and
starts every time from a supply ramp. A capless regulator holds the rail of the
bias block, the core and the common-mode loop, so that the oscillation no longer
follows the supply.

The core is an NMOS cross-coupled pair whose two branches have their own current
sources, joined by a cap_cmim high-pass capacitor. The pair therefore shows a
negative conductance only well above dc, and the resonator's static capacitance
cannot latch it or pull it into a low-frequency mode. The technique follows
Y. Zhu et al., "An Energy Autonomous 400 MHz Active Wireless SAW Temperature
Sensor Powered by Vibration Energy Harvesting", Section IV.A.

## Block diagram

```
  vdd, iref 20 uA ---> regulator -- vreg, 0.79 to 0.93 V --> bias, core and cmfb
                          | refdiode            ^ vsense, strapped to vreg at the core's loads
                          v
                        bias -- nbias -----------------------> core <---- pgate ---- cmfb
                          | \--- vcmref -----------------------------------------------> ^
                          |                            xp      xn ---- vcm --------------/
                          |                             |  SAW  |   resonator, off chip
                          \--- nbias, vcas ------> buffer <-----/   (buffer on vdd)
                                                    | rfout
                                            L-match, off chip --> 50 ohm antenna
```

| Cell | Contents | Ports |
|---|---|---|
| flosonic_regulator | Reference input holding iref a fixed drop below vdd, PMOS pass mirrored 1:108 from the error amplifier's diode, whose drain a cascode holds at the rail, input pair comparing the rail (level-shifted by 4 uA over 59 kohm) with a replica of the pair over its source headroom, cascoded replica source, 0.6 MHz reference filter, 34 pF of cap_cmim on the rail in series with 260 ohm | vdd vss iref refdiode vsense vreg |
| flosonic_bias | Reference diode on refdiode with an rhigh ripple filter to nbias, PMOS reference, pair replica over 24 kohm for vcmref, cascode bias with a second filter | vdd vss iref nbias vcmref vcas |
| flosonic_core | Cross-coupled pair M1 and M2 at 300 uA each, split sources, Chp of 2.15 pF, loads split into a fixed part and a part on pgate, cascoded fixed-load bias with 2 pF, 2.5 kohm rppd sense resistors, CL trim capacitor | vdd vss xp xn ga gb nbias pgate vcm |
| flosonic_cmfb | Five-transistor OTA at 60 uA comparing vcm with vcmref, Miller-compensated onto vcm | vdd vss vcm vcmref nbias pgate |
| flosonic_buffer | Source-coupled NMOS pair with its own tail and cascodes, one cascode drain on rfout | vdd vss xp xn nbias vcas rfout |
| flosonic_open | The five blocks, the bias, core and OTA on vreg, with the probe points ga, gb, pgate_ota and vsense left open | vdd vss iref xp xn ga gb pgate_ota pgate rfout vsense vreg |
| flosonic | The delivered macro, flosonic_open with ga on xn, gb on xp, pgate_ota on pgate and vsense on vreg | vdd vss iref xp xn rfout |

Every cell is drawn. The datasheet, doc/datasheet.rst, gives the pins, the
operating conditions, the electrical characteristics, the regulator, the
application notes and the layout.

## Results

Every figure below comes from `.ci/run` on a clean clone on 2026-12-23, which
runs `signoff run` on every configuration in signoff/.
Every bench of signoff/flosonic.toml simulates the whole macro as drawn and
extracted by Magic (capacitance only), flosonic_open with the fingers of each
transistor merged by `make extracted`, and flosonic's straps as its schematic
above it. The worst case is over the four corners (tt, ss_hot, ss_cold,
ff_cold) or over 20 fixed-seed mismatch samples at three sigma, and the margin
is the worst case's distance from the limit.

| Row | Limit | tt | Worst | Where | Margin | Status |
|---|---|---|---|---|---|---|
| Steady oscillation inside the band, tt | 0 to 1 | 0.961 | 0.961 | tt | 0.039 | met |
| Steady oscillation inside the band | 0 to 1 | 0.961 | 0.963 | ff_cold | 0.037 | met |
| Loop gain from dc to 40 MHz | at most -10 dB | -13.3 dB | -12.3 dB | ss_cold | 2.3 dB | met |
| Loop gain at the zero-phase frequency | at least 6 dB | 8.32 dB | 8.07 dB | ff_cold | 2.07 dB | met |
| Zero-phase frequency in the band | 0 to 1 | 0.970 | 0.974 | ff_cold | 0.026 | met |
| Pushing, 1.08 to 1.32 V | at most 40 ppm | 0.35 ppm | 0.67 ppm | ff_cold | 39.3 ppm | met, and the 15 ppm stretch row |
| Envelope growth within 10 us of a supply ramp | at least 10x | 12220x | 12220x | tt | a factor of 1222 | met |
| Spur at carrier +-10 MHz, 20 mV ripple at 10 MHz | at most -50 dBc | -58.9 dBc | -56.3 dBc | ss_hot | 6.3 dB | met |
| Output power into 50 ohm | at least -20 dBm | -17.7 dBm | -18.2 dBm | ss_hot | 1.8 dB | met |
| Supply current, tt only | at most 1.4 mA | 1.24 mA | 1.24 mA | tt | 0.16 mA | met |
| CMFB phase margin | at least 45 deg | 103 deg | 94 deg | ff_cold | 49 deg | met |
| Regulator phase margin, core and common-mode loop as its load | at least 45 deg | 68 deg | 66 deg | ff_cold | 21 deg | met |
| Loop gain dc to 40 MHz, mismatch | at most -10 dB | -13.2 dB | -12.2 dB | ss_cold | 2.2 dB | met |
| Zero-phase gain, mismatch | at least 6 dB | 7.83 dB | 7.83 dB | tt | 1.83 dB | met |
| Pushing, mismatch | at most 40 ppm | 0.78 ppm | 0.98 ppm | ss_cold | 39.0 ppm | met |
| Model against the zero-phase frequency | at most 10 ppm | 0.09 ppm | 0.14 ppm | ff_cold | 9.9 ppm | met |
| Drain offset after a latch attempt (own row) | at most 50 mV | 16.4 mV | 18.0 mV | ss_hot | 32.0 mV | met |
| Load capacitance across xp and xn, model fit (own row) | 250 to 500 fF | 443 fF | 444 fF | ss_hot | 56 fF | met |
| Rail ripple at 3 MHz, share of the supply's (own row) | at most 0.5 | 0.09 | 0.11 | ss_hot | 0.39 | met |
| Rail ripple at 10 MHz (own row) | at most 0.5 | 0.19 | 0.26 | ss_hot | 0.24 | met |
| Rail ripple at 30 MHz (own row) | at most 0.5 | 0.43 | 0.48 | ss_hot | 0.02 | met |
| Rail within 5% after the start of the ramp (own row) | at most 3 us | 1.68 us | 2.31 us | ss_cold | 0.69 us | met |
| Rail change, 1.08 to 1.32 V (own row) | at most 10 mV | 6.2 mV | 7.2 mV | ss_hot | 2.8 mV | met |

A user of the macro reads, from the steady bench at each corner: the settled
oscillation at 407.451 MHz at tt, 404.579 MHz at ss_hot (120 C), 409.408 MHz
at ss_cold and 409.419 MHz at ff_cold (-40 C), with 0.42, 0.45, 0.42 and
0.39 V peak of differential swing and 1.24, 1.22, 1.26 and 1.25 mA from the
supply. The rail sits at 0.846, 0.898, 0.933 and 0.790 V (regulator bench).
The steady bench integrates at a fixed 7 ps step, whose trapezoidal rule
lowers the frequency by (w h)^2/12, so the step-converged oscillation lies
about 27 ppm above these frequencies.

The rows marked own are the project's. The latch bench ramps the supply and
the reference with a 60 mV gate offset of either sign, which offsets the
drains by more than three sigma of the loop bench's mismatch samples, and
releases a 0.5 V kick of either sign, and reads the drains at 10 us. The load
capacitance is the C of the model's fit at the corner, inside the 0.25 to
0.5 pF of the architecture's budget. The rail rows hold the regulator to the
architecture's budget: at most half of the supply's ripple on the rail at 3, 10
and 30 MHz, the rail within 5% by 3 us, and 10 mV across the supply range. The
line regulation was missed by four designs (12.8 to 18.3 mV at best), and the
attempts are recorded in the design notes. It is met since the reference
input holds iref below vdd and the diode's drain is held at the rail, at a
cost of 1.8 dB of spur at ss_hot.

Each drawn cell also has a configuration of its own (kind analog), which holds
it to zero DRC errors, an LVS match and its own rows, simulated with that cell
extracted and the rest as schematics. Every one ends with SIGNOFF PASS.

| Configuration | Row | Limit | Worst | Where |
|---|---|---|---|---|
| flosonic_regulator | Phase margin at a tenth of the load, current-sink load and 4 pF on the rail | at least 45 deg | 48.6 deg | ff_cold |
| flosonic_regulator | Regulator's own supply current at full load, tt | at most 40 uA | 35.3 uA | tt |
| flosonic_bias | Split-source current change from 1.08 to 1.32 V, on a replica | at most 2% | 0.24% | ss_cold |
| flosonic_cmfb | CMFB phase margin with the OTA extracted | at least 45 deg | 95.4 deg | ff_cold |
| flosonic_buffer | Output power from a 0.5 V peak differential drive | at least -20 dBm | -18.3 dBm | ss_hot |
| flosonic_core | Core's conductance across xp and xn in the band | at most -0.8 mS | -1.66 mS | ff_cold |
| flosonic_open | CMFB phase margin, broken at pgate_ota and pgate | at least 45 deg | 93.8 deg | ff_cold |
| flosonic_top | Macro's conductance across xp and xn in the band (cell flosonic) | at most -0.8 mS | -1.66 mS | ff_cold |

At least 0.8 mS is twice the conductance of the resonator's 2.5 kohm at the
top of the band, the 6 dB of the zero-phase gain row. The macro measures
149.2 um by 475.5 um (70,945 um2), of which the regulator takes 149.2 um by
201.9 um, most of it the 34 pF on the rail stacked over its devices.

Four planted faults show that the configurations catch a designer's slip.
tests/faults/rail_capacitor_to_vdd.patch returns the rail capacitor's series
resistor to vdd in place of vss, in the schematic and the layout, so LVS still
matches, the operating point and the regulator loop are unchanged, and the
34 pF couples the supply ripple onto the rail. The 30 MHz rail ripple row
catches it on the regulator bench. tests/faults/gate_straps_swapped.patch
swaps the two gate straps of flosonic, so that each pair device is a diode on
its own drain and nothing sustains the resonator. The steady measurement then
finds no settled carrier and the function row gets no value. A whole run
counts a missing value as an error rather than a missed row, so the fault runs
the steady bench at tt through `signoff sim` and reads the function row's
verdict. tests/faults/trim_capacitor_doubled.patch draws and netlists the trim
capacitor Cl twice as long, so the layout still matches its schematic and the
frequency moves about 60 ppm while staying in the band. The load capacitance
row catches it at ss_hot and one other corner (up to 504 fF), a thin catch now
that Cl is 55 fF. tests/faults/core_layout_drain_typo.patch is a typo in the
core's layout script that puts two fingers of M2 on xp, and LVS catches it.

The last `.ci/run` on a clean clone (of the commit before this README's run
times, with an empty HOME) exited 0 in 21.7 minutes on eight cores with
nothing else running, and every configuration ends with SIGNOFF PASS. Of the
run, the macro's rows took 9.5 minutes and its three planted circuit faults
10.2, and the rest (set-up, 271 unit tests with 3 known misses, layouts and
the seven configurations of the drawn cells) about two minutes. Clean-clone
runs of the design before the larger Chp took 17.1 to 21.1 minutes. A
steady run of the whole macro takes 2 to 3 minutes on one core and a ramp run
about 4.

Every locked row is met at the four corners and three sigma, and so is every
row of the project's own. `signoff/pending` holds two rows missed at a
crossing of the ranges that no locked corner reaches (`make crossings`):
-9.40 dB of loop gain below 40 MHz and 51.1 mV of latch offset at ss, 1.08 V,
120 C with bcs passives. At ff, 120 C with bcs passives the zero-phase gain
reads 6.49, 6.53 and 6.57 dB at 1.08, 1.2 and 1.32 V (`make crossings`,
extracted). Three tests of the
resonator part are kept as known misses (`xfail`). They compare the resonator's zero-phase crossings with the
lossless resonances tabled in the Resonator section of the Flosonic
architecture, from which the crossings sit 3.05 ppm inside, and a second test
that allows for that shift passes.

The records too long for CI ran once on the final design, on the whole macro
extracted, and are in the design notes with the runs before the regulator.
The oscillation that a reader of the temperature sees moves by +0.10 to
+0.32 ppm from 1.08 to 1.32 V (`make pushing`), against -6.5 to -10 ppm
before, of which 0.02 to 0.11 ppm follows the reference's 1 Mohm. The spur at
ss_hot reads -57.5, -56.3 and -57.4 dBc for 3, 10 and 30 MHz of ripple
(`make ripple-frequencies` and `signoff run`), against -67.1, -57.2 and
-51.3 dBc before. The amplitude reaches 90% 11.2 to 11.6 us after the start of
the ramp and the frequency settles within 10 ppm by 11.6 to 12.1 us
(`make startup`), with the supply current rising to its final 1.22 to
1.25 mA without overshoot, against a peak of 1.77 mA before. The oscillation
at tt, step-converged, sits 52 to 66 ppm below the model's zero-phase
frequency from 120 to -40 C (`make temperature-record`, less the 7 ps step's
27 ppm).

Against the targets set for the regulator: the large-signal pushing of 3 ppm
or less at every corner is met (0.32 ppm at most), pushing_mismatch of 3 ppm
or less is met (0.98 ppm), a zero-phase gain of 7 dB or more is met
(8.07 dB at ff_cold), and the supply current stays under 1.4 mA at tt
(1.24 mA). A spur of -60 dBc or less is missed at tt (-58.9 dBc) and at
ss_hot at 3, 10 and 30 MHz (-57.5, -56.3 and -57.4 dBc). The reference input
and the diode's cascode that met the line regulation cost 1.8 dB of it at
ss_hot, and the attempts are in the design notes.

## Getting started

Two commands set up a fresh machine and use it. They need ngspice, KLayout's
Python module (`$PYTHON_EXE`, else `python3`), Magic, Netgen, the IHP SG13G2 PDK
under `$PDK_ROOT` and `signoff` on the path. `make setup`, which both run
first, installs the Python packages, and the KLayout module where it is
missing.

```
make demo     # the macro at tt from a supply ramp: prints f_hz, pout_dbm and idd_ma
make check    # unit tests, every layout, then signoff run on every configuration
```

`make demo` takes about five minutes on one core. It starts the resonator
near its settled amplitude, ramps the supply over 1 us and measures from 3.5 to
4 us, while the bias is still settling (see the design notes on the supply
current after a ramp). `.ci/run` installs the system packages that are
missing and then runs `make check`. `make layout` writes every cell's GDS to
build/gds from its script in layout/, and `make extracted` writes the
extraction of flosonic_open that the benches simulate, with the fingers of
each transistor merged.

While designing, `make corners BENCH=loop` runs one bench at the four corners.
These records are too long for CI and are kept in the design notes and the
datasheet:

| Target | Runs |
|---|---|
| `make halfstep` | steady, ramp and ripple at tt with half their time step |
| `make pushing` | settled steady runs at 1.08 and 1.32 V at the four corners, at the steady step, at half of it and without the reference's 1 Mohm, with their pushing in build/pushing/table.txt |
| `make temperature-record` | the model record, and settled steady runs at -40, 25 and 120 C at tt beside the model's frequency at 1.2 V, in build/temperature_record/table.md |
| `make startup` | the ramp bench stretched to 20 us at the four corners: the supply current on the extracted macro, and each branch's current on the schematic |
| `make crossings` | loop, cmfb, latch, regulator and steady at eight crossings of process, supply, temperature and passives |
| `make saturation` | every transistor's margin above its saturation voltage and the pass's output conductance, schematic, at ss_cold and ss_hot at 1.06 and 1.08 V, tt and ff_cold, in build/saturation/table.md |
| `make ripple-frequencies` | the ripple bench at 3 and 30 MHz of ripple at ss_hot |
| `make model-record` | the model's frequency from -40 to 120 C at 1.08, 1.2 and 1.32 V at each corner, in build/model_record/frequency.csv |
| `make plots` | the datasheet's plots in doc/plots, from loop, ramp and ripple runs and the model record |

`signoff` is the project's sign-off tool and must be installed. It runs the
benches at the four corners and the mismatch samples, and holds each figure to
the specification. For every drawn cell it also runs DRC, LVS and extraction.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which `make check` prints before the runs.

## Design

The pair runs at 300 uA a side, 144 um wide so that its gate-source voltage
fits the regulated rail. Chp of 2.15 pF holds the loop gain from about 3 MHz
to 40 MHz at the ratio of Chp to C0 + CL, about -12 dB. At the carrier its
reactance degenerates the pair, and a smaller Chp left less than 6 dB of
zero-phase gain at ff, 120 C with bcs passives, where the loads and the split
sources sit below their saturation voltages on the 0.73 V rail. A 55 fF MIM
capacitor across the drains, with the gates of the pair and the buffer and the
wiring, brings the load across the resonator to 0.44 pF in the
model's fit, which keeps the zero-phase frequency inside the band at every
corner. The split sources are wide and long (144 um at 2 um) because their
output resistance sets the loop gain at dc.

Six of the nine fingers of each PMOS load are biased from a fixed replica and
carry 75% of the source current. The OTA drives the other three. The loads can
therefore never fall to the half current that a latched pair needs, which
removes the core's second dc state, and the common-mode loop keeps enough gain
to hold the drains without a large compensation capacitor. The OTA runs at
60 uA and is Miller-compensated from pgate onto vcm, with the 2.5 kohm rppd
sense resistors as the nulling resistor. The fixed loads' gate pfix is held by
a cascoded sink and 2 pF to the rail, which keeps it out of the common-mode
loop.

The regulator holds the rail of the bias block, the core and the OTA, and only
the buffer runs from vdd. Its pass is a 936 um PMOS mirrored 1:108 from a PMOS
diode that the error amplifier's input pair pulls, so the pass gate follows vdd
up to the gate's pole and little supply ripple appears across the pass's gate
and source. The loop is compensated by the 34 pF on the rail, whose 260 ohm of
series rppd puts a zero near 20 MHz for margin at a tenth of the load, and it
crosses over at 16 to 29 MHz, so it rejects the 3 and 10 MHz ripple itself. The
input pair compares the rail, shifted down by 4 uA over 59 kohm, with a replica
of the pair over its source headroom, built as vcmref is built. The rail
therefore sits about 0.18 V above vcmref at every corner, tracks the pair's
gate-source voltage and falls with temperature (0.93 V at ss_cold, 0.90 V at
ss_hot). The replica's PMOS source is cascoded and its sinks self-cascoded, and
the reference comes from the unfiltered reference diode through its own 0.6 MHz
filter, so the rail is up within 2.3 us of the start of a ramp. A third of the
other input device's current is returned to the diode, and the diode drives the
pass gate through a PMOS cascode whose gate sits one gate-source voltage below
the rail. The diode's drain therefore sits at the rail, the 1:108 ratio holds as
the pass nears the edge of saturation at low supply, and the loop's dc gain is
31 to 36 dB (regulator bench, extracted). The reference enters through the
regulator's input, a PMOS common-gate device whose gate sits a fixed drop below
vdd, so the iref pin stays 0.14 to 0.41 V below vdd over the operating ranges
(the datasheet's operating conditions) and a source whose output resistance
returns to vdd delivers the same current at every supply. The bias
block's diode takes the current at refdiode. The rail moves 5.9 to 7.2 mV from
1.08 to 1.32 V (regulator bench, extracted). The regulator draws 35 uA of its
own at tt (flosonic_regulator, extracted), and at start-up the pass can carry at
most 108 times the 20 uA tail, about 2.2 mA.

The buffer is a source-coupled pair with its own tail and cascodes, so the
drains' common-mode ripple does not reach the output as a single-ended device
would pass it. Its pair is 80 um wide, because its tail needs the headroom
under drains at the rail's common mode. nbias reaches every current source
through a 114 kHz rhigh and MIM filter, because the reference returns to the
rippled supply. The buffer tail, whose current sets the output amplitude, and
the cascode bias vcas each have a second filter.

The common-mode reference vcmref is a replica of the pair at its density over
24 kohm of rppd, which stands for the split sources' headroom. It is made on
the rail, from PMOS copies short enough (8u/0.5u) to stay saturated with the
0.18 V that the rail leaves them.

Every MOS takes its junction areas and perimeters from the kit's subcircuit,
which computes them from w and ng when none are given. Every cell is drawn,
and every bench of signoff/flosonic.toml simulates Magic's extraction of
flosonic_open. `make saturation` lists every transistor's margin above its
saturation voltage at the slow corners, and the design notes say which
devices sit under 50 mV on the rail.

Each cell's layout is one KLayout script in layout/, which places the kit's
PCells and draws the wiring for that cell alone, with the shapes they share in
layout/parts.py. In the core the pair is a row of islands in the pattern
A BB AA BB AA BB A with a dummy at each end, and the split sources are four
rows of interdigitated fingers in common centroid with dummy fingers. Chp, Cl
and Cpf are MIM capacitors stacked over the devices. The loads and the sense
resistors are mirrored about the cell's axis, and xp and xn run as a symmetric
pair of Metal3 columns. The regulator's pass and its diode are one row of
fingers with the diode and its cascode at the centre and dummies at the ends,
the input pair is in common centroid (ABBA) with dummies, the replica sits on
its resistor beside its cascoded source, the reference's sinks are one row at
one orientation, and the reference input sits beside the reference filter, all
under the five pieces of the rail capacitor. The bias block's
mirror and its references lie in one row at one orientation under its filter
capacitor, the OTA's input pair and mirror are in common centroid, and the
buffer's pair and cascodes are mirror halves about the axis of xp and xn.
flosonic_open places the five blocks' GDS, with the regulator at the bottom,
the bias above it, then the core with the OTA to its left and the buffer
above it, and draws the wiring between them. The rail runs up the right side
on Metal5 to the core's supply strap. xp and xn run up to the buffer's inputs
and out to the two side edges as mirror images, each over a vss shield,
because the buffer's supply and bias lines must cross one side of them.
flosonic adds the four straps, vsense to the rail at the core's loads among
them.

The Verilog-A model, model/flosonic_frequency.va, gives the loop's zero-phase
frequency against temperature and supply. It loads the resonator with the
sustaining circuit's passive admittance and the pair's transconductance,
whose phase lead comes from Chp, and the model bench fits them at each
corner from AC simulations of the extracted macro without the resonator,
compiles the module with OpenVAF and compares it with the loop.

The reviews of the plan and of the regulator, with the test that covers each
finding, are in doc/design_review.rst. Each design failure met so far, with
its cause and fix, is in doc/design_notes.rst.

## Repository

| Folder | Contents |
|---|---|
| cells | One SPICE subcircuit for each cell, with the reason for each size beside the device |
| benches | Plain ngspice decks, one for each bench, the off-chip bench parts in benches/parts, and the crossing corners with their table script |
| flosonic | Measurements in Python (numpy and scipy), the model bench, the merging of extracted fingers, and the resonator definition that generates benches/parts/saw_bvd.spice |
| model | The Verilog-A frequency model |
| layout | One KLayout Python script for each cell, from the kit's PCells, and the shapes they share |
| signoff | The configurations of the macro and of each drawn cell, the locked limits and the pending list |
| tests | Unit tests of the measurements and of the bench parts, test cases, and the planted faults in tests/faults |
| doc | Datasheet with its plots and the scripts that draw them, design review, design notes |
