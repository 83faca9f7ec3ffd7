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
| flosonic_core | Cross-coupled pair M1 and M2 at 300 uA each, split sources, Chp of 1.8 pF, loads split into a fixed part and a part on pgate, 3 kohm rppd sense resistors, CL trim capacitor | vdd vss xp xn ga gb nbias pgate vcm |
| flosonic_cmfb | Five-transistor OTA comparing vcm with vcmref, Miller-compensated onto vcm | vdd vss vcm vcmref nbias pgate |
| flosonic_buffer | Source-coupled NMOS pair with its own tail and cascodes, one cascode drain on rfout | vdd vss xp xn nbias vcas rfout |
| flosonic_open | The four blocks with the probe points ga, gb and pgate_ota left open | vdd vss iref xp xn ga gb pgate_ota pgate rfout |
| flosonic | The delivered macro, flosonic_open with ga on xn, gb on xp and pgate_ota on pgate | vdd vss iref xp xn rfout |

## Results

RESULTS_TABLE

## Getting started

Two commands set up a fresh machine and use it. They need ngspice, the IHP
SG13G2 PDK under `$PDK_ROOT` and `signoff` on the path. `make setup`, which both
run first, installs the Python packages.

```
make demo     # the macro at tt from a supply ramp: prints f_hz, pout_dbm and idd_ma
make check    # unit tests, then signoff run on signoff/flosonic.toml
```

`make demo` takes about five minutes on one core. `make check` takes about six
minutes on eight cores. `.ci/run` installs the system packages that are missing
and then runs `make check`.

`signoff` is the project's sign-off tool and must be installed. It runs the
benches at the four corners and the mismatch samples, and holds each figure to
the specification. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which `make check` prints before the run.

## Repository

| Folder | Contents |
|---|---|
| cells | One SPICE subcircuit for each cell, with the reason for each size beside the device |
| benches | Plain ngspice decks, one for each bench, and the off-chip bench parts in benches/parts |
| flosonic | Measurements in Python (numpy and scipy), and the resonator definition that generates benches/parts/saw_bvd.spice |
| signoff | The configuration, the locked limits and the pending list |
| tests | Unit tests of the measurements and of the bench parts |
| doc | Design review, design notes |
