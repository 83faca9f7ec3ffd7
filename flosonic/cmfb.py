import numpy as np

from flosonic.data import MeasurementError
from flosonic.loop import read_loop


def margins(f, gain, loop="cmfb"):
    """Phase margin, unity-gain frequency and DC gain of a negative-feedback loop."""
    level = 20 * np.log10(np.abs(gain))
    if level[0] < 0:
        raise MeasurementError(f"{loop}: loop gain starts below 1 ({level[0]:.3g} dB)")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise MeasurementError(f"{loop}: loop phase starts at {phase[0]:.1f} deg, so the loop is not negative feedback")

    # first unity crossing, in log frequency
    below = np.flatnonzero(level < 0)
    if len(below) == 0:
        raise MeasurementError(f"{loop}: loop gain never falls to 1")
    k = below[0] - 1
    share = level[k] / (level[k] - level[k + 1])
    log_f = np.log10(f[k]) + share * (np.log10(f[k + 1]) - np.log10(f[k]))
    phase_at_unity = phase[k] + share * (phase[k + 1] - phase[k])

    return {
        "phase_margin_deg": 180 + phase_at_unity,
        "unity_hz": 10**log_f,
        "dc_gain_db": level[0],
    }


def measure(directory):
    f, gain = read_loop(directory, "cmfb", min_rows=3)
    return margins(f, gain)
