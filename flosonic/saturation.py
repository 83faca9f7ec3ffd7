import argparse
import re
import sys
from pathlib import Path

from flosonic.data import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PASSIVES = ("rppd", "rhigh", "cap_cmim")
LINE = re.compile(r"^margin_(\S+)_mv\s*=\s*(\S+)\s*$")
PASS_LINE = re.compile(r"^pass_gds_ms\s*=\s*(\S+)\s*$")
ENOUGH_MV = 50


def subcircuits(cells):
    """Instance lines of every subcircuit in the cell files, by name."""
    found = {}
    for path in cells:
        name = None
        for line in Path(path).read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                found[name] = []
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0] in "Xx":
                found[name].append(words)
    return found


def devices(cells, top):
    """Probe path and model of every transistor below top, as (path, model)."""
    found = subcircuits(cells)
    if top not in found:
        raise MeasurementError(f"no subcircuit {top} in the cell files")

    def walk(name, prefix):
        for words in found[name]:
            head = [word for word in words if "=" not in word]
            kind = head[-1]
            path = f"{prefix}.{words[0].lower()}"
            if kind in MODELS:
                yield path, kind
            elif kind in found:
                yield from walk(kind, path)
            elif kind in PASSIVES:
                continue
            else:
                raise MeasurementError(f"{name}: {words[0]} is a {kind}, which no cell file defines")

    return list(walk(top, "xdut"))


def probe_lines(found):
    """Control lines that echo each transistor's drain-source voltage above its saturation voltage, in mV."""
    lines = []
    for path, model in found:
        device = f"@n.{path}.n{model}"
        label = path.removeprefix("xdut.").replace(".", "_")
        lines.append(f"let margin = 1000*({device}[vds]-{device}[vdss])")
        lines.append(f'echo "margin_{label}_mv = $&margin"')
    return lines


def deck(found):
    """The operating point of the whole macro on its bench parts, with every transistor's margin."""
    return "\n".join([
        "margin of every transistor above its saturation voltage at the operating point",
        ".include ../cells/flosonic.spice",
        ".include parts/saw_bvd.spice",
        ".include parts/lmatch.spice",
        "",
        "Vsup sup 0 {vdd}",
        "Rsup sup vdd 0.5",
        "Iref vdd iref 20u",
        "Rref vdd iref 1meg",
        "Cref vdd iref 1p",
        "",
        "Xdut vdd 0 iref xp xn rfout flosonic",
        "Xsaw xp xn saw_bvd",
        "Xmatch rfout vdd ant lmatch",
        "Rant ant 0 50",
        "",
        ".control",
        "op",
        *probe_lines(found),
        "let pass_gds_ms = 1000*@n.xdut.xopen.xregulator.xmpass.nsg13_lv_pmos[gds]",
        'echo "pass_gds_ms = $&pass_gds_ms"',
        ".endc",
        ".end",
        "",
    ])


def read_margins(log):
    """Margins in mV by device from a run's log; fails on a log with none or with a value that is not a number."""
    margins = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = LINE.match(line)
        if not match:
            continue
        try:
            margins[match[1]] = float(match[2])
        except ValueError:
            raise MeasurementError(f"{log}: margin of {match[1]} is '{match[2]}'") from None
    if not margins:
        raise MeasurementError(f"{log}: no margins")
    return margins


def read_pass(log):
    """The pass device's output conductance in mS from a run's log."""
    for line in Path(log).read_text(errors="replace").splitlines():
        match = PASS_LINE.match(line)
        if match:
            try:
                return float(match[1])
            except ValueError:
                raise MeasurementError(f"{log}: pass conductance is '{match[1]}'") from None
    raise MeasurementError(f"{log}: no pass conductance")


def table(runs, expected):
    """Markdown table of every device's margin in each run, the smallest first, and the devices under 50 mV."""
    columns = {name: read_margins(log) for name, log in runs}
    for name, margins in columns.items():
        missing = sorted(set(expected) - set(margins))
        if missing:
            raise MeasurementError(f"{name}: no margin for {', '.join(missing)}")
    order = sorted(expected, key=lambda device: min(margins[device] for margins in columns.values()))
    lines = ["| Device | " + " | ".join(columns) + " |", "|---" * (len(columns) + 1) + "|"]
    for device in order:
        cells = [f"{margins[device]:.0f}" + (" *" if margins[device] < ENOUGH_MV else "") for margins in columns.values()]
        lines.append(f"| {device} | " + " | ".join(cells) + " |")
    short = sum(1 for device in order if min(margins[device] for margins in columns.values()) < ENOUGH_MV)
    lines.append("| pass output conductance, mS | " + " | ".join(f"{read_pass(log):.3g}" for _, log in runs) + " |")
    lines.append("")
    lines.append(f"{short} of {len(order)} devices are under {ENOUGH_MV} mV in at least one run (marked *).")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flosonic.saturation")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("deck", help="write the bench deck")
    write.add_argument("output", type=Path)
    summary = commands.add_parser("table", help="tabulate the margins of finished runs")
    summary.add_argument("output", type=Path)
    summary.add_argument("runs", nargs="+", help="NAME=RUN_LOG")
    arguments = parser.parse_args(argv)

    cells = sorted((ROOT / "cells").glob("*.spice"))
    try:
        found = devices(cells, "flosonic")
        if arguments.command == "deck":
            arguments.output.write_text(deck(found))
            return 0
        runs = []
        for run in arguments.runs:
            name, _, log = run.partition("=")
            if not log:
                raise MeasurementError(f"'{run}' is not NAME=RUN_LOG")
            runs.append((name, log))
        expected = [path.removeprefix("xdut.").replace(".", "_") for path, _ in found]
        text = table(runs, expected)
    except (MeasurementError, OSError) as error:
        print(f"flosonic.saturation: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
