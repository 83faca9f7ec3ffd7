import argparse
import os
import sys

from flosonic import cmfb, core, loop, regulator, waveform
from flosonic.data import report, temperature


def parser():
    top = argparse.ArgumentParser(prog="python3 -m flosonic.post", description="Figures of a Flosonic bench run.")
    benches = top.add_subparsers(dest="bench", required=True)
    run_dir = os.environ.get("SIGNOFF_DIR") or "."
    for name in ("loop", "cmfb", "regulator", "regulator_load", "ramp", "steady", "ripple", "core"):
        bench = benches.add_parser(name)
        bench.add_argument("--dir", default=run_dir, help="run folder (default: $SIGNOFF_DIR, else here)")
        if name == "steady":
            bench.add_argument("--from", dest="start", type=float, help="window start, s (default: last 40%% of the record)")
            bench.add_argument("--to", dest="stop", type=float, help="window end, s")
        if name == "ramp":
            bench.add_argument("--ramp-end", type=float, default=1e-6, help="end of the supply ramp, s")
            bench.add_argument("--ref-delay", type=float, default=0.5e-6, help="reference window after the ramp, s")
        if name == "ripple":
            bench.add_argument("--from", dest="start", type=float, default=5e-6, help="window start, s")
            bench.add_argument("--ripple-hz", type=float, default=10e6, help="supply ripple frequency, Hz")
    return top


def measure(arguments):
    if arguments.bench == "loop":
        return loop.measure(arguments.dir, temperature())
    if arguments.bench == "cmfb":
        return cmfb.measure(arguments.dir)
    if arguments.bench == "regulator_load":
        return regulator.measure_loads(arguments.dir)
    if arguments.bench == "regulator":
        return regulator.measure(arguments.dir)
    if arguments.bench == "core":
        return core.measure(arguments.dir)
    if arguments.bench == "steady":
        return waveform.measure_steady(arguments.dir, temperature(), arguments.start, arguments.stop)
    if arguments.bench == "ramp":
        return waveform.measure_ramp(arguments.dir, temperature(), arguments.ramp_end, arguments.ref_delay)
    return waveform.measure_ripple(arguments.dir, arguments.start, arguments.ripple_hz)


def main(argv=None):
    arguments = parser().parse_args(argv)
    return report(f"flosonic.post {arguments.bench}", lambda: measure(arguments))


if __name__ == "__main__":
    sys.exit(main())
