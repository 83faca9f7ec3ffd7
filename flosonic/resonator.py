"""Butterworth-Van Dyke model of the SAW resonator.

The measured resonator is given by its static capacitance, its parallel
resonance, the peak impedance there and its quality factor at series
resonance. The motional branch follows from those four figures without
rounding, and every frequency scales with the -74 ppm/C slope about 25 C.
"""

import math

from scipy.optimize import brentq

C0 = 8e-12
FP_25C = 407.6e6
RP_25C = 2685.0
Q_SERIES = 2950.0
SLOPE_PER_C = -74e-6
T_REF_C = 25.0


def _motional(rm):
    """Series resonance, Lm and Cm for a given Rm, with fp and Q held."""
    wp = 2 * math.pi * FP_25C

    # fp = fs sqrt(1 + Cm/C0), Q = ws Lm / Rm, ws^2 = 1/(Lm Cm)
    def error(ws):
        cm = 1 / (ws * Q_SERIES * rm)
        return ws * ws * (1 + cm / C0) - wp * wp

    ws = brentq(error, 0.9 * wp, wp, xtol=1e-6, rtol=1e-15)
    lm = Q_SERIES * rm / ws
    cm = 1 / (ws * Q_SERIES * rm)
    return ws, lm, cm


def impedance(f_hz, rm, lm, cm, c0=C0):
    w = 2 * math.pi * f_hz
    zm = complex(rm, w * lm - 1 / (w * cm))
    z0 = complex(0, -1 / (w * c0))
    return zm * z0 / (zm + z0)


def _peak(rm):
    """Largest impedance magnitude near the parallel resonance."""
    _, lm, cm = _motional(rm)
    span = FP_25C / Q_SERIES
    lo, hi = FP_25C - span, FP_25C + span
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(200):
        a = hi - golden * (hi - lo)
        b = lo + golden * (hi - lo)
        if abs(impedance(a, rm, lm, cm)) > abs(impedance(b, rm, lm, cm)):
            hi = b
        else:
            lo = a
    return abs(impedance((lo + hi) / 2, rm, lm, cm))


def motional():
    """Rm, Lm, Cm and fs at 25 C."""
    rm = brentq(lambda r: _peak(r) - RP_25C, 0.5, 1.5, xtol=1e-12, rtol=1e-15)
    ws, lm, cm = _motional(rm)
    return {"rm": rm, "lm": lm, "cm": cm, "fs": ws / (2 * math.pi)}


def scale(temp_c):
    return 1 + SLOPE_PER_C * (temp_c - T_REF_C)


def band(temp_c):
    """Series and parallel resonance in Hz at temp_c."""
    fs = motional()["fs"]
    return fs * scale(temp_c), FP_25C * scale(temp_c)


def position(f_hz, temp_c):
    """0 at series resonance, 1 at parallel resonance."""
    fs, fp = band(temp_c)
    return (f_hz - fs) / (fp - fs)
