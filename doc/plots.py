"""Draw the datasheet's curves into doc/plots from the bench runs that make plots collects.

Generated files: doc/plots/loop_gain.png, startup.png, ripple_spectrum.png, rail_ripple.png and frequency_model.png
are written by this script (python3 doc/plots.py RUNS MODEL_CSV), and layout.png by doc/layout_picture.py.
"""
import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from flosonic import loop, regulator  # noqa: E402
from flosonic.data import read_table  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
TEMPS = {"tt": 25, "ss_hot": 120, "ss_cold": -40, "ff_cold": -40}
OUT = Path(__file__).resolve().parent / "plots"


def figure(width=6.4, height=3.6):
    fig, axes = plt.subplots(figsize=(width, height), dpi=100)
    axes.grid(True, which="both", alpha=0.3)
    return fig, axes


def save(fig, name, source):
    fig.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=6, color="0.4")
    fig.tight_layout()
    fig.savefig(OUT / name)
    plt.close(fig)


def loop_gain(runs):
    fig, (low, band) = plt.subplots(1, 2, figsize=(9.0, 3.6), dpi=100)
    for corner in CORNERS:
        folder = runs / "loop" / "spec" / "loop" / corner
        f, gain = loop.read_loop(folder, "loop_lf")
        low.semilogx(f, 20 * np.log10(np.abs(gain)), label=corner)
        f, gain = loop.read_loop(folder, "loop_band_corner")
        band.plot(f / 1e6, 20 * np.log10(np.abs(gain)), label=corner)
    low.axhline(-10, color="k", linestyle="--", linewidth=0.8)
    band.axhline(6, color="k", linestyle="--", linewidth=0.8)
    low.set(xlabel="Frequency (Hz)", ylabel="Loop gain (dB)", title="Below 40 MHz", xlim=(1, 40e6))
    band.set(xlabel="Frequency (MHz)", ylabel="Loop gain (dB)", title="Across the band")
    for axes in (low, band):
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=7)
    save(fig, "loop_gain.png", f"loop bench, extracted layout, {runs / 'loop'}")


def startup(runs, corner="ss_hot"):
    table = read_table(runs / "ramp" / "spec" / "ramp" / corner / "ramp.txt", ["vd"], "time", min_rows=10)
    t, vd = table["time"], table["vd"]

    # envelope as the largest swing in each 20 ns
    edges = np.arange(0, t[-1], 20e-9)
    index = np.searchsorted(t, edges)
    peaks = [np.max(np.abs(vd[a:b])) for a, b in zip(index[:-1], index[1:]) if b > a]
    centres = [(t[a] + t[b - 1]) / 2 for a, b in zip(index[:-1], index[1:]) if b > a]
    fig, axes = figure()
    axes.semilogy(np.array(centres) * 1e6, peaks)
    axes.set(xlabel="Time from the start of the supply ramp (us)", ylabel="Differential envelope (V)",
             title=f"Start-up from a 1 us supply ramp, {corner}")
    save(fig, "startup.png", f"ramp bench, extracted layout, {runs / 'ramp'}")


def ripple_spectrum(runs, corner="ss_hot", start=5e-6):
    table = read_table(runs / "ripple" / "spec" / "ripple" / corner / "ripple.txt", ["vload", "vcm"], "time", min_rows=10)
    keep = table["time"] >= start
    t, v = table["time"][keep], table["vload"][keep]
    uniform = np.linspace(t[0], t[-1], len(t))
    v = np.interp(uniform, t, v) * np.hanning(len(t))
    spectrum = np.abs(np.fft.rfft(v))
    f = np.fft.rfftfreq(len(v), uniform[1] - uniform[0])
    carrier = np.argmax(spectrum)
    near = np.abs(f - f[carrier]) < 25e6
    fig, axes = figure()
    axes.plot((f[near] - f[carrier]) / 1e6, 20 * np.log10(spectrum[near] / spectrum[carrier] + 1e-12))
    axes.axhline(-50, color="k", linestyle="--", linewidth=0.8)
    axes.set(xlabel="Offset from the carrier (MHz)", ylabel="Level at the antenna (dBc)", ylim=(-120, 5),
             title=f"Output spectrum under 20 mV of 10 MHz supply ripple, {corner}")
    save(fig, "ripple_spectrum.png", f"ripple bench, extracted layout, {runs / 'ripple'}")


def rail_ripple(runs):
    fig, (rail, loop_axes) = plt.subplots(1, 2, figsize=(9.0, 3.6), dpi=100)
    for corner in CORNERS:
        folder = runs / "regulator" / "spec" / "regulator" / corner
        table = read_table(folder / "regulator_ripple.txt", ["vreg_re", "vreg_im", "vdd_re", "vdd_im"], "frequency", min_rows=3)
        share = np.abs((table["vreg_re"] + 1j * table["vreg_im"]) / (table["vdd_re"] + 1j * table["vdd_im"]))
        rail.semilogx(table["frequency"], share, label=corner)
        f, gain = loop.read_loop(folder, "regulator", min_rows=3)
        loop_axes.semilogx(f, 20 * np.log10(np.abs(gain)), label=f"{corner}, {regulator.margins(f, gain, 'regulator')['phase_margin_deg']:.0f} deg")
    rail.axhline(0.5, color="k", linestyle="--", linewidth=0.8)
    rail.set(xlabel="Supply ripple frequency (Hz)", ylabel="Rail ripple / supply ripple", title="Supply ripple on the rail")
    loop_axes.axhline(0, color="k", linestyle="--", linewidth=0.8)
    loop_axes.set(xlabel="Frequency (Hz)", ylabel="Loop gain (dB)", title="Regulator loop gain", xlim=(1e3, 1e9), ylim=(-40, 40))
    for axes in (rail, loop_axes):
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=7)
    save(fig, "rail_ripple.png", f"regulator bench, extracted layout, {runs / 'regulator'}")


def frequency_model(table):
    rows = list(csv.DictReader(open(table)))
    if not rows:
        raise ValueError(f"{table}: no rows")
    fig, axes = figure(6.4, 4.0)
    for corner in CORNERS:
        for supply in sorted({row["vdd_v"] for row in rows if row["corner"] == corner}):
            chosen = [row for row in rows if row["corner"] == corner and row["vdd_v"] == supply]
            temps = [float(row["temp_c"]) for row in chosen]
            axes.plot(temps, [float(row["ppm_from_fp"]) for row in chosen], label=f"{corner}, {float(supply):.2f} V")
    axes.set(xlabel="Temperature (C)", ylabel="Frequency from the resonator's fp(T) (ppm)",
             title="Frequency model against temperature")
    axes.legend(fontsize=6, ncol=2)
    save(fig, "frequency_model.png", f"Verilog-A model, {table}")


def main(argv=None):
    top = argparse.ArgumentParser(description="Datasheet plots from bench runs")
    top.add_argument("runs", type=Path, help="folder with loop, ramp and ripple runs made by make plots")
    top.add_argument("model", type=Path, help="CSV of the model's frequency record")
    arguments = top.parse_args(argv)
    OUT.mkdir(exist_ok=True)
    loop_gain(arguments.runs)
    startup(arguments.runs)
    ripple_spectrum(arguments.runs)
    rail_ripple(arguments.runs)
    frequency_model(arguments.model)
    return 0


if __name__ == "__main__":
    sys.exit(main())
