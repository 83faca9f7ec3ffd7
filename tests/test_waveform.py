import re

import numpy as np
import pytest
from scipy import signal
from test_data import corrupt, write_table

from flosonic import resonator, waveform
from flosonic.data import MeasurementError

FS, FP = resonator.band(25)


def timebase(end, shortest, longest, seed=1):
    """Uneven time steps, as a transient run takes them."""
    steps = np.random.default_rng(seed).uniform(shortest, longest, int(end / shortest) + 2)
    t = np.concatenate([[0], np.cumsum(steps)])
    return t[t <= end]


def low_noise(t, rms, seed=2):
    """Noise below about 30 MHz."""
    white = np.random.default_rng(seed).standard_normal(len(t))
    noise = signal.sosfilt(signal.butter(4, 30e6, fs=1 / np.mean(np.diff(t)), output="sos"), white)
    return noise * rms / np.std(noise)


# steady

F_STEADY = 405.6789e6


def steady_record(t, f=F_STEADY, swing=0.45):
    w = 2 * np.pi * f
    vd = 0.08 + swing * np.sin(w * t + 0.4) + 0.04 * swing * np.sin(2 * w * t + 1) + 0.02 * swing * np.sin(3 * w * t)
    vload = 0.04 * np.sin(w * t - 1.1) + 0.003 * np.sin(3 * w * t)
    idd = 1.12e-3 + 0.2e-3 * np.sin(2 * w * t) + 0.05e-3 * np.sin(w * t) + 1e-3 * np.exp(-t / 20e-9)
    return {"time": t, "vd": vd, "vload": vload, "idd": idd}


def test_steady_known_answers():
    record = steady_record(timebase(1e-6, 5e-12, 10e-12))
    figures = waveform.steady(record["time"], record["vd"], record["vload"], record["idd"], 25.0)
    assert figures["f_hz"] == pytest.approx(F_STEADY, rel=0.05e-6)
    assert figures["band"] == pytest.approx((F_STEADY - FS) / (FP - FS), abs=1e-4)
    assert figures["vd_peak_v"] == pytest.approx(0.45, rel=1e-3)
    assert figures["pout_dbm"] == pytest.approx(10 * np.log10(0.04**2 / 100 / 1e-3), abs=0.02)
    assert figures["idd_ma"] == pytest.approx(1.12, rel=1e-3)


@pytest.mark.parametrize("start, stop, f", [(None, None, 406.9e6), (0.05e-6, 0.45e-6, 404.5e6)])
def test_steady_window(start, stop, f):
    t = timebase(1e-6, 5e-12, 10e-12)
    frequency = np.where(t < 0.5e-6, 404.5e6, 406.9e6)
    phase = 2 * np.pi * np.concatenate([[0], np.cumsum(frequency[:-1] * np.diff(t))])
    vd = 0.4 * np.sin(phase)
    figures = waveform.steady(t, vd, 0.04 * np.sin(phase), np.full_like(t, 1e-3), 25.0, start, stop)
    assert figures["f_hz"] == pytest.approx(f, rel=1e-6)


@pytest.mark.parametrize("vd", [lambda t: 0.5e-3 * np.sin(2 * np.pi * F_STEADY * t), lambda t: 0.3 * (1 - np.exp(-t / 1e-7))])
def test_steady_without_carrier_fails(vd):
    record = steady_record(timebase(1e-6, 5e-12, 10e-12))
    with pytest.raises(MeasurementError, match="no carrier"):
        waveform.steady(record["time"], vd(record["time"]), record["vload"], record["idd"], 25.0)


def test_steady_coarse_step_fails():
    record = steady_record(timebase(1e-6, 280e-12, 320e-12))
    with pytest.raises(MeasurementError, match="time step"):
        waveform.steady(record["time"], record["vd"], record["vload"], record["idd"], 25.0)


# settled envelope

LIMIT = waveform.settled_limit()


def test_limit_is_a_tenth_of_the_motional_decay():
    values = resonator.motional()
    assert 2 * values["lm"] / values["rm"] == pytest.approx(2.33e-6, abs=0.005e-6)
    assert LIMIT == pytest.approx(0.1 / 2.3253e-6, rel=1e-4)


def enveloped(rate, seed=1):
    """The steady record with its carrier scaled by exp(rate t)."""
    record = steady_record(timebase(1e-6, 5e-12, 10e-12, seed))
    record["vd"] = 0.08 + (record["vd"] - 0.08) * np.exp(rate * record["time"])
    return record


def measure(record):
    return waveform.steady(record["time"], record["vd"], record["vload"], record["idd"], 25.0)


def test_motional_ring_down_fails():
    values = resonator.motional()
    rate = -values["rm"] / (2 * values["lm"])
    with pytest.raises(MeasurementError, match=re.escape(f"steady: envelope decays at {rate * 1e-6:+.4f} /us")):
        measure(enveloped(rate))


@pytest.mark.parametrize("scale", [-0.9, 0.9])
def test_inside_the_limit_passes(scale):
    figures = measure(enveloped(scale * LIMIT))
    assert figures["envelope_rate_per_us"] == pytest.approx(scale * LIMIT * 1e-6, rel=0.01)


@pytest.mark.parametrize("scale, trend", [(-1.1, "decays"), (1.1, "grows"), (8, "grows")])
def test_outside_the_limit_fails(scale, trend):
    with pytest.raises(MeasurementError, match=re.escape(f"envelope {trend} at {scale * LIMIT * 1e-6:+.4f} /us")):
        measure(enveloped(scale * LIMIT))


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_settled_carrier_under_noise_passes(seed):
    record = enveloped(0, seed)
    noise = low_noise(record["time"], 0.015, seed) + 0.015 * np.random.default_rng(seed).standard_normal(len(record["time"]))
    record["vd"] = record["vd"] + noise
    figures = measure(record)
    assert abs(figures["envelope_rate_per_us"]) < 0.15 * LIMIT * 1e-6


@pytest.mark.parametrize("seed", [1, 2, 3])
@pytest.mark.parametrize("shortest, longest", [(3.5e-12, 7e-12), (1.75e-12, 3.5e-12)])
def test_frequency_difference(seed, shortest, longest):
    t = timebase(1.2e-6, shortest, longest, seed)
    found = []
    for f, rate in [(F_STEADY, 0.9 * LIMIT), (F_STEADY * (1 + 2e-6), -0.9 * LIMIT)]:
        record = steady_record(t, f)
        vd = 0.08 + (record["vd"] - 0.08) * np.exp(rate * t)
        found.append(waveform.steady(t, vd, record["vload"], record["idd"], 25.0)["f_hz"])
    assert (found[1] - found[0]) / found[0] * 1e6 == pytest.approx(2, abs=0.05)


def test_steady_from_file(tmp_path):
    write_table(tmp_path / "steady.txt", steady_record(timebase(0.3e-6, 8e-12, 12e-12)))
    figures = waveform.measure_steady(tmp_path, 25.0)
    assert figures["f_hz"] == pytest.approx(F_STEADY, rel=0.2e-6)
    assert figures["idd_ma"] == pytest.approx(1.12, rel=1e-3)


@pytest.mark.parametrize("how, column", [("missing", None), ("column", "idd"), ("garbled", None), ("nan", "vload")])
def test_steady_broken_file_fails(tmp_path, how, column):
    write_table(tmp_path / "steady.txt", steady_record(timebase(0.3e-6, 8e-12, 12e-12)))
    corrupt(tmp_path / "steady.txt", how, column)
    with pytest.raises(MeasurementError):
        waveform.measure_steady(tmp_path, 25.0)


# ramp

F_RAMP = 406.5e6
RAMP_TIME = timebase(10e-6, 15e-12, 35e-12)


def envelope(t, start, growth, settled=1.7e-6, top=9.5e-6):
    """Flat to the end of the reference window, then exponential, then flat."""
    rate = np.log(growth) / (top - settled)
    return start * np.exp(rate * np.clip(t - settled, 0, top - settled))


def drift(t):
    return 0.05 * (1 - np.exp(-t / 1e-6)) + 0.01 * np.sin(2 * np.pi * 200e3 * t)


def test_growth_under_low_frequency_noise():
    t = RAMP_TIME
    vd = envelope(t, 1e-4, 50) * np.sin(2 * np.pi * F_RAMP * t + 0.3) + low_noise(t, 15e-4) + drift(t)
    figures = waveform.growth(t, vd, 25.0)
    assert figures["growth"] == pytest.approx(50, rel=0.1)
    assert figures["env_ref_v"] == pytest.approx(1e-4, rel=0.1)


def test_drift_alone_is_no_growth():
    assert waveform.growth(RAMP_TIME, drift(RAMP_TIME), 25.0)["growth"] < 2


def test_low_frequency_mode_is_no_growth():
    t = RAMP_TIME
    mode = envelope(t, 1e-3, 50) * np.sin(2 * np.pi * 20e6 * t)
    floor = 2e-4 * np.random.default_rng(3).standard_normal(len(t))
    assert waveform.growth(t, mode + floor + drift(t), 25.0)["growth"] < 2


def test_decaying_carrier_reads_below_one():
    t = RAMP_TIME
    vd = envelope(t, 1e-3, 0.1) * np.sin(2 * np.pi * F_RAMP * t) + low_noise(t, 15e-3)
    assert waveform.growth(t, vd, 25.0)["growth"] < 1


def test_reference_follows_ramp_end():
    t = RAMP_TIME
    vd = envelope(t, 1e-4, 50) * np.sin(2 * np.pi * F_RAMP * t)
    reference = 3.5e-6
    grid = np.linspace(reference, reference + 0.2e-6, 1001)
    expected = 50 * 1e-4 / np.mean(envelope(grid, 1e-4, 50))
    figures = waveform.growth(t, vd, 25.0, ramp_end=3e-6, ref_delay=0.5e-6)
    assert figures["growth"] == pytest.approx(expected, rel=0.02)


def short_ramp(t):
    return 1e-3 * np.exp(t / 0.5e-6) * np.sin(2 * np.pi * F_RAMP * t)


def rail(t, settle=3e-6, level=0.9):
    """A rail that rises linearly to 1.2 times its level by settle/2, then falls back to it along a straight line."""
    rise = level * 1.2 * np.clip(t / (settle / 2), 0, 1)
    fall = np.clip((t - settle / 2) / (settle / 2), 0, 1) * 0.2 * level
    return rise - fall


def test_ramp_from_file(tmp_path):
    t = timebase(2.2e-6, 20e-12, 30e-12)
    write_table(tmp_path / "ramp.txt", {"time": t, "vd": short_ramp(t), "vreg": rail(t, settle=0.2e-6)})
    figures = waveform.measure_ramp(tmp_path, 25.0, ramp_end=0.2e-6, ref_delay=0.1e-6)

    # windows at 0.3 us and at 1.85 us, from the end of the record less the filter's edge
    assert figures["growth"] == pytest.approx(np.exp(1.55e-6 / 0.5e-6), rel=0.02)
    assert figures["vreg_final_v"] == pytest.approx(0.9, rel=1e-6)


@pytest.mark.parametrize("settle", [2e-6, 4e-6])
def test_rail_settling_known_answer(settle):
    # the rail overshoots by 20% and comes back along a line, so it enters 5% three quarters of the way down
    t = np.linspace(0, 8e-6, 80001)
    expected = settle / 2 + 0.75 * settle / 2
    assert waveform.rail_settling(t, rail(t, settle)) == pytest.approx(expected, abs=2e-9)


def test_rail_from_below_settles_on_entry():
    t = np.linspace(0, 8e-6, 80001)
    v = 0.9 * np.clip(t / 2e-6, 0, 1)
    assert waveform.rail_settling(t, v) == pytest.approx(0.95 * 2e-6, abs=2e-9)


def test_rail_still_moving_fails():
    t = np.linspace(0, 8e-6, 80001)
    with pytest.raises(MeasurementError, match="still outside"):
        waveform.rail_settling(t, 1e-3 * np.exp(t / 0.5e-6))


def test_rail_never_up_fails():
    t = np.linspace(0, 8e-6, 8001)
    with pytest.raises(MeasurementError, match="final value"):
        waveform.rail_settling(t, np.zeros_like(t))


def test_ramp_too_short_fails():
    t = timebase(1.5e-6, 20e-12, 30e-12)
    with pytest.raises(MeasurementError, match="too short"):
        waveform.growth(t, short_ramp(t), 25.0)


@pytest.mark.parametrize("how, column", [("missing", None), ("column", "vd"), ("column", "vreg"), ("garbled", None), ("nan", "vd")])
def test_ramp_broken_file_fails(tmp_path, how, column):
    t = timebase(2.2e-6, 20e-12, 30e-12)
    write_table(tmp_path / "ramp.txt", {"time": t, "vd": short_ramp(t), "vreg": rail(t, settle=0.2e-6)})
    corrupt(tmp_path / "ramp.txt", how, column)
    with pytest.raises(MeasurementError):
        waveform.measure_ramp(tmp_path, 25.0, ramp_end=0.2e-6, ref_delay=0.1e-6)


# ripple

F_RIPPLE = 406.321e6
RIPPLE_HZ = 10e6


def ripple_record(t, low_dbc, high_dbc, carrier=0.04, feedthrough=1e-3):
    w, r = 2 * np.pi * F_RIPPLE, 2 * np.pi * RIPPLE_HZ
    vload = (carrier * np.sin(w * t + 0.7)
             + carrier * 10 ** (low_dbc / 20) * np.sin((w - r) * t + 2.1)
             + carrier * 10 ** (high_dbc / 20) * np.sin((w + r) * t - 0.4)
             + feedthrough * np.sin(r * t + 1.0) + 0.05 * carrier * np.sin(2 * w * t))
    vcm = 0.75 + 8e-3 * np.sin(r * t + 0.2) + 0.03 * np.sin(2 * w * t + 0.5)
    return {"time": t, "vload": vload, "vcm": vcm}


RIPPLE_TIME = timebase(2.5e-6, 10e-12, 20e-12)


@pytest.mark.parametrize("low, high", [(-55, -62), (-62, -55)])
def test_ripple_sidebands(low, high):
    record = ripple_record(RIPPLE_TIME, low, high)
    figures = waveform.ripple(record["time"], record["vload"], record["vcm"], start=0.5e-6)
    assert figures["spur_dbc"] == pytest.approx(-55, abs=0.3)
    assert figures["spur_low_dbc"] == pytest.approx(low, abs=0.3)
    assert figures["spur_high_dbc"] == pytest.approx(high, abs=0.3)
    assert figures["f_hz"] == pytest.approx(F_RIPPLE, rel=2e-6)
    assert figures["cm_ripple_mv"] == pytest.approx(8, rel=0.01)


@pytest.mark.parametrize("carrier, feedthrough", [(0.3e-3, 0), (0.3e-3, 1e-3), (0, 1e-3)])
def test_ripple_without_carrier_fails(carrier, feedthrough):
    record = ripple_record(RIPPLE_TIME, -55, -62, carrier, feedthrough)
    with pytest.raises(MeasurementError, match="no carrier"):
        waveform.ripple(record["time"], record["vload"], record["vcm"], start=0.5e-6)


@pytest.mark.parametrize("scale, trend", [(-0.9, None), (0.9, None), (-1.1, "decays"), (1.1, "grows")])
def test_ripple_envelope_limit(scale, trend):
    record = ripple_record(RIPPLE_TIME, -55, -62)
    t = record["time"]
    vload = record["vload"] * np.exp(scale * LIMIT * t) * (1 + 0.03 * np.sin(2 * np.pi * RIPPLE_HZ * t + 0.5))
    if trend:
        with pytest.raises(MeasurementError, match=f"ripple: envelope {trend} at"):
            waveform.ripple(t, vload, record["vcm"], start=0.5e-6)
    else:
        figures = waveform.ripple(t, vload, record["vcm"], start=0.5e-6)
        assert figures["envelope_rate_per_us"] == pytest.approx(scale * LIMIT * 1e-6, rel=0.05)


def test_ripple_short_window_fails():
    record = ripple_record(RIPPLE_TIME, -55, -62)
    with pytest.raises(MeasurementError, match="under 5 ripple periods"):
        waveform.ripple(record["time"], record["vload"], record["vcm"], start=2.2e-6)


@pytest.mark.parametrize("how, column", [("missing", None), ("column", "vcm"), ("garbled", None), ("nan", "vload")])
def test_ripple_broken_file_fails(tmp_path, how, column):
    t = timebase(1.2e-6, 15e-12, 25e-12)
    write_table(tmp_path / "ripple.txt", ripple_record(t, -55, -62))
    corrupt(tmp_path / "ripple.txt", how, column)
    with pytest.raises(MeasurementError):
        waveform.measure_ripple(tmp_path, start=0.2e-6)
