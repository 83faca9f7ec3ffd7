from pathlib import Path

import numpy as np

from flosonic.data import MeasurementError, read_table

# the resonator band from -40 to 120 C, with room for the sweep's rounding
BAND_HZ = (400e6, 410.5e6)
SLACK_HZ = 1e3


def read_admittance(directory, stem="core_y"):
    """Frequency and complex admittance across xp and xn from STEM.txt."""
    table = read_table(Path(directory) / f"{stem}.txt", ["y_re", "y_im"], "frequency", min_rows=3)
    f = table["frequency"]
    if f[0] > BAND_HZ[0] + SLACK_HZ or f[-1] < BAND_HZ[1] - SLACK_HZ:
        raise MeasurementError(f"{stem}: {f[0] / 1e6:.4g} to {f[-1] / 1e6:.4g} MHz does not cover the band")
    return f, table["y_re"] + 1j * table["y_im"]


def figures(f, y):
    """Least and most negative conductance, and the mean and spread of the capacitance, over the band."""
    inside = (f >= BAND_HZ[0] - SLACK_HZ) & (f <= BAND_HZ[1] + SLACK_HZ)
    f, y = f[inside], y[inside]
    capacitance = y.imag / (2 * np.pi * f)
    return {
        "g_ms": 1e3 * np.max(y.real),
        "g_min_ms": 1e3 * np.min(y.real),
        "c_pf": 1e12 * np.mean(capacitance),
        "c_spread_pf": 1e12 * (np.max(capacitance) - np.min(capacitance)),
    }


def measure(directory):
    return figures(*read_admittance(directory))
