import argparse
import re
import sys
import tomllib
from pathlib import Path

FIGURES = {
    "loop": ["lf_gain_db", "zp_gain_db", "zp_band", "pushing_ppm", "drain_offset_mv", "vcm_v", "idd_ma"],
    "cmfb": ["phase_margin_deg"],
    "latch": ["vd_end_mv"],
    "regulator": ["phase_margin_deg", "vreg_v", "line_mv", "ripple_3mhz", "ripple_10mhz", "ripple_30mhz"],
    "steady": ["band", "pout_dbm", "idd_ma"],
}


def spec_rows(config):
    table = tomllib.loads(Path(config).read_text())
    included = table.get("include", [])
    rows = []
    for name in [included] if isinstance(included, str) else included:
        rows += spec_rows(name)
    return rows + table.get("spec", [])


def limit_words(row):
    words = []
    if "min" in row:
        words.append(f"at least {row['min']:g}")
    if "max" in row:
        words.append(f"at most {row['max']:g}")
    return ", ".join(words) + " (stretch)" * row.get("stretch", False)


def read_runs(folder):
    """Figures by bench and row verdicts from the printed output of every signoff sim run of one corner."""
    figures, faults, verdicts = {}, {}, {}
    for output in sorted(folder.glob("*.out")):
        for line in output.read_text(errors="replace").splitlines():
            row = re.fullmatch(r"row (\S+), ([^:]+): .*", line)
            if row:
                verdicts[row[1]] = row[2]
                continue
            run = re.fullmatch(r"(\w+) \S+: (.*)", line)
            if not run or run[1] not in FIGURES:
                continue
            pairs = [re.fullmatch(r"(\w+)=(\S+)", word) for word in run[2].split(", ")]
            if all(pairs):
                figures[run[1]] = {pair[1]: pair[2] for pair in pairs}
            else:
                faults[run[1]] = run[2]
    return figures, faults, verdicts


def table(config, runs, corners):
    rows = spec_rows(config)
    lines = ["| Crossing | Bench | Figure | Value | Row | Limit | Status |", "|---|---|---|---|---|---|---|"]
    notes = []
    failed = 0

    for corner in corners:
        figures, faults, verdicts = read_runs(Path(runs) / corner)
        for bench, names in FIGURES.items():
            for name in names:
                value = figures.get(bench, {}).get(name)
                if value in (None, "none"):
                    reason = faults.get(bench) or ("no number" if bench in figures else "no run of this bench")
                    if reason not in notes:
                        notes.append(reason)
                    lines.append(f"| {corner} | {bench} | {name} | none |  |  | failed ({notes.index(reason) + 1}) |")
                    failed += 1
                    continue

                applying = [row for row in rows if row.get("figure") == f"{bench}.{name}"
                            and corner in row.get("corners", [corner])]
                if not applying:
                    lines.append(f"| {corner} | {bench} | {name} | {value} |  |  | no row at this crossing |")
                for row in applying:
                    status = verdicts.get(row["name"], "no verdict printed")
                    if not status.startswith("met"):
                        failed += not row.get("stretch", False)
                    lines.append(f"| {corner} | {bench} | {name} | {value} | {row['name']} | {limit_words(row)} | {status} |")

    if notes:
        lines.append("")
    lines += [f"({number}) {reason}" for number, reason in enumerate(notes, start=1)]
    return lines, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of the crossing runs from their signoff sim output.")
    parser.add_argument("--config", required=True)
    parser.add_argument("--runs", required=True, help="folder with one folder of *.out files for each crossing")
    parser.add_argument("--output", help="also write the table to this file")
    parser.add_argument("corners", nargs="+")
    arguments = parser.parse_args(argv)

    lines, failed = table(arguments.config, arguments.runs, arguments.corners)
    text = "\n".join(lines) + f"\n\n{failed} figures missed a binding row or gave no value\n"
    print(text, end="")
    if arguments.output:
        Path(arguments.output).write_text(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
