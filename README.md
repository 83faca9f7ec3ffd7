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
| flosonic_bias | Reference diode with an rhigh ripple filter to nbias, PMOS reference, pair replica for vcmref, cascode bias | vdd vss iref nbias vcmref vcas |
| flosonic_core | Cross-coupled pair M1 and M2 at 300 uA each, split sources, Chp of 1.8 pF, loads split into a fixed part and a part on pgate, 2.5 kohm rppd sense resistors, CL trim capacitor | vdd vss xp xn ga gb nbias pgate vcm |
| flosonic_cmfb | Five-transistor OTA comparing vcm with vcmref, Miller-compensated onto vcm | vdd vss vcm vcmref nbias pgate |
| flosonic_buffer | Source-coupled NMOS pair with its own tail and cascodes, one cascode drain on rfout | vdd vss xp xn nbias vcas rfout |
| flosonic_open | The four blocks with the probe points ga, gb and pgate_ota left open | vdd vss iref xp xn ga gb pgate_ota pgate rfout |
| flosonic | The delivered macro, flosonic_open with ga on xn, gb on xp and pgate_ota on pgate | vdd vss iref xp xn rfout |

## Results

Every figure below comes from one `signoff run signoff/flosonic.toml`, made by
`.ci/run` on a clean clone on 2026-12-22, on the schematic with estimated wire
loads. No cell is drawn yet, so no figure is from an extracted layout. The worst
case is over the four corners (tt, ss_hot, ss_cold, ff_cold) or over 20
fixed-seed mismatch samples at three sigma.

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| Steady oscillation inside the band | 0 to 1 | 0.967 | 0.962 to 0.970 | all corners | met |
| Loop gain from dc to 40 MHz | at most -10 dB | -12.4 dB | -11.9 dB | ff_cold | met |
| Loop gain at the zero-phase frequency | at least 6 dB | 7.8 dB | 7.6 dB | ss_hot | met |
| Zero-phase frequency in the band | 0 to 1 | 0.972 | 0.977 | ff_cold | met |
| Pushing, 1.08 to 1.32 V | at most 40 ppm | 1.2 ppm | 3.4 ppm | ss_cold | met, and the 15 ppm stretch row too |
| Envelope growth within 10 us of a supply ramp | at least 10x | 6800x | 5800x | ss_hot | met |
| Spur at carrier +-10 MHz, 20 mV ripple at 10 MHz | at most -50 dBc | -60.6 dBc | -50.1 dBc | ss_hot | met, 0.14 dB of margin |
| Output power into 50 ohm | at least -20 dBm | -17.0 dBm | -17.8 dBm | ss_hot | met |
| Supply current, tt only | at most 1.4 mA | 1.25 mA | | tt | met |
| CMFB phase margin | at least 45 deg | 84 deg | 70 deg | ff_cold | met |
| Loop gain dc to 40 MHz, mismatch | at most -10 dB | | -11.2 dB | ss_cold | met |
| Zero-phase gain, mismatch | at least 6 dB | | 7.8 dB | tt | met |
| Pushing, mismatch | at most 40 ppm | | 6.8 ppm | ss_cold | met |
| Model against the zero-phase frequency | at most 10 ppm | | | | not built, pending |
| Drain offset after a latch attempt (own row) | at most 50 mV | 20.8 mV | 21.5 mV | ff_cold | met |

The last row is the project's own. The latch bench ramps the supply with a
60 mV gate offset of either sign, which offsets the drains by more than three
sigma of the loop bench's 20 mismatch samples (17 mV at tt), and releases a
0.5 V kick of either sign. A pair that found a second dc state would hold
hundreds of millivolts there.

The whole of `.ci/run` took 6 minutes on eight cores. Each transient run takes
one core. At tt the steady run took 2.6 minutes, the ramp 4.4 minutes and the
ripple 3.2 minutes, and no run at any corner took longer than the ramp at tt.

Everything not met or not built is listed in `signoff/pending`, which includes
the model, the layout of every cell, the planted faults, the datasheet and the
capless regulator. Three tests of the resonator part are kept as known misses
(`xfail`). They compare the resonator's zero-phase crossings with the lossless
resonances tabled in the Resonator section of the Flosonic architecture, from
which the crossings sit 3.05 ppm inside, and a second test that allows for that
shift passes.

## Getting started

Two commands set up a fresh machine and use it. They need ngspice, the IHP
SG13G2 PDK under `$PDK_ROOT` and `signoff` on the path. `make setup`, which both
run first, installs the Python packages.

```
make demo     # the macro at tt from a supply ramp: prints f_hz, pout_dbm and idd_ma
make check    # unit tests, then signoff run on signoff/flosonic.toml
```

`make demo` takes about eight minutes on one core. It starts the resonator at
half its steady amplitude, ramps the supply over 1 us and measures from 3.5 to
4 us, while the bias is still settling (see the design notes on the supply
current after a ramp). `make check` takes about seven minutes on eight cores.
`.ci/run` installs the system packages that are missing and then runs
`make check`. While designing, `make corners BENCH=loop` runs one bench at the
four corners, and `make halfstep` repeats the transient benches at tt with half
their time step.

`signoff` is the project's sign-off tool and must be installed. It runs the
benches at the four corners and the mismatch samples, and holds each figure to
the specification. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which `make check` prints before the run.

## Design

The pair runs at 300 uA a side with about 5 mS of transconductance. Chp of
1.8 pF holds the loop gain from about 3 MHz to 40 MHz at the ratio of Chp to
C0 + CL, about -13 dB, and a MIM capacitor across the drains sets CL near
0.3 pF so that the zero-phase frequency stays inside the band at every corner. The split sources are wide and long (144 um at 2 um) because
their output resistance sets the loop gain at dc.

Six of the nine fingers of each PMOS load are biased from a fixed replica and
carry 75% of the source current. The OTA drives the other three. The loads can
therefore never fall to the half current that a latched pair needs, which
removes the core's second dc state, and the common-mode loop keeps enough gain
to hold the drains without a large compensation capacitor. The OTA is
Miller-compensated from pgate onto vcm, with the 2.5 kohm rppd sense resistors
as the nulling resistor.

The buffer is a source-coupled pair with its own tail and cascodes, so the
drains' common-mode ripple does not reach the output as a single-ended device
would pass it. nbias reaches every current source through a 114 kHz rhigh and
MIM filter, because the reference returns to the rippled supply, and the
buffer tail, whose current sets the output amplitude, has a second filter.

Every MOS takes its junction areas and perimeters from the kit's subcircuit,
which computes them from w and ng when none are given, and the long nets carry
the kit's cparasitic as an estimate of their wiring until the cells are drawn.

The review of the plan, with the test that covers each finding, is in
doc/design_review.rst. Each design failure met so far, with its cause and fix,
is in doc/design_notes.rst.

## Repository

| Folder | Contents |
|---|---|
| cells | One SPICE subcircuit for each cell, with the reason for each size beside the device |
| benches | Plain ngspice decks, one for each bench, and the off-chip bench parts in benches/parts |
| flosonic | Measurements in Python (numpy and scipy), and the resonator definition that generates benches/parts/saw_bvd.spice |
| signoff | The configuration, the locked limits and the pending list |
| tests | Unit tests of the measurements and of the bench parts |
| doc | Design review, design notes |
