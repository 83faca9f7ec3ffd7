from pathlib import Path

import numpy as np
from scipy import signal

from flosonic import resonator
from flosonic.data import MeasurementError, read_table

MIN_PERIODS = 20
MIN_CARRIER_V = 1e-3
POINTS_PER_PERIOD = 32

# a settled envelope moves by at most this fraction of the unloaded resonator's decay rate
SETTLED_FRACTION = 0.1

# growth measurement
RAMP_STEP_S = 25e-12
RAMP_MARGIN_HZ = 10e6
RAMP_WINDOW_S = 0.2e-6
RAMP_EDGE_S = 0.15e-6
ENVELOPE_FLOOR_V = 1e-6


def window(t, start, stop, name):
    if start is None:
        start = t[0]
    if stop is None:
        stop = t[-1]
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"{name}: window {start:g} to {stop:g} s is not inside the record ({t[0]:g} to {t[-1]:g} s)")
    return start, stop


def rising_crossings(t, v):
    """Times where v rises through its mean, with hysteresis against ripple near the mean."""
    x = v - np.mean(v)
    hysteresis = 0.1 * np.max(np.abs(x))
    if hysteresis == 0:
        return np.array([])
    outside = np.flatnonzero(np.abs(x) > hysteresis)
    high = x[outside] > 0
    ups = np.flatnonzero(high[1:] & ~high[:-1])
    times = []
    for first, last in zip(outside[ups], outside[ups + 1]):
        k = first + np.flatnonzero(x[first:last] <= 0)[-1]
        times.append(t[k] - x[k] * (t[k + 1] - t[k]) / (x[k + 1] - x[k]))
    return np.array(times)


def carrier(t, v, start, stop, name):
    """Frequency over whole periods and the rising crossings that bound them."""
    inside = (t >= start) & (t <= stop)
    crossings = rising_crossings(t[inside], v[inside])
    if len(crossings) < MIN_PERIODS + 1:
        raise MeasurementError(f"{name}: no carrier ({max(len(crossings) - 1, 0)} periods in the window)")
    first, last = crossings[0], crossings[-1]

    # a step over a tenth of a period fails, because the fitted amplitudes would be interpolation artefacts
    f = (len(crossings) - 1) / (last - first)
    span = (t >= first) & (t <= last)
    largest_step = np.max(np.diff(t[span]))
    if largest_step > 0.1 / f:
        raise MeasurementError(f"{name}: time step reaches {largest_step * 1e12:.0f} ps, over a tenth of the carrier period")
    return f, crossings


def tones(t, v, frequencies, start, periods, f):
    """Amplitudes of sines at the given frequencies, fitted with an offset over whole carrier periods."""
    count = periods * POINTS_PER_PERIOD
    grid = start + np.arange(count) / (f * POINTS_PER_PERIOD)
    phase = 2 * np.pi * np.outer(grid - start, frequencies)
    columns = np.column_stack([np.ones(count), np.cos(phase), np.sin(phase)])
    solution, *_ = np.linalg.lstsq(columns, np.interp(grid, t, v), rcond=None)
    n = len(frequencies)
    return np.hypot(solution[1:n + 1], solution[n + 1:])


def envelope_rate(t, v, crossings):
    """Slope of the log fundamental amplitude, one amplitude per period between crossings, in 1/s."""
    starts, stops = crossings[:-1], crossings[1:]
    phase = np.arange(POINTS_PER_PERIOD) / POINTS_PER_PERIOD
    samples = np.interp(starts[:, None] + np.outer(stops - starts, phase), t, v)
    amplitude = np.abs(samples @ np.exp(-2j * np.pi * phase)) * 2 / POINTS_PER_PERIOD
    return np.polyfit((starts + stops) / 2, np.log(amplitude), 1)[0]


def settled_limit():
    """Largest envelope rate of a settled carrier, a tenth of Rm/(2 Lm), in 1/s."""
    values = resonator.motional()
    return SETTLED_FRACTION * values["rm"] / (2 * values["lm"])


def check_settled(rate, name):
    # a dead circuit's ring decays at least at Rm/(2 Lm), since loading only speeds it
    limit = settled_limit()
    if not np.isfinite(rate):
        raise MeasurementError(f"{name}: envelope rate is {rate}")
    if abs(rate) > limit:
        trend = "decays" if rate < 0 else "grows"
        raise MeasurementError(f"{name}: envelope {trend} at {rate * 1e-6:+.4f} /us, "
                               f"beyond the {limit * 1e-6:.4f} /us of a settled carrier")


def average(t, v, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    return np.trapezoid(values, times) / (stop - start)


def steady(t, vd, vload, idd, temp_c, start=None, stop=None):
    if start is None:
        start = t[0] + 0.6 * (t[-1] - t[0])
    start, stop = window(t, start, stop, "steady")

    f, crossings = carrier(t, vd, start, stop, "steady")
    first, last, periods = crossings[0], crossings[-1], len(crossings) - 1
    swing = tones(t, vd, [f], first, periods, f)[0]
    if swing < MIN_CARRIER_V:
        raise MeasurementError(f"steady: no carrier (fundamental of vd is {swing * 1e3:.3g} mV)")
    rate = envelope_rate(t, vd, crossings)
    check_settled(rate, "steady")
    load = tones(t, vload, [f], first, periods, f)[0]

    return {
        "f_hz": f,
        "band": resonator.position(f, temp_c),
        "vd_peak_v": swing,
        "pout_dbm": 10 * np.log10(load**2 / (2 * 50) / 1e-3),
        "idd_ma": average(t, idd, first, last) * 1e3,
        "envelope_rate_per_us": rate * 1e-6,
    }


def growth(t, vd, temp_c, ramp_end=1e-6, ref_delay=0.5e-6):
    fs, fp = resonator.band(temp_c)
    low, high = fs - RAMP_MARGIN_HZ, fp + RAMP_MARGIN_HZ

    # windows clear of the filter's edge effects
    reference = ramp_end + ref_delay
    end = t[-1] - RAMP_EDGE_S
    if reference < t[0] + RAMP_EDGE_S or reference + RAMP_WINDOW_S > end - RAMP_WINDOW_S:
        raise MeasurementError(f"ramp: record {t[0]:g} to {t[-1]:g} s is too short for a reference window at {reference:g} s")
    span = t[np.searchsorted(t, reference) - 1:np.searchsorted(t, end) + 1]
    largest_step = np.max(np.diff(span))
    if largest_step > 0.1 / high:
        raise MeasurementError(f"ramp: time step reaches {largest_step * 1e12:.0f} ps, over a tenth of the carrier period")

    grid = np.arange(t[0], t[-1], RAMP_STEP_S)
    sos = signal.butter(4, [low, high], btype="bandpass", fs=1 / RAMP_STEP_S, output="sos")
    envelope = np.abs(signal.hilbert(signal.sosfiltfilt(sos, np.interp(grid, t, vd))))
    env_ref = np.mean(envelope[(grid >= reference) & (grid < reference + RAMP_WINDOW_S)])
    env_end = np.mean(envelope[(grid >= end - RAMP_WINDOW_S) & (grid < end)])

    # envelopes under 1 uV count as 1 uV, because ngspice resolves node voltages to about that (vntol)
    # and a record of drift alone would otherwise divide rounding noise by rounding noise
    ratio = max(env_end, ENVELOPE_FLOOR_V) / max(env_ref, ENVELOPE_FLOOR_V)
    return {"growth": ratio, "env_ref_v": env_ref, "env_end_v": env_end}


def rail_settling(t, v, tolerance=0.05, final=1e-6):
    """Time after which the rail stays within tolerance of its mean over the record's last `final` seconds."""
    if t[-1] - t[0] < 2 * final:
        raise MeasurementError(f"rail: record of {(t[-1] - t[0]) * 1e6:.3g} us is too short to find its final value")
    level = average(t, v, t[-1] - final, t[-1])
    if level <= 0:
        raise MeasurementError(f"rail: final value of {level:.3g} V")
    outside = np.flatnonzero(np.abs(v - level) > tolerance * level)
    if len(outside) == 0:
        return t[0]
    if outside[-1] == len(t) - 1:
        raise MeasurementError("rail: still outside its settling band at the end of the record")
    return t[outside[-1] + 1]


def ripple(t, vload, vcm, start=5e-6, ripple_hz=10e6):
    start, stop = window(t, start, None, "ripple")

    f, crossings = carrier(t, vload, start, stop, "ripple")
    first, last, periods = crossings[0], crossings[-1], len(crossings) - 1
    if f < 10 * ripple_hz:
        raise MeasurementError(f"ripple: no carrier (vload crosses its mean at {f / 1e6:.4g} MHz)")
    if (last - first) * ripple_hz < 5:
        raise MeasurementError(f"ripple: window of {(last - first) * 1e6:.3g} us holds under 5 ripple periods")
    frequencies = [f, f - ripple_hz, f + ripple_hz, ripple_hz, 2 * f]
    load = tones(t, vload, frequencies, first, periods, f)
    if load[0] < MIN_CARRIER_V:
        raise MeasurementError(f"ripple: no carrier (vload fundamental is {load[0] * 1e3:.3g} mV)")
    rate = envelope_rate(t, vload, crossings)
    check_settled(rate, "ripple")
    common = tones(t, vcm, frequencies, first, periods, f)

    low, high = 20 * np.log10(load[1:3] / load[0])
    return {
        "f_hz": f,
        "spur_dbc": max(low, high),
        "spur_low_dbc": low,
        "spur_high_dbc": high,
        "cm_ripple_mv": common[3] * 1e3,
        "envelope_rate_per_us": rate * 1e-6,
    }


# run folder files
def measure_steady(directory, temp_c, start=None, stop=None):
    table = read_table(Path(directory) / "steady.txt", ["vd", "vload", "idd"], "time", min_rows=10)
    return steady(table["time"], table["vd"], table["vload"], table["idd"], temp_c, start, stop)


def measure_ramp(directory, temp_c, ramp_end=1e-6, ref_delay=0.5e-6):
    table = read_table(Path(directory) / "ramp.txt", ["vd", "vreg"], "time", min_rows=10)
    figures = growth(table["time"], table["vd"], temp_c, ramp_end, ref_delay)
    figures["vreg_settle_us"] = rail_settling(table["time"], table["vreg"]) * 1e6
    figures["vreg_final_v"] = average(table["time"], table["vreg"], table["time"][-1] - 1e-6, table["time"][-1])
    return figures


def measure_ripple(directory, start=5e-6, ripple_hz=10e6):
    table = read_table(Path(directory) / "ripple.txt", ["vload", "vcm"], "time", min_rows=10)
    return ripple(table["time"], table["vload"], table["vcm"], start, ripple_hz)
