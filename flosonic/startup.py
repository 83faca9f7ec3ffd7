import argparse
import os
import sys
from pathlib import Path

import numpy as np
from scipy import signal

from flosonic import resonator, waveform
from flosonic.data import MeasurementError, read_table, report, temperature

WINDOW_PERIODS = 100
SETTLED_PPM = 10
FINAL_DRIFT_PPM = 5
FINAL_S = 2e-6
AMPLITUDE_FRACTION = 0.9
CURRENT_WINDOW_S = 100e-9

# supply current of each branch, summed over its devices; a conducting PMOS's ids is positive too
BRANCHES = {
    "buffer": ("xbuffer.xmt.nsg13_lv_nmos",),
    "core_sources": ("xcore.xms1.nsg13_lv_nmos", "xcore.xms2.nsg13_lv_nmos"),
    "core_fixed_bias": ("xcore.xmsf.nsg13_lv_nmos",),
    "ota": ("xcmfb.xmt.nsg13_lv_nmos",),
    "bias": ("xbias.xmref.nsg13_lv_nmos", "xbias.xmpp.nsg13_lv_pmos", "xbias.xmpr.nsg13_lv_pmos",
             "xbias.xmpc.nsg13_lv_pmos"),
    "regulator_pass": ("xregulator.xmpass.nsg13_lv_pmos",),
    "regulator_own": tuple(f"xregulator.{name}.nsg13_lv_pmos" for name in ("xmd", "xmf", "xme", "xmrp", "xmrm", "xmcb", "xmib")),
}
PROBE = "@n.xdut.xopen.{}[ids]"


def band_passed(t, vd, temp_c):
    """The differential voltage on an even grid, band-passed as the growth measurement does."""
    fs, fp = resonator.band(temp_c)
    low, high = fs - waveform.RAMP_MARGIN_HZ, fp + waveform.RAMP_MARGIN_HZ
    largest_step = np.max(np.diff(t))
    if largest_step > 0.1 / high:
        raise MeasurementError(f"startup: time step reaches {largest_step * 1e12:.0f} ps, over a tenth of the carrier period")

    grid = np.arange(t[0], t[-1], waveform.RAMP_STEP_S)
    sos = signal.butter(4, [low, high], btype="bandpass", fs=1 / waveform.RAMP_STEP_S, output="sos")
    return grid, signal.sosfiltfilt(sos, np.interp(grid, t, vd))


def rising_zeros(t, v):
    k = np.flatnonzero((v[:-1] <= 0) & (v[1:] > 0))
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def frequency_windows(crossings):
    """Centre times and frequencies of consecutive windows of whole periods."""
    count = (len(crossings) - 1) // WINDOW_PERIODS
    edges = crossings[:count * WINDOW_PERIODS + 1:WINDOW_PERIODS]
    return (edges[:-1] + edges[1:]) / 2, WINDOW_PERIODS / np.diff(edges)


def settling_time(centres, error_ppm):
    """Time after which every window stays inside the tolerance, interpolated between window centres."""
    outside = np.flatnonzero(np.abs(error_ppm) > SETTLED_PPM)
    if len(outside) == 0:
        raise MeasurementError(f"startup: frequency already within {SETTLED_PPM} ppm at the first window "
                               f"({centres[0] * 1e6:.3f} us), so its settling is not timed")
    last = outside[-1]
    if last == len(error_ppm) - 1:
        raise MeasurementError(f"startup: frequency never stays settled, the last window is {error_ppm[-1]:+.1f} ppm "
                               f"from the final value")
    before, after = abs(error_ppm[last]), abs(error_ppm[last + 1])
    return centres[last] + (before - SETTLED_PPM) / (before - after) * (centres[last + 1] - centres[last])


def amplitude_time(grid, envelope, start, final):
    above = np.flatnonzero((grid >= start) & (envelope >= AMPLITUDE_FRACTION * final))
    k = above[0]
    if grid[k - 1] < start:
        return grid[k]
    target = AMPLITUDE_FRACTION * final
    return grid[k - 1] + (target - envelope[k - 1]) / (envelope[k] - envelope[k - 1]) * (grid[k] - grid[k - 1])


def largest_window_average(t, v, start, width):
    """Largest mean of v over any window of the given width that starts at or after start."""
    charge = np.concatenate([[0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)])
    starts = np.concatenate([[start], t[(t > start) & (t <= t[-1] - width)]])
    means = (np.interp(starts + width, t, charge) - np.interp(starts, t, charge)) / width
    k = int(np.argmax(means))
    return means[k], starts[k]


def startup(t, vd, idd, temp_c, ramp_start=0.0, ramp_end=1e-6):
    # frequency and envelope leave out the filter's edges, the supply current uses the whole record
    first = t[0] + waveform.RAMP_EDGE_S
    end = t[-1] - waveform.RAMP_EDGE_S
    final_start = end - FINAL_S
    if t[0] > ramp_start or final_start <= max(ramp_end, first) + CURRENT_WINDOW_S:
        raise MeasurementError(f"startup: record {t[0]:g} to {t[-1]:g} s is too short for a ramp from {ramp_start:g} "
                               f"to {ramp_end:g} s and a final {FINAL_S * 1e6:g} us")

    grid, filtered = band_passed(t, vd, temp_c)
    envelope = np.abs(signal.hilbert(filtered))
    final = (grid >= final_start) & (grid <= end)
    amplitude = np.mean(envelope[final])
    if amplitude < waveform.MIN_CARRIER_V:
        raise MeasurementError(f"startup: no carrier (final envelope of vd is {amplitude * 1e3:.3g} mV)")
    rate = np.polyfit(grid[final], np.log(envelope[final]), 1)[0]
    waveform.check_settled(rate, "startup")

    # the trapezoidal rule lowers every frequency alike, by several hundred ppm at the bench's 40 ps,
    # so a settling time relative to the run's own final frequency is fair at that step
    crossings = rising_zeros(grid, filtered)
    crossings = crossings[(crossings >= first) & (crossings <= end)]
    tail = crossings[crossings >= final_start]
    if len(tail) < WINDOW_PERIODS + 1:
        raise MeasurementError(f"startup: no carrier ({max(len(tail) - 1, 0)} periods in the final {FINAL_S * 1e6:g} us)")
    f_final = (len(tail) - 1) / (tail[-1] - tail[0])
    centres, frequencies = frequency_windows(crossings)
    error_ppm = (frequencies / f_final - 1) * 1e6
    settled = settling_time(centres, error_ppm)
    if settled > final_start:
        raise MeasurementError(f"startup: frequency settles only at {settled * 1e6:.3f} us, inside the final "
                               f"{FINAL_S * 1e6:g} us that set its final value")

    # a slow drift can keep every late window inside the tolerance of its own mean, so the final span
    # must hold still to half the tolerance before its mean counts as the final frequency
    late = centres >= final_start
    drift = np.polyfit(centres[late], error_ppm[late], 1)[0] * FINAL_S if late.sum() > 2 else np.inf
    if abs(drift) > FINAL_DRIFT_PPM:
        raise MeasurementError(f"startup: frequency still drifts by {drift:+.1f} ppm across the final {FINAL_S * 1e6:g} us")

    idd_startup, idd_startup_at = largest_window_average(t, idd, ramp_end, CURRENT_WINDOW_S)
    idd_peak, idd_peak_at = largest_window_average(t, idd, t[0], CURRENT_WINDOW_S)
    idd_final = waveform.average(t, idd, t[-1] - FINAL_S, t[-1])

    return {
        "settle_us": (settled - ramp_start) * 1e6,
        "amplitude_us": (amplitude_time(grid, envelope, first, amplitude) - ramp_start) * 1e6,
        "idd_startup_ma": idd_startup * 1e3,
        "idd_final_ma": idd_final * 1e3,
        "idd_startup_at_us": (idd_startup_at - ramp_start) * 1e6,
        "idd_peak_ma": idd_peak * 1e3,
        "idd_peak_at_us": (idd_peak_at + CURRENT_WINDOW_S / 2 - ramp_start) * 1e6,
        "f_final_hz": f_final,
        "vd_final_v": amplitude,
        "envelope_rate_per_us": rate * 1e-6,
    }


def branch_currents(t, idd, branches, ramp_start=0.0):
    """Largest 100 ns mean of each branch's current and of the total, timed at the window's centre, and their final means."""
    if t[-1] - t[0] < FINAL_S + CURRENT_WINDOW_S:
        raise MeasurementError(f"branches: record {t[0]:g} to {t[-1]:g} s is shorter than the final {FINAL_S * 1e6:g} us")
    if not branches:
        raise MeasurementError("branches: no branch currents")

    figures = {}
    for name, current in [*branches.items(), ("total", idd)]:
        peak, start = largest_window_average(t, current, t[0], CURRENT_WINDOW_S)
        figures[f"{name}_peak_ma"] = peak * 1e3
        figures[f"{name}_peak_at_us"] = (start + CURRENT_WINDOW_S / 2 - ramp_start) * 1e6
        figures[f"{name}_final_ma"] = waveform.average(t, current, t[-1] - FINAL_S, t[-1]) * 1e3
    return figures


def deck_line(kind, branches=BRANCHES):
    """The ramp deck's save line, or its lines that write the branch table, joined by a literal \\n for sed."""
    if kind == "save":
        probes = [PROBE.format(device) for devices in branches.values() for device in devices]
        return " ".join(["save v(xp) v(xn) v(xdut.vreg) i(vsup)", *probes])
    lines = [f"let {name} = {' + '.join(PROBE.format(device) for device in devices)}" for name, devices in branches.items()]
    lines += ["let idd = -i(vsup)", " ".join(["wrdata branches.txt vd idd", *branches])]
    return "\\n".join(lines)


def measure(directory, temp_c, ramp_start=0.0, ramp_end=1e-6):
    table = read_table(Path(directory) / "startup.txt", ["vd", "idd"], "time", min_rows=10)
    return startup(table["time"], table["vd"], table["idd"], temp_c, ramp_start, ramp_end)


def measure_branches(directory, names=tuple(BRANCHES), ramp_start=0.0):
    table = read_table(Path(directory) / "branches.txt", ["idd", *names], "time", min_rows=10)
    return branch_currents(table["time"], table["idd"], {name: table[name] for name in names}, ramp_start)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flosonic.startup",
                                     description="Settling time and start-up current from a long supply-ramp run.")
    parser.add_argument("dir", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder holding startup.txt, or branches.txt (default: $SIGNOFF_DIR)")
    parser.add_argument("--ramp-start", type=float, default=0.0, help="start of the supply ramp, s")
    parser.add_argument("--ramp-end", type=float, default=1e-6, help="end of the supply ramp, s")
    kind = parser.add_mutually_exclusive_group()
    kind.add_argument("--branches", action="store_true",
                      help="read branches.txt and report each branch's largest current in place of the start-up")
    kind.add_argument("--deck-line", choices=["save", "write"], help="print the ramp deck's line for the branch table")
    arguments = parser.parse_args(argv)

    if arguments.deck_line:
        print(deck_line(arguments.deck_line))
        return 0

    def figures():
        if not arguments.dir:
            raise MeasurementError("no run folder given and SIGNOFF_DIR is not set")
        if arguments.branches:
            return measure_branches(arguments.dir, ramp_start=arguments.ramp_start)
        return measure(arguments.dir, temperature(), arguments.ramp_start, arguments.ramp_end)

    return report("flosonic.startup", figures)


if __name__ == "__main__":
    sys.exit(main())
