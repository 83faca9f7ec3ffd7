import numpy as np
import pytest
from scipy.optimize import brentq
from test_data import BROKEN, corrupt, write_table

from flosonic import loop, resonator
from flosonic.data import MeasurementError

MOTIONAL = resonator.motional()
FS, FP = resonator.band(25)


def sides(f):
    """Impedances of the driven (gate) and driving (drain) sides of a synthetic break."""
    w = 2 * np.pi * f
    driven = 1 / (1 / 20e3 + 1j * w * 0.4e-12)
    driving = 800 + 1j * w * 2e-9 + 1 / (1 / 5e3 + 1j * w * 0.2e-12)
    return driven, driving


def injections(f, t_true):
    """Voltage and current injection results of a Thevenin loop (e = -A vx behind Zo) with loop gain t_true."""
    zi, zo = sides(f)
    a = t_true * (zi + zo) / zi
    tv = a + zo / zi
    ti = zi * (1 + a) / zo
    vx = 1 / (1 + tv)
    ix = 1 / (1 + ti)
    return vx, -tv * vx, ix, ti * ix


def write_loop(directory, stem, f, t):
    """Injection tables of a loop whose negative-feedback gain is t."""
    vx, vy, ix, iy = injections(f, t)
    write_table(directory / f"{stem}_v.txt", {"frequency": f, "vx_re": vx.real, "vx_im": vx.imag, "vy_re": vy.real, "vy_im": vy.imag})
    write_table(directory / f"{stem}_i.txt", {"frequency": f, "ix_re": ix.real, "ix_im": ix.imag, "iy_re": iy.real, "iy_im": iy.imag})


def oscillator(f, cl=0.3e-12, gm=3.1e-3, chp=1.5e-12, loss=9e3):
    """Positive-feedback loop gain of the pair with split sources across the resonator."""
    w = 2 * np.pi * f
    motional = MOTIONAL["rm"] + 1j * w * MOTIONAL["lm"] + 1 / (1j * w * MOTIONAL["cm"])
    tank = 1 / (1 / motional + 1j * w * (resonator.C0 + cl) + 1 / loss)
    return tank / (2 / gm + 1 / (1j * w * chp))


def parallel_crossing(cl):
    return brentq(lambda f: oscillator(f, cl).imag, (FS + FP) / 2, FP + 1e6, xtol=1e-4)


def test_middlebrook_recovers_thevenin_loop():
    f = np.logspace(0, 9, 91)
    w = 2 * np.pi * f
    a = 30 * np.exp(-1j * w * 0.3e-9) / (1 + 1j * f / 2e6)
    zi, zo = sides(f)
    t_true = a * zi / (zi + zo)
    vx, vy, ix, iy = injections(f, t_true)
    assert np.allclose(loop.middlebrook(-vy / vx, iy / ix), t_true, rtol=1e-9, atol=0)


@pytest.mark.parametrize("gains", [(2.0, 5.0), (5.0, 2.0)])
def test_zero_phase_takes_larger_crossing(gains):
    f = np.linspace(400e6, 410e6, 2001)
    f1, f2 = 402.3217e6, 407.1234e6
    bump = lambda centre: np.exp(-(((f - centre) / 0.5e6) ** 2))
    magnitude = 0.1 + gains[0] * bump(f1) + gains[1] * bump(f2)
    gain = magnitude * np.exp(1j * 1e-13 * (f - f1) * (f - f2))
    freq, value = loop.zero_phase(f, gain)
    assert freq == pytest.approx([f1, f2][int(np.argmax(gains))], abs=100)
    assert value == pytest.approx(max(gains) + 0.1, rel=1e-3)


def test_zero_phase_skips_180_degree_crossing():
    f = np.linspace(400e6, 410e6, 2001)
    f1, f3 = 402.3217e6, 407.1234e6
    magnitude = 2 + 6 * np.exp(-(((f - f3) / 0.5e6) ** 2))
    gain = magnitude * np.exp(1j * np.pi * (f - f1) / (f3 - f1))
    freq, value = loop.zero_phase(f, gain)
    assert freq == pytest.approx(f1, abs=100)
    assert value == pytest.approx(2, rel=1e-3)


def test_zero_phase_without_0_degree_crossing():
    f = np.linspace(400e6, 410e6, 2001)
    gain = -8 * np.exp(1j * 0.3 * np.sin(2 * np.pi * (f - 400e6) / 10e6))
    assert loop.zero_phase(f, gain) is None


def test_zero_phase_of_resonator_loop():
    f = np.arange(FS - 3e6, FP + 3e6, 5e3)
    expected = parallel_crossing(0.3e-12)
    freq, value = loop.zero_phase(f, oscillator(f))
    assert (freq - expected) / expected == pytest.approx(0, abs=0.2e-6)
    assert 20 * np.log10(value) == pytest.approx(20 * np.log10(abs(oscillator(expected))), abs=0.01)


def write_bench(directory, loads=(0.30e-12, 0.32e-12, 0.29e-12, 0.31e-12, 0.305e-12), peak_decade=1.0):
    lf = np.logspace(0, np.log10(40e6), 61)
    level = 0.2 * (1 + 0.5 * np.exp(-((np.log10(lf) - peak_decade) ** 2)))
    write_loop(directory, "loop_lf", lf, -level * np.exp(1j * 0.3))
    band = np.arange(FS - 3e6, FP + 3e6, 5e3)
    write_loop(directory, "loop_band_corner", band, -oscillator(band))
    for supply, cl in zip(loop.SUPPLIES_MV, loads):
        write_loop(directory, f"loop_band_{supply}", band, -oscillator(band, cl))


@pytest.mark.parametrize("order", [1, -1])
def test_measure(tmp_path, order):
    loads = np.array([0.30e-12, 0.32e-12, 0.29e-12, 0.31e-12, 0.305e-12])[::order]
    write_bench(tmp_path, loads, peak_decade=1.0 if order == 1 else 7.0)
    figures = loop.measure(tmp_path, 25.0)

    assert figures["lf_gain_db"] == pytest.approx(20 * np.log10(0.3), abs=0.01)
    expected = parallel_crossing(0.3e-12)
    assert figures["zp_freq_hz"] == pytest.approx(expected, rel=0.2e-6)
    assert figures["zp_gain_db"] == pytest.approx(20 * np.log10(abs(oscillator(expected))), abs=0.01)
    assert figures["zp_band"] == pytest.approx((expected - FS) / (FP - FS), abs=1e-3)
    crossings = [parallel_crossing(cl) for cl in loads]
    for supply, crossing in zip(loop.SUPPLIES_MV, crossings):
        assert figures[f"zp_freq_{supply}_hz"] == pytest.approx(crossing, rel=0.2e-6)
    pushing = (max(crossings) - min(crossings)) / np.mean(crossings) * 1e6
    assert pushing > 10
    assert figures["pushing_ppm"] == pytest.approx(pushing, abs=0.3)


@pytest.mark.parametrize("how, stem, column", list(zip(BROKEN, ["loop_band_1260_i", "loop_band_corner_v", "loop_lf_i", "loop_band_1080_v"], [None, "vy_im", None, "vx_re"])))
def test_broken_file_fails(tmp_path, how, stem, column):
    write_bench(tmp_path)
    corrupt(tmp_path / f"{stem}.txt", how, column)
    with pytest.raises(MeasurementError):
        loop.measure(tmp_path, 25.0)


def test_no_crossing_fails(tmp_path):
    write_bench(tmp_path)
    below = np.arange(FS - 20e6, FS - 10e6, 5e3)
    write_loop(tmp_path, "loop_band_1140", below, -oscillator(below))
    with pytest.raises(MeasurementError, match="loop_band_1140: no zero-phase crossing"):
        loop.measure(tmp_path, 25.0)


def test_runs_on_different_frequencies_fail(tmp_path):
    write_bench(tmp_path)
    band = np.arange(FS - 3e6, FP + 3e6, 5e3)
    vx, vy, ix, iy = injections(band + 1e3, -oscillator(band))
    write_table(tmp_path / "loop_band_corner_i.txt", {"frequency": band + 1e3, "ix_re": ix.real, "ix_im": ix.imag, "iy_re": iy.real, "iy_im": iy.imag})
    with pytest.raises(MeasurementError, match="different frequencies"):
        loop.measure(tmp_path, 25.0)
