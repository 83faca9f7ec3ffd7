from pathlib import Path

import numpy as np

from flosonic import resonator
from flosonic.data import MeasurementError, read_table

SUPPLIES_MV = (1080, 1140, 1200, 1260, 1320)


def middlebrook(tv, ti):
    """Negative-feedback loop gain from the voltage and current injection ratios."""
    return (tv * ti - 1) / (tv + ti + 2)


def read_loop(directory, stem, min_rows=2):
    """Frequency and negative-feedback loop gain from STEM_v.txt and STEM_i.txt."""
    directory = Path(directory)
    voltage = read_table(directory / f"{stem}_v.txt", ["vx_re", "vx_im", "vy_re", "vy_im"], "frequency", min_rows)
    current = read_table(directory / f"{stem}_i.txt", ["ix_re", "ix_im", "iy_re", "iy_im"], "frequency", min_rows)
    f = voltage["frequency"]
    if len(f) != len(current["frequency"]) or not np.allclose(f, current["frequency"], rtol=1e-9, atol=0):
        raise MeasurementError(f"{stem}: the voltage and current runs have different frequencies")

    vx = voltage["vx_re"] + 1j * voltage["vx_im"]
    vy = voltage["vy_re"] + 1j * voltage["vy_im"]
    ix = current["ix_re"] + 1j * current["ix_im"]
    iy = current["iy_re"] + 1j * current["iy_im"]
    if (vx == 0).any() or (ix == 0).any():
        raise MeasurementError(f"{stem}: zero voltage or current on the driven side")
    gain = middlebrook(-vy / vx, iy / ix)
    if not np.isfinite(gain).all():
        raise MeasurementError(f"{stem}: loop gain is not finite")
    return f, gain


def zero_phase(f, gain):
    """Frequency and gain of the zero-phase crossing with the largest gain, or None."""
    im = gain.imag
    rising = (im[:-1] <= 0) & (im[1:] > 0)
    falling = (im[:-1] >= 0) & (im[1:] < 0)
    best = None
    for k in np.flatnonzero(rising | falling):
        share = im[k] / (im[k] - im[k + 1])
        crossing = gain[k] + share * (gain[k + 1] - gain[k])

        # a sign change of the imaginary part with a negative real part is a crossing of 180 degrees
        if crossing.real <= 0:
            continue
        if best is None or crossing.real > best[1]:
            best = (f[k] + share * (f[k + 1] - f[k]), crossing.real)
    return best


def measure(directory, temp_c):
    figures = {}

    # low-frequency gain
    _, gain = read_loop(directory, "loop_lf")
    figures["lf_gain_db"] = np.max(20 * np.log10(np.abs(gain)))

    # zero phase at the corner supply
    f, gain = read_loop(directory, "loop_band_corner", min_rows=3)
    found = zero_phase(f, -gain)
    if found is None:
        raise MeasurementError("loop_band_corner: no zero-phase crossing in the window")
    figures["zp_freq_hz"] = found[0]
    figures["zp_gain_db"] = 20 * np.log10(found[1])
    figures["zp_band"] = resonator.position(found[0], temp_c)

    # pushing across the supply range
    crossings = []
    for supply in SUPPLIES_MV:
        f, gain = read_loop(directory, f"loop_band_{supply}", min_rows=3)
        found = zero_phase(f, -gain)
        if found is None:
            raise MeasurementError(f"loop_band_{supply}: no zero-phase crossing in the window")
        figures[f"zp_freq_{supply}_hz"] = found[0]
        crossings.append(found[0])
    figures["pushing_ppm"] = (max(crossings) - min(crossings)) / np.mean(crossings) * 1e6
    return figures
