import argparse
import os
import sys
from pathlib import Path

import numpy as np

from flosonic import waveform
from flosonic.data import MeasurementError, report, read_table

LOAD_OHM = 50.0
SETTLING_S = 30e-9

# the load's fundamental may differ by this fraction between the two halves of the window
SETTLED_FRACTION = 0.01


def output(t, vd, vload, start=SETTLING_S):
    """Fundamental delivered to the antenna at the frequency of the drive on xp and xn."""
    start, stop = waveform.window(t, start, None, "buffer")
    f, crossings = waveform.carrier(t, vd, start, stop, "buffer")
    first, periods = crossings[0], len(crossings) - 1
    drive = waveform.tones(t, vd, [f], first, periods, f)[0]
    if drive < waveform.MIN_CARRIER_V:
        raise MeasurementError(f"buffer: no drive (fundamental of vd is {drive * 1e3:.3g} mV)")

    load = waveform.tones(t, vload, [f], first, periods, f)[0]
    if load < waveform.MIN_CARRIER_V:
        raise MeasurementError(f"buffer: no carrier at the load (fundamental of vload is {load * 1e3:.3g} mV)")
    half = periods // 2
    early = waveform.tones(t, vload, [f], first, half, f)[0]
    late = waveform.tones(t, vload, [f], crossings[half], periods - half, f)[0]
    if abs(late - early) > SETTLED_FRACTION * load:
        raise MeasurementError(f"buffer: load amplitude moves from {early * 1e3:.4g} to {late * 1e3:.4g} mV "
                               f"across the window, not settled")

    return {
        "f_hz": f,
        "vin_peak_v": drive,
        "vload_peak_v": load,
        "pout_dbm": 10 * np.log10(load**2 / (2 * LOAD_OHM) / 1e-3),
    }


def measure(directory, start=SETTLING_S):
    table = read_table(Path(directory) / "buffer.txt", ["vd", "vload"], "time", min_rows=10)
    return output(table["time"], table["vd"], table["vload"], start)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flosonic.buffer", description="Output power of the buffer bench.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR") or ".", help="run folder (default: $SIGNOFF_DIR, else here)")
    parser.add_argument("--from", dest="start", type=float, default=SETTLING_S, help="window start, s")
    arguments = parser.parse_args(argv)
    return report("flosonic.buffer", lambda: measure(arguments.dir, arguments.start))


if __name__ == "__main__":
    sys.exit(main())
