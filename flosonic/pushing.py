import argparse
import math
import sys
from pathlib import Path

from flosonic.data import MeasurementError

SUPPLIES = ("1.08", "1.32")
COLUMNS = ("corner", "run", "step", "f_1080_hz", "f_1320_hz", "pushing_ppm", "change_ppm")


def read_figure(path, name):
    """The one value printed as 'name = number' in a post.log."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values = [line.split("=", 1)[1].strip() for line in path.read_text(errors="replace").splitlines()
              if line.split("=", 1)[0].strip() == name and "=" in line]
    if not values:
        raise MeasurementError(f"{path}: no {name}")
    if len(values) > 1:
        raise MeasurementError(f"{path}: {name} printed {len(values)} times")
    try:
        value = float(values[0])
    except ValueError:
        raise MeasurementError(f"{path}: {name} is '{values[0]}'") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{path}: {name} is {value}")
    return value


def read_frequency(path):
    f = read_figure(path, "f_hz")
    if f <= 0:
        raise MeasurementError(f"{path}: f_hz is {f:g}")
    return f


def measuring_step(deck):
    """Time step of the deck's last transient, the measuring run, such as '7p'."""
    steps = [line.split()[1] for line in Path(deck).read_text().splitlines()
             if line.startswith("tran ") and len(line.split()) > 1]
    if not steps:
        raise MeasurementError(f"{deck}: no transient")
    return steps[-1]


def pushing_ppm(f_low, f_high):
    return (f_high - f_low) / ((f_high + f_low) / 2) * 1e6


def rows(folder, corners, runs):
    """One row for each corner and run; the change is from the corner's first run."""
    table = []
    for corner in corners:
        reference = None
        for name, deck in runs:
            step = measuring_step(deck)
            f_low, f_high = (read_frequency(Path(folder) / name / "spec" / "steady" / f"{corner}_vdd_{supply}" / "post.log")
                             for supply in SUPPLIES)
            pushing = pushing_ppm(f_low, f_high)
            change = None if reference is None else pushing - reference
            if reference is None:
                reference = pushing
            table.append({"corner": corner, "run": name, "step": step, "f_1080_hz": f_low, "f_1320_hz": f_high,
                          "pushing_ppm": pushing, "change_ppm": change})
    return table


def format_rows(table):
    lines = ["{:<8} {:<8} {:<6} {:>16} {:>16} {:>12} {:>11}".format(*COLUMNS)]
    for row in table:
        change = "" if row["change_ppm"] is None else f"{row['change_ppm']:+.3f}"
        lines.append(f"{row['corner']:<8} {row['run']:<8} {row['step']:<6} {row['f_1080_hz']:16.1f} "
                     f"{row['f_1320_hz']:16.1f} {row['pushing_ppm']:12.3f} {change:>11}")
    return "\n".join(lines)


def run_and_deck(text):
    name, separator, deck = text.partition("=")
    if not separator or not name or not deck:
        raise argparse.ArgumentTypeError(f"'{text}' is not RUN=DECK")
    return name, deck


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flosonic.pushing",
                                     description="Large-signal pushing from settled steady runs at 1.08 and 1.32 V.")
    parser.add_argument("--folder", required=True, help="folder holding one signoff sim output folder for each run")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--run", dest="runs", action="append", type=run_and_deck, required=True,
                        help="RUN=DECK, the output folder's name and the deck whose step it ran; the first is the reference")
    arguments = parser.parse_args(argv)

    try:
        table = rows(arguments.folder, arguments.corners, arguments.runs)
    except (MeasurementError, OSError) as error:
        print(f"flosonic.pushing: {error}", file=sys.stderr)
        return 1
    print(format_rows(table))
    return 0


if __name__ == "__main__":
    sys.exit(main())
