import math
from pathlib import Path

import numpy as np
import pytest

from flosonic import saw_spice

from batch import ngspice

PART = saw_spice.PART

# resonator table, MHz
TABLE = {
    -40: (405.7609, 409.5606),
    25: (403.8185, 407.6000),
    120: (400.9797, 404.7346),
}
PEAK_OHM = 2685.0
TOLERANCE_PPM = 2.0

# The table gives the lossless resonances. The zero-phase crossings of the
# lossy resonator sit C0/(2 Cm Q^2) inside them, 3.05 ppm at every temperature.
LOSS_SHIFT_PPM = 8e-12 / (2 * 150.530e-15 * 2950.0**2) * 1e6

# preset ringing into 50 ohm, from the roots of the loop
RING_MHZ = 405.755
RING_TAU_NS = 80.88


def table(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"ngspice wrote no {path}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path} is short or not finite")
    return data


def sweep_deck(part, temperatures, start, stop, points):
    runs = []
    for temp in temperatures:
        runs += [
            f"option temp={temp}",
            f"ac lin {points} {start} {stop}",
            "let re = real(v(a))",
            "let im = imag(v(a))",
            f"wrdata z_{temp}.txt re im",
        ]
    return "\n".join(
        [
            "saw_bvd impedance",
            f".include {part}",
            "Idrive 0 a dc 0 ac 1",
            "Xsaw a 0 saw_bvd",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "save a",
            *runs,
            ".endc",
            ".end",
        ]
    ) + "\n"


def crossings(data):
    """Series and parallel resonance in MHz from the zero crossings of the phase."""
    freq, z = data[:, 0], data[:, 1] + 1j * data[:, 2]
    phase = np.angle(z)
    sign = np.sign(phase)
    rising = np.flatnonzero((sign[:-1] < 0) & (sign[1:] > 0))
    falling = np.flatnonzero((sign[:-1] > 0) & (sign[1:] < 0))
    if len(rising) != 1 or len(falling) != 1:
        raise ValueError(f"expected one series and one parallel crossing, found {len(rising)} and {len(falling)}")

    def interpolate(i):
        return freq[i] - phase[i] * (freq[i + 1] - freq[i]) / (phase[i + 1] - phase[i])

    return interpolate(rising[0]) / 1e6, interpolate(falling[0]) / 1e6


def peak(data):
    """Largest |Z|, refined by a parabola through the top three points."""
    magnitude = np.abs(data[:, 1] + 1j * data[:, 2])
    i = int(np.argmax(magnitude))
    if i == 0 or i == len(magnitude) - 1:
        raise ValueError("impedance peak at the edge of the sweep")
    left, middle, right = magnitude[i - 1 : i + 2]
    offset = 0.5 * (left - right) / (left - 2 * middle + right)
    return middle - 0.25 * (left - right) * offset


def ppm(measured, reference):
    return (measured / reference - 1) * 1e6


@pytest.fixture(scope="module")
def sweeps(tmp_path_factory):
    folder = tmp_path_factory.mktemp("saw_ac")
    ngspice(sweep_deck(PART, TABLE, 398e6, 412e6, 14001), folder)
    return {temp: table(folder / f"z_{temp}.txt") for temp in TABLE}


# table comparison
@pytest.mark.xfail(
    strict=True,
    raises=AssertionError,
    reason="zero-phase crossings of the lossy resonator sit 3.05 ppm inside the lossless fs and fp of the table",
)
@pytest.mark.parametrize("temp", sorted(TABLE))
def test_zero_phase_crossings_match_table(sweeps, temp):
    series, parallel = crossings(sweeps[temp])
    assert abs(ppm(series, TABLE[temp][0])) < TOLERANCE_PPM
    assert abs(ppm(parallel, TABLE[temp][1])) < TOLERANCE_PPM


@pytest.mark.parametrize("temp", sorted(TABLE))
def test_resonances_match_table_after_loss_shift(sweeps, temp):
    series, parallel = crossings(sweeps[temp])
    assert abs(ppm(series, TABLE[temp][0]) - LOSS_SHIFT_PPM) < TOLERANCE_PPM
    assert abs(ppm(parallel, TABLE[temp][1]) + LOSS_SHIFT_PPM) < TOLERANCE_PPM


def test_peak_impedance(sweeps):
    assert peak(sweeps[25]) == pytest.approx(PEAK_OHM, rel=1e-3)


def test_rounded_cm_is_caught(tmp_path):
    values = saw_spice.resonator.motional()
    part = tmp_path / "saw_rounded.spice"
    part.write_text(saw_spice.deck(values["rm"], values["lm"], 150.5e-15))
    ngspice(sweep_deck(part.name, [25], 403e6, 409e6, 6001), tmp_path)
    series, parallel = crossings(table(tmp_path / "z_25.txt"))
    series_error = ppm(series, TABLE[25][0]) - LOSS_SHIFT_PPM
    parallel_error = ppm(parallel, TABLE[25][1]) + LOSS_SHIFT_PPM
    assert 90 < series_error < 110
    assert 90 < parallel_error < 110
    assert min(series_error, parallel_error) > 10 * TOLERANCE_PPM


@pytest.mark.parametrize(
    "remove, temp, low, high",
    [
        pytest.param(" tnom=25", 25, 140, 156, id="default_tnom"),
        pytest.param(" tc2=1.642800e-08", 120, 65, 80, id="no_tc2"),
    ],
)
def test_temperature_faults_are_caught(tmp_path, remove, temp, low, high):
    text = saw_spice.text()
    if remove not in text:
        raise ValueError(f"{remove!r} not found in the part")
    part = tmp_path / "saw_fault.spice"
    part.write_text(text.replace(remove, ""))
    ngspice(sweep_deck(part.name, [temp], 398e6, 412e6, 14001), tmp_path)
    series, parallel = crossings(table(tmp_path / f"z_{temp}.txt"))
    assert low < ppm(series, TABLE[temp][0]) - LOSS_SHIFT_PPM < high
    assert low < ppm(parallel, TABLE[temp][1]) + LOSS_SHIFT_PPM < high


# preset state
RING_DECK = """saw_bvd preset
.include {part}
Rload1 ring 0 50
Xring ring 0 saw_bvd preset=10
Rload2 quiet 0 50
Xquiet quiet 0 saw_bvd
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xring.m2 xring.m3 xquiet.m2 xquiet.m3 quiet
tran 2p 20n 0 2p
let ring = v(xring.m2) - v(xring.m3)
let still = v(xquiet.m2) - v(xquiet.m3)
let across = v(quiet)
wrdata ring.txt ring still across
.endc
.end
"""


@pytest.fixture(scope="module")
def ringing(tmp_path_factory):
    folder = tmp_path_factory.mktemp("saw_tran")
    ngspice(RING_DECK.format(part=PART), folder)
    data = table(folder / "ring.txt")
    return {"time": data[:, 0], "ring": data[:, 1], "still": data[:, 2], "across": data[:, 3]}


def extrema(time, wave):
    """Times and values of the local extrema, in order."""
    slope = np.sign(np.diff(wave))
    turns = np.flatnonzero(slope[:-1] != slope[1:]) + 1
    return time[turns], wave[turns]


def test_preset_starts_with_the_energy_of_cm_charged(ringing):
    # the preset current circulates round Lm, so Cm starts empty and peaks at the preset
    assert abs(ringing["ring"][0]) < 1e-6
    times, values = extrema(ringing["time"], ringing["ring"])
    released = times > 100e-12
    first, when = values[released][:3], times[released][:3]
    assert len(first) == 3

    # the load of 50 ohm rings the branch down from the released 10 V
    expected = 10.0 * np.exp(-when / (RING_TAU_NS * 1e-9))
    assert np.all(np.abs(np.abs(first) - expected) < 0.2)
    assert np.all(first[:-1] * first[1:] < 0)


def test_preset_rings_at_resonance(ringing):
    released = ringing["time"] > 100e-12
    time, wave = ringing["time"][released], ringing["ring"][released]
    index = np.flatnonzero(np.sign(wave[:-1]) != np.sign(wave[1:]))
    zeros = time[index] - wave[index] * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])
    if len(zeros) < 10:
        raise ValueError("ringing has too few zero crossings")
    frequency = (len(zeros) - 1) / (2 * (zeros[-1] - zeros[0]))
    assert frequency / 1e6 == pytest.approx(RING_MHZ, rel=1e-3)

    times, values = extrema(time, wave)
    keep = times > 10e-12
    fit = np.polyfit(times[keep], np.log(np.abs(values[keep])), 1)
    assert -1e9 / fit[0] == pytest.approx(RING_TAU_NS, rel=0.05)


def test_no_preset_stays_still(ringing):
    assert np.max(np.abs(ringing["still"])) < 1e-9
    assert np.max(np.abs(ringing["across"])) < 1e-9


# generated part
def test_part_is_fresh():
    if not PART.is_file():
        raise FileNotFoundError(f"{PART} is missing, run {saw_spice.COMMAND}")
    assert PART.read_text() == saw_spice.text()


def test_part_names_its_command():
    first = PART.read_text().splitlines()[0]
    assert first.startswith("*")
    assert saw_spice.COMMAND in first


def test_part_values_have_ten_digits():
    values = saw_spice.resonator.motional()
    lines = {line.split()[0]: line.split() for line in PART.read_text().splitlines() if line[:1] and line[0] in "CRL"}
    assert float(lines["Rm"][3]) == pytest.approx(values["rm"], rel=1e-10)
    assert float(lines["Lm"][4]) == pytest.approx(values["lm"], rel=1e-10)
    assert float(lines["Cm"][3]) == pytest.approx(values["cm"], rel=1e-10)
    assert float(lines["C0"][3]) == pytest.approx(8e-12, rel=1e-10)
    assert values["cm"] == pytest.approx(150.530e-15, abs=0.001e-15)
    assert values["lm"] == pytest.approx(1.031916e-6, abs=0.000001e-6)
    assert values["rm"] == pytest.approx(0.887541, abs=0.000001)
    assert not math.isclose(values["cm"], 150.5e-15, rel_tol=1e-4)
