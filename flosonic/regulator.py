from pathlib import Path

import numpy as np

from flosonic.cmfb import margins
from flosonic.data import MeasurementError, read_table
from flosonic.loop import read_loop

# supply ripple frequencies that the rail is held at
RIPPLE_HZ = (3e6, 10e6, 30e6)


def transfer_at(f, ratio, frequency):
    """Magnitude of a transfer at one frequency, interpolated in log frequency."""
    if not f[0] <= frequency <= f[-1]:
        raise MeasurementError(f"{frequency / 1e6:g} MHz lies outside {f[0] / 1e6:g} to {f[-1] / 1e6:g} MHz")
    return float(np.interp(np.log10(frequency), np.log10(f), np.abs(ratio)))


def ripple(directory, stem="regulator_ripple"):
    """Share of the supply ripple on the rail and across the pass's gate and source."""
    table = read_table(
        Path(directory) / f"{stem}.txt",
        ["vreg_re", "vreg_im", "vdd_re", "vdd_im", "gs_re", "gs_im"],
        "frequency",
        min_rows=3,
    )
    f = table["frequency"]
    supply = table["vdd_re"] + 1j * table["vdd_im"]
    if (supply == 0).any():
        raise MeasurementError(f"{stem}: no ripple on the supply")
    rail = (table["vreg_re"] + 1j * table["vreg_im"]) / supply
    gate = (table["gs_re"] + 1j * table["gs_im"]) / supply

    figures = {}
    for frequency in RIPPLE_HZ:
        mhz = f"{frequency / 1e6:g}mhz"
        figures[f"ripple_{mhz}"] = transfer_at(f, rail, frequency)
        figures[f"gate_ripple_{mhz}"] = transfer_at(f, gate, frequency)
    return figures


def measure(directory):
    f, gain = read_loop(directory, "regulator", min_rows=3)
    return {**margins(f, gain, "regulator"), **ripple(directory)}


def measure_loads(directory):
    """Phase margin at a tenth of the load and at all of it."""
    figures = {}
    for share in ("light", "full"):
        f, gain = read_loop(directory, f"regulator_{share}", min_rows=3)
        for name, value in margins(f, gain, f"regulator at {share} load").items():
            figures[f"{share}_{name}"] = value
    return figures
