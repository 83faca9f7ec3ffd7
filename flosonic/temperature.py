import argparse
import csv
import math
import sys
from pathlib import Path

from flosonic.data import MeasurementError
from flosonic.pushing import read_figure, read_frequency

MODEL_SUPPLY_V = 1.2
COLUMNS = ("temp_c", "f_hz", "band", "model_hz", "model_offset_ppm")


def at_temperatures(found, temperatures, missing_message):
    """The entries of found at each temperature, in order; fails naming the temperatures that have none."""
    missing = [t for t in temperatures if float(t) not in found]
    if missing:
        raise MeasurementError(f"{missing_message} {', '.join(f'{t:g} C' for t in missing)}")
    return {t: found[float(t)] for t in temperatures}


def run_folders(runs, corner, temperatures):
    """Run folder of each temperature, from the names that --at temp gives them, such as tt_temp_-40.0."""
    found = {}
    for folder in sorted(Path(runs).glob(f"{corner}_temp_*")):
        try:
            temp_c = float(folder.name[len(f"{corner}_temp_"):])
        except ValueError:
            continue
        if temp_c in found:
            raise MeasurementError(f"{folder}: a second run at {temp_c:g} C")
        found[temp_c] = folder
    return at_temperatures(found, temperatures, f"{runs}: no {corner} run at")


def read_model(path, corner, temperatures, vdd=MODEL_SUPPLY_V):
    """The model record's frequency at each temperature, at one corner and supply."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        wanted = {"corner", "vdd_v", "temp_c", "freq_hz"}
        if reader.fieldnames is None or not wanted <= set(reader.fieldnames):
            raise MeasurementError(f"{path}: no columns {', '.join(sorted(wanted))}")
        for line, row in enumerate(reader, start=2):
            try:
                if row["corner"] != corner or abs(float(row["vdd_v"]) - vdd) > 1e-9:
                    continue
                temp_c, freq = float(row["temp_c"]), float(row["freq_hz"])
            except (TypeError, ValueError):
                raise MeasurementError(f"{path}: line {line} does not parse") from None
            if not math.isfinite(freq) or freq <= 0:
                raise MeasurementError(f"{path}: line {line}: freq_hz is {row['freq_hz']}")
            if temp_c in found:
                raise MeasurementError(f"{path}: line {line}: a second row at {corner}, {vdd:g} V, {temp_c:g} C")
            found[temp_c] = freq
    return at_temperatures(found, temperatures, f"{path}: no row at {corner}, {vdd:g} V,")


def rows(runs, model_csv, corner, temperatures):
    folders = run_folders(runs, corner, temperatures)
    model = read_model(model_csv, corner, temperatures)
    table = []
    for temp_c in temperatures:
        log = folders[temp_c] / "post.log"
        f = read_frequency(log)
        table.append({"temp_c": temp_c, "f_hz": f, "band": read_figure(log, "band"), "model_hz": model[temp_c],
                      "model_offset_ppm": (model[temp_c] / f - 1) * 1e6})
    return table


def markdown(table, corner):
    offsets = [row["model_offset_ppm"] for row in table]
    lines = [f"Settled steady oscillation at {corner}, {MODEL_SUPPLY_V:g} V, beside the model's frequency.",
             "",
             "| " + " | ".join(COLUMNS) + " |",
             "|" + "---|" * len(COLUMNS)]
    for row in table:
        lines.append(f"| {row['temp_c']:g} | {row['f_hz']:.1f} | {row['band']:.5f} | {row['model_hz']:.1f} "
                     f"| {row['model_offset_ppm']:+.2f} |")
    lines += ["", "model_offset_ppm is the model's frequency over the oscillation's, less one, in ppm.",
              f"The offset spans {max(offsets) - min(offsets):.2f} ppm over "
              f"{min(row['temp_c'] for row in table):g} to {max(row['temp_c'] for row in table):g} C."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flosonic.temperature",
                                     description="Oscillation frequency against temperature beside the model's.")
    parser.add_argument("runs", help="the steady bench's run folders, such as RUN/spec/steady")
    parser.add_argument("model", help="the model record's CSV file")
    parser.add_argument("output", help="markdown table to write")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temperatures", type=float, nargs="+", default=[-40.0, 25.0, 120.0])
    arguments = parser.parse_args(argv)

    try:
        text = markdown(rows(arguments.runs, arguments.model, arguments.corner, arguments.temperatures),
                        arguments.corner)
    except (MeasurementError, OSError) as error:
        print(f"flosonic.temperature: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
