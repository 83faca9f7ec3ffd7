# Flosonic

Flosonic is a 407 MHz oscillator macro for a wireless temperature-sensor chip on
IHP SG13G2. An off-chip SAW resonator is both its tank and the sensor, so the
temperature is read as frequency (-74 ppm/C). The macro sustains the resonator
near its parallel resonance and drives a 50 ohm antenna through an off-chip
L-match. It shares its rail with switching logic, has no trim and no enable, and
starts every time from a supply ramp.

The core is an NMOS cross-coupled pair whose two branches have their own current
sources, joined by a cap_cmim high-pass capacitor. The pair therefore shows a
negative conductance only well above dc, and the resonator's static capacitance
cannot latch it or pull it into a low-frequency mode. The technique follows
Y. Zhu et al., "An Energy Autonomous 400 MHz Active Wireless SAW Temperature
Sensor Powered by Vibration Energy Harvesting", Section IV.A.

## Block diagram

```
  iref 20 uA --> bias -- nbias ------------------> core <---- pgate ---- cmfb
                  | \--- vcmref ------------------------------------------> ^
                  |                      xp      xn ---- vcm --------------/
                  |                       |  SAW  |   resonator, off chip
                  \--- nbias, vcas --> buffer <---/
                                          | rfout
                                  L-match, off chip --> 50 ohm antenna
```

| Cell | Contents | Ports |
|---|---|---|
| flosonic_bias | Reference diode with an rhigh ripple filter to nbias, PMOS reference, pair replica over 26 kohm for vcmref, cascode bias with a second filter | vdd vss iref nbias vcmref vcas |
| flosonic_core | Cross-coupled pair M1 and M2 at 300 uA each, split sources, Chp of 1.8 pF, loads split into a fixed part and a part on pgate, cascoded fixed-load bias with 2 pF, 2.5 kohm rppd sense resistors, CL trim capacitor | vdd vss xp xn ga gb nbias pgate vcm |
| flosonic_cmfb | Five-transistor OTA at 60 uA comparing vcm with vcmref, Miller-compensated onto vcm | vdd vss vcm vcmref nbias pgate |
| flosonic_buffer | Source-coupled NMOS pair with its own tail and cascodes, one cascode drain on rfout | vdd vss xp xn nbias vcas rfout |
| flosonic_open | The four blocks with the probe points ga, gb and pgate_ota left open | vdd vss iref xp xn ga gb pgate_ota pgate rfout |
| flosonic | The delivered macro, flosonic_open with ga on xn, gb on xp and pgate_ota on pgate | vdd vss iref xp xn rfout |

Every cell is drawn. The datasheet, doc/datasheet.rst, gives the pins, the
operating conditions, the electrical characteristics, the application notes
and the layout.

## Results

Every figure below comes from `.ci/run` on a clean clone on 2026-12-22, which
runs `signoff run` on every configuration in signoff/. Every bench of
signoff/flosonic.toml simulates the whole macro as drawn and extracted by
Magic (capacitance only), flosonic_open with the fingers of each transistor
merged by `make extracted`, and flosonic's three straps as its schematic above
it. The worst case is over the four corners (tt, ss_hot, ss_cold, ff_cold) or
over 20 fixed-seed mismatch samples at three sigma, and the margin is the
worst case's distance from the limit.

| Row | Limit | tt | Worst | Where | Margin | Status |
|---|---|---|---|---|---|---|
| Steady oscillation inside the band, tt | 0 to 1 | 0.958 | 0.958 | tt | 0.042 | met |
| Steady oscillation inside the band | 0 to 1 | 0.958 | 0.961 | ff_cold | 0.039 | met |
| Loop gain from dc to 40 MHz | at most -10 dB | -13.1 dB | -12.4 dB | ff_cold | 2.4 dB | met |
| Loop gain at the zero-phase frequency | at least 6 dB | 7.9 dB | 7.6 dB | ss_hot | 1.6 dB | met |
| Zero-phase frequency in the band | 0 to 1 | 0.969 | 0.975 | ff_cold | 0.025 | met |
| Pushing, 1.08 to 1.32 V | at most 40 ppm | 0.6 ppm | 4.6 ppm | ss_cold | 35.4 ppm | met, and the 15 ppm stretch row |
| Envelope growth within 10 us of a supply ramp | at least 10x | 6700x | 5700x | ss_hot | a factor of 570 | met |
| Spur at carrier +-10 MHz, 20 mV ripple at 10 MHz | at most -50 dBc | -62.0 dBc | -57.2 dBc | ss_hot | 7.2 dB | met |
| Output power into 50 ohm | at least -20 dBm | -16.8 dBm | -17.6 dBm | ss_hot | 2.4 dB | met |
| Supply current, tt only | at most 1.4 mA | 1.30 mA | 1.30 mA | tt | 0.10 mA | met |
| CMFB phase margin | at least 45 deg | 77 deg | 67 deg | ff_cold | 22 deg | met |
| Loop gain dc to 40 MHz, mismatch | at most -10 dB | -12.6 dB | -12.3 dB | ss_cold | 2.3 dB | met |
| Zero-phase gain, mismatch | at least 6 dB | 7.8 dB | 7.8 dB | tt | 1.8 dB | met |
| Pushing, mismatch | at most 40 ppm | 0.9 ppm | 6.3 ppm | ss_cold | 33.7 ppm | met |
| Model against the zero-phase frequency | at most 10 ppm | 0.14 ppm | 0.27 ppm | ss_cold | 9.7 ppm | met |
| Drain offset after a latch attempt (own row) | at most 50 mV | 18.1 mV | 19.9 mV | ff_cold | 30.1 mV | met |
| Load capacitance across xp and xn, model fit (own row) | 250 to 500 fF | 431 fF | 451 fF | ss_hot | 49 fF | met |

The last two rows are the project's own. The latch bench ramps the supply with
a 60 mV gate offset of either sign, which offsets the drains by more than three
sigma of the loop bench's 20 mismatch samples, and releases a 0.5 V kick of
either sign. A pair that found a second dc state would hold hundreds of
millivolts there. The load capacitance is the C of the model's fit at the
corner, and its limits are the 0.25 to 0.5 pF of the architecture's budget.

Each drawn cell also has a configuration of its own (kind analog), which holds
it to zero DRC errors, an LVS match and one row simulated with that cell
extracted and the rest as schematics. Every one ends with SIGNOFF PASS.

| Configuration | Row | Limit | Worst | Where |
|---|---|---|---|---|
| flosonic_bias | Split-source current change from 1.08 to 1.32 V, on a replica | at most 2% | 1.11% | ss_cold |
| flosonic_cmfb | CMFB phase margin with the OTA extracted | at least 45 deg | 71.7 deg | ff_cold |
| flosonic_buffer | Output power from a 0.5 V peak differential drive | at least -20 dBm | -17.6 dBm | ss_hot |
| flosonic_core | Core's conductance across xp and xn in the band | at most -0.8 mS | -1.43 mS | ff_cold |
| flosonic_open | CMFB phase margin, broken at pgate_ota and pgate | at least 45 deg | 66.7 deg | ff_cold |
| flosonic_top | Macro's conductance across xp and xn in the band (cell flosonic) | at most -0.8 mS | -1.43 mS | ff_cold |

At least 0.8 mS is twice the conductance of the resonator's 2.5 kohm at the
top of the band, the 6 dB of the zero-phase gain row. The macro measures
146 um by 268.5 um (39,201 um2).

The pushing row holds the zero-phase frequency of the small-signal loop. The
oscillation that a reader of the temperature sees moves more. Settled steady
runs at 1.08 and 1.32 V (`make pushing`, whole macro extracted, 7 ps and
3.5 ps steps) read -7.9 ppm at tt, -6.5 ppm at ss_hot, -10.0 ppm at ss_cold
and -7.0 ppm at ff_cold, beside the 0.6 to 4.6 ppm of the table.

Three planted faults show that the configurations catch a designer's slip.
tests/faults/gate_straps_swapped.patch swaps the two gate straps of flosonic,
so that each pair device is a diode on its own drain and nothing sustains the
resonator. The steady measurement then finds no settled carrier and the
function row gets no value. A whole run counts a missing value as an error
rather than a missed row, so the fault runs the steady bench at tt through
`signoff sim` and reads the function row's verdict.
tests/faults/trim_capacitor_doubled.patch draws and netlists the trim
capacitor Cl twice as long, so the layout still matches its schematic and the
frequency moves about 200 ppm while staying in the band. The load capacitance
row catches it (594 to 673 fF). tests/faults/core_layout_drain_typo.patch is a
typo in the core's layout script that puts two fingers of M2 on xp, and LVS
catches it.

The last `.ci/run` on a clean clone took 15.5 minutes on eight cores with
nothing else running. Of that, the macro's rows took 7.7 minutes and its two
planted circuit faults 5.8, and the rest (set-up, unit tests, layouts and
the six configurations of the drawn cells) about two minutes. With the fingers merged, a steady run takes 2 to 3
minutes on one core and a ramp run about 4.

Nothing of the specification is open but the capless regulator, the one row
of `signoff/pending`. Three tests of the resonator part are kept as known
misses (`xfail`). They compare the resonator's zero-phase crossings with the
lossless resonances tabled in the Resonator section of the Flosonic
architecture, from which the crossings sit 3.05 ppm inside, and a second test
that allows for that shift passes.

The large-signal pushing, the crossing runs, the half-step runs and the
start-up record are in the design notes.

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
| `make crossings` | loop, cmfb, latch and steady at six crossings of process, supply, temperature and passives |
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

The pair runs at 300 uA a side with about 5 mS of transconductance. Chp of
1.8 pF holds the loop gain from about 3 MHz to 40 MHz at the ratio of Chp to
C0 + CL, about -13 dB, and a MIM capacitor across the drains sets CL near
0.3 pF so that the zero-phase frequency stays inside the band at every corner.
With the gate loading and the wiring, the load across the resonator comes to
0.41 to 0.45 pF in the model's fit. The split sources are wide and long (144 um at 2 um) because
their output resistance sets the loop gain at dc.

Six of the nine fingers of each PMOS load are biased from a fixed replica and
carry 75% of the source current. The OTA drives the other three. The loads can
therefore never fall to the half current that a latched pair needs, which
removes the core's second dc state, and the common-mode loop keeps enough gain
to hold the drains without a large compensation capacitor. The OTA runs at
60 uA with a wide PMOS mirror, so that its input stays saturated at 120 C, and
it is Miller-compensated from pgate onto vcm, with the 2.5 kohm rppd sense
resistors as the nulling resistor. The fixed loads' gate pfix is held by a
cascoded sink and 2 pF to vdd, which keeps it out of the common-mode loop and
makes it follow the supply ripple. The drains then carry 8 mV of 10 MHz
common-mode ripple at ss_hot for 20 mV on the supply, against 14 mV in the
first cut.

The buffer is a source-coupled pair with its own tail and cascodes, so the
drains' common-mode ripple does not reach the output as a single-ended device
would pass it. It still turns that ripple into the supply spur, which is why
the common-mode loop is sized for 10 MHz. nbias reaches every current source
through a 114 kHz rhigh and MIM filter, because the reference returns to the
rippled supply. The buffer tail, whose current sets the output amplitude, and
the cascode bias vcas each have a second filter.

The common-mode reference vcmref is a replica of the pair over 26 kohm of
rppd, which gives the split sources 0.26 V. At ss with bcs resistors and
120 C, 22 kohm left them at their saturation voltage.

Every MOS takes its junction areas and perimeters from the kit's subcircuit,
which computes them from w and ng when none are given. Every cell is drawn,
and every bench of signoff/flosonic.toml simulates Magic's extraction of
flosonic_open.

Each cell's layout is one KLayout script in layout/, which places the kit's
PCells and draws the wiring for that cell alone, with the shapes they share in
layout/parts.py. In the core The pair is a row
of islands in the pattern A BB AA BB AA BB A with a dummy at each end, and the
split sources are four rows of interdigitated fingers in common centroid with
dummy fingers. Chp, Cl and Cpf are MIM capacitors stacked over the devices.
The loads and the sense resistors are mirrored about the cell's axis, and xp
and xn run as a symmetric pair of Metal3 columns. The bias block's mirror and
its references lie in one row at one orientation under its filter capacitor,
the OTA's input pair and mirror are in common centroid, and the buffer's pair
and cascodes are mirror halves about the axis of xp and xn. flosonic_open
places the four blocks' GDS, with the bias below the core, the OTA to its left
and the buffer above it, and draws the wiring between them. xp and xn run up
to the buffer's inputs and out to the two side edges as mirror images, each
over a vss shield, because the buffer's supply and bias lines must cross one
side of them. flosonic adds the three straps.

The Verilog-A model, model/flosonic_frequency.va, gives the loop's zero-phase
frequency against temperature and supply. It loads the resonator with the
sustaining circuit's passive admittance and the pair's transconductance,
whose phase lead comes from Chp, and the model bench fits them at each
corner from AC simulations of the extracted macro without the resonator,
compiles the module with OpenVAF and compares it with the loop.

The review of the plan, with the test that covers each finding, is in
doc/design_review.rst. Each design failure met so far, with its cause and fix,
is in doc/design_notes.rst.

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
