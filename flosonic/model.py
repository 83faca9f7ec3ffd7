"""Verilog-A frequency model of the loop, fitted from block simulations at one corner."""

import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from flosonic import loop, resonator
from flosonic.data import MeasurementError, number, read_table, report, setting

ROOT = Path(__file__).resolve().parent.parent
MODULE = ROOT / "model" / "flosonic_frequency.va"
CELLS = ("flosonic_regulator", "flosonic_bias", "flosonic_core", "flosonic_cmfb", "flosonic_buffer", "flosonic_open", "flosonic")

TEMPERATURES_C = (-40, -15, 10, 35, 60, 90, 120)
SUPPLIES_V = (1.08, 1.2, 1.32)
V_REF = 1.2
BLOCK_POINTS = 8
WINDOW_HZ = (400e6, 410.5e6)
SWEEP_C = (-40, 120, 5)
RECORD_SUPPLIES_V = (1.08, 1.2, 1.32)

TC1 = -2 * resonator.SLOPE_PER_C
TC2 = 3 * resonator.SLOPE_PER_C ** 2

# polynomial terms of the sustaining circuit's parameters, as powers of (T - 25 C) and (V - 1.2 V)
TERMS = {"": (0, 0), "_t": (1, 0), "_tt": (2, 0), "_ttt": (3, 0), "_v": (0, 1), "_vv": (0, 2), "_tv": (1, 1)}
QUANTITIES = ("cl", "gl", "phi")


def resonator_parameters():
    values = resonator.motional()
    return {"c0": resonator.C0, "lm": values["lm"], "cm": values["cm"], "rm": values["rm"],
            "tc1": TC1, "tc2": TC2, "tnom": resonator.T_REF_C}


# zero-phase solution

def reactance(w, cl, gl, phi, rm, c0):
    """Motional reactance at which the loop gain Gm/(Y_pass + Y_res) is real."""
    k = w * (c0 + cl) * np.cos(phi) - gl * np.sin(phi)
    root = np.cos(phi) ** 2 - 4 * k * (k * rm * rm - rm * np.sin(phi))
    if np.any(root < 0) or np.any(k <= 0):
        raise MeasurementError("no zero-phase solution on the inductive side of the resonator")
    return (np.cos(phi) + np.sqrt(root)) / (2 * k)


def solve(lm, cm, rm, c0, circuit, iterations=10):
    """Zero-phase frequency in Hz, with circuit(w) giving (cl, gl, phi) at angular frequency w."""
    cl, gl, phi = circuit(None)
    w = np.sqrt((1 + cm / (c0 + cl)) / (lm * cm))
    for _ in range(iterations):
        cl, gl, phi = circuit(w)
        x = reactance(w, cl, gl, phi, rm, c0)
        w_next = (x + np.sqrt(x * x + 4 * lm / cm)) / (2 * lm)
        step = np.max(np.abs(w_next / w - 1))
        w = w_next
        if step < 1e-12:
            return w / (2 * math.pi)
    raise MeasurementError(f"zero-phase frequency did not converge (last step {step:.3g})")


def motional_inductance(lm, temp_c, tc1=TC1, tc2=TC2, tnom=resonator.T_REF_C):
    dt = np.asarray(temp_c, dtype=float) - tnom
    return lm * (1 + tc1 * dt + tc2 * dt * dt)


def polynomial(parameters, name, temp_c, vdd):
    dt = np.asarray(temp_c, dtype=float) - parameters["tnom"]
    dv = np.asarray(vdd, dtype=float) - parameters["vnom"]
    return sum(parameters[name + suffix] * dt ** i * dv ** j for suffix, (i, j) in TERMS.items())


def frequency(parameters, temp_c, vdd):
    """The model's equations in Python, the same as the Verilog-A module's."""
    values = {name: polynomial(parameters, name, temp_c, vdd) for name in QUANTITIES}
    lm = motional_inductance(parameters["lm"], temp_c, parameters["tc1"], parameters["tc2"], parameters["tnom"])
    return solve(lm, parameters["cm"], parameters["rm"], parameters["c0"],
                 lambda w: (values["cl"], values["gl"], values["phi"]))


# block parameters

def circuit_parameters(f, y_closed, t_open):
    """cl, gl and phi against frequency from the closed-loop admittance and the open-loop gain."""
    if np.any(np.abs(1 - t_open) == 0):
        raise MeasurementError("open-loop gain of exactly one")
    y_pass = y_closed / (1 - t_open)
    gm = t_open * y_pass
    w = 2 * math.pi * np.asarray(f)
    return y_pass.imag / w, y_pass.real, np.angle(gm)


def operating_point(f, cl, gl, phi, temp_c):
    """Zero-phase frequency of the blocks on the resonator, and cl, gl, phi there."""
    if len(f) < 3:
        raise MeasurementError("at least three block frequencies are needed")
    centre, span = (f[0] + f[-1]) / 2, f[-1] - f[0]
    fits = [np.polyfit((f - centre) / span, values, 2) for values in (cl, gl, phi)]

    def circuit(w):
        offset = 0.0 if w is None else (w / (2 * math.pi) - centre) / span
        return tuple(float(np.polyval(fit, offset)) for fit in fits)

    res = resonator_parameters()
    lm = float(motional_inductance(res["lm"], temp_c))
    found = solve(lm, res["cm"], res["rm"], res["c0"], circuit)
    if not f[0] <= found <= f[-1]:
        raise MeasurementError(f"zero-phase frequency {found:.6g} Hz lies outside the block simulations")
    return found, circuit(2 * math.pi * found)


def fit(points):
    """Polynomial coefficients of cl, gl and phi from rows of (temp_c, vdd, cl, gl, phi)."""
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 5 or not np.isfinite(points).all():
        raise MeasurementError("fit needs finite rows of temperature, supply, cl, gl and phi")
    dt = (points[:, 0] - resonator.T_REF_C) / 100
    dv = (points[:, 1] - V_REF) / 0.1
    powers = list(TERMS.values())
    matrix = np.column_stack([dt ** i * dv ** j for i, j in powers])
    if len(points) < len(powers) or np.linalg.matrix_rank(matrix) < len(powers):
        raise MeasurementError(f"{len(points)} points do not determine {len(powers)} terms")
    parameters = {"vnom": V_REF}
    for column, name in enumerate(QUANTITIES, start=2):
        coefficients, *_ = np.linalg.lstsq(matrix, points[:, column], rcond=None)
        for (suffix, (i, j)), value in zip(TERMS.items(), coefficients):
            parameters[name + suffix] = float(value / 100.0 ** i / 0.1 ** j)
    return parameters


# simulation

def includes(header, netlist):
    """Include lines for the kit, the configured cells and the schematics of the cells not in the netlist."""
    text = Path(netlist).read_text()
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}
    lines = [f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in CELLS if cell not in defined]
    lines.append(f".include {ROOT / 'benches' / 'parts' / 'lmatch.spice'}")
    return lines


def ngspice(directory, name, deck, analyses):
    """Run a deck in batch mode, and fail unless every analysis in it finished."""
    path = Path(directory) / f"{name}.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=directory, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (Path(directory) / f"{name}.log").write_text(log)
    if run.returncode != 0:
        raise MeasurementError(f"ngspice failed on {path} (exit {run.returncode})")

    # a failed operating point falls back silently to a transient one, and its ac results are not the circuit's
    for line in log.splitlines():
        lower = line.strip().lower()
        if lower.startswith("error") or "aborted" in lower or "source stepping failed" in lower or "transient op" in lower:
            raise MeasurementError(f"ngspice on {path}: {line.strip()}")

    # an analysis that fails leaves the last plot in place, and wrdata would write it again
    finished = len(re.findall(r"^No\. of Data Rows", log, re.MULTILINE))
    if finished != analyses:
        raise MeasurementError(f"{path}: {finished} of {analyses} analyses finished")


def supply_lines(suffix):
    return [
        f"Vsup{suffix} sup{suffix} 0 {{vdd}}",
        f"Rsup{suffix} sup{suffix} vdd{suffix} 0.5",
        f"Iref{suffix} vdd{suffix} iref{suffix} 20u",
        f"Rref{suffix} vdd{suffix} iref{suffix} 1meg",
        f"Cref{suffix} vdd{suffix} iref{suffix} 1p",
    ]


def tag(temp_c, vdd):
    return f"{temp_c:g}c_{round(vdd * 1000)}mv"


def block_deck(include_lines):
    lines = ["blocks of flosonic for the frequency model", *include_lines, "",
             "* closed macro, differential test current into xp and out of xn"]
    lines += supply_lines("c")
    lines += [
        "Xclosed vddc 0 irefc xp xn rfoutc flosonic",
        "Xmatchc rfoutc vddc antc lmatch",
        "Rantc antc 0 50",
        "Iz xn xp dc 0 ac 1",
        "",
        "* open loop without the resonator, double injection at ga and gb as in the loop bench",
    ]
    lines += supply_lines("o")
    lines += [
        "Xopen vddo 0 irefo dp dn ga gb pgate pgate rfouto vrego vrego flosonic_open",
        "Xmatcho rfouto vddo anto lmatch",
        "Ranto anto 0 50",
        "Vya ja dn dc 0",
        "Vza ja ka dc 0 ac 0.5",
        "Vxa ka ga dc 0",
        "Vyb jb dp dc 0",
        "Vzb kb jb dc 0 ac 0.5",
        "Vxb kb gb dc 0",
        "Ii jb ja dc 0 ac 0",
        "",
        "* a starting point near the corners' operating points, as in the loop bench, since gmin and source",
        "* stepping failed at ss_hot and ss_cold once the reference input followed vdd",
        ".nodeset v(xclosed.vreg)=0.9 v(xp)=0.72 v(xn)=0.72 v(xclosed.pgate)=0.33 v(xclosed.xopen.refdiode)=0.38",
        "+ v(vrego)=0.9 v(dp)=0.72 v(dn)=0.72 v(pgate)=0.33 v(xopen.refdiode)=0.38",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
    ]
    sweep = f"ac lin {BLOCK_POINTS} {WINDOW_HZ[0]:g} {WINDOW_HZ[1]:g}"
    for temp_c in TEMPERATURES_C:
        lines.append(f"option temp={temp_c:g}")
        for vdd in SUPPLIES_V:
            name = tag(temp_c, vdd)
            lines += [
                f"alter vsupc dc = {vdd:g}",
                f"alter vsupo dc = {vdd:g}",
                "alter @vza[acmag] = 0.5",
                "alter @vzb[acmag] = 0.5",
                "alter @ii[acmag] = 0",
                sweep,
                "let vx_re = real(v(ga)-v(gb))",
                "let vx_im = imag(v(ga)-v(gb))",
                "let vy_re = real(v(dn)-v(dp))",
                "let vy_im = imag(v(dn)-v(dp))",
                "let y_re = real(1/(v(xp)-v(xn)))",
                "let y_im = imag(1/(v(xp)-v(xn)))",
                f"wrdata blocks_{name}_v.txt vx_re vx_im vy_re vy_im y_re y_im",
                "alter @vza[acmag] = 0",
                "alter @vzb[acmag] = 0",
                "alter @ii[acmag] = 1",
                sweep,
                "let ix_re = real(i(vxa)-i(vxb))",
                "let ix_im = imag(i(vxa)-i(vxb))",
                "let iy_re = real(i(vya)-i(vyb))",
                "let iy_im = imag(i(vya)-i(vyb))",
                f"wrdata blocks_{name}_i.txt ix_re ix_im iy_re iy_im",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_blocks(directory, temp_c, vdd):
    """Block frequencies and the circuit's cl, gl and phi there at one temperature and supply."""
    stem = f"blocks_{tag(temp_c, vdd)}"
    f, gain = loop.read_loop(directory, stem, min_rows=3)
    table = read_table(Path(directory) / f"{stem}_v.txt", ["y_re", "y_im"], "frequency", min_rows=3)
    y_closed = table["y_re"] + 1j * table["y_im"]

    # the loop bench's gain is that of negative feedback, and the pair's is positive
    return (f, *circuit_parameters(f, y_closed, -gain))


def loop_deck(include_lines):
    """The loop bench itself, with the configured cells in place of its own includes."""
    bench = (ROOT / "benches" / "loop.sp").read_text().splitlines()
    lines = [bench[0], *include_lines]
    for line in bench[1:]:
        if line.startswith(".include ../cells/"):
            continue
        lines.append(line.replace(".include parts/", f".include {ROOT / 'benches' / 'parts'}/"))
    return "\n".join(lines) + "\n"


def loop_analyses():
    """Analyses that the loop bench runs: its operating point, two at low frequency and two a supply."""
    return 1 + 2 + 2 * (1 + len(loop.SUPPLIES_MV))


def compile_module(directory):
    target = Path(directory) / "flosonic_frequency.osdi"
    run = subprocess.run(["openvaf", str(MODULE), "-o", str(target)], capture_output=True, text=True)
    (Path(directory) / "openvaf.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not target.is_file():
        raise MeasurementError(f"openvaf failed on {MODULE} (exit {run.returncode})")
    return target


def module_deck(osdi, parameters, supplies, temps):
    card = " ".join(f"{name}={value:.15g}" for name, value in parameters.items())
    lines = [
        "flosonic frequency model",
        f".model frequency flosonic_frequency {card}",
        "Vsup vdd 0 1.2",
        "Nmodel vdd freq frequency",
        "",
        ".control",
        f"pre_osdi {osdi}",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
    ]
    for vdd in supplies:
        lines += [
            f"alter vsup dc = {vdd:.15g}",
            f"dc temp {temps[0]:g} {temps[1]:g} {temps[2]:g}",
            "let freq_mhz = v(freq)",
            f"wrdata module_{round(vdd * 1000)}mv.txt freq_mhz",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_module(directory, osdi, parameters, supplies, temps):
    """Frequency in Hz from the compiled module, {supply: (temperatures, frequencies)}."""
    card = {name: parameters[name] for name in module_parameter_names()}
    ngspice(directory, "module", module_deck(osdi, card, supplies, temps), len(supplies))
    count = int(round((temps[1] - temps[0]) / temps[2])) + 1
    results = {}
    for vdd in supplies:
        table = read_table(Path(directory) / f"module_{round(vdd * 1000)}mv.txt", ["freq_mhz"], "temp-sweep", min_rows=1)
        if len(table["temp-sweep"]) != count:
            raise MeasurementError(f"module at {vdd:g} V: {len(table['temp-sweep'])} temperatures, {count} expected")
        results[vdd] = (table["temp-sweep"], table["freq_mhz"] * 1e6)
    return results


def module_parameter_names():
    return [*resonator_parameters(), "vnom", *(name + suffix for name in QUANTITIES for suffix in TERMS)]


def linear_slope(temps, values):
    return float(np.polyfit(np.asarray(temps) - resonator.T_REF_C, values, 1)[0])


def bench():
    corner = setting("SIGNOFF_CORNER")
    corner_vdd = number("SIGNOFF_VDD")
    corner_temp = number("SIGNOFF_TEMP")
    directory = Path(setting("SIGNOFF_DIR"))
    include_lines = includes(setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"))

    # block simulations and the circuit's parameters at the zero-phase frequency
    ngspice(directory, "blocks", block_deck(include_lines), 2 * len(TEMPERATURES_C) * len(SUPPLIES_V))
    points, direct = [], []
    for temp_c in TEMPERATURES_C:
        for vdd in SUPPLIES_V:
            found, values = operating_point(*read_blocks(directory, temp_c, vdd), temp_c)
            points.append((temp_c, vdd, *values))
            direct.append(found)
    parameters = {**resonator_parameters(), **fit(points)}
    fitted = [frequency(parameters, t, v) for t, v, *_ in points]
    fit_ppm = max(abs(a / b - 1) for a, b in zip(fitted, direct)) * 1e6

    # the module, across temperature at the corner supply and at the corner temperature across supply
    osdi = compile_module(directory)
    supplies = sorted({corner_vdd, *(mv / 1000 for mv in loop.SUPPLIES_MV)})
    sweep = run_module(directory, osdi, parameters, [corner_vdd], SWEEP_C)
    temps, freqs = sweep[corner_vdd]
    at_corner = run_module(directory, osdi, parameters, supplies, (corner_temp, corner_temp, 1))
    modelled = {vdd: float(values[1][0]) for vdd, values in at_corner.items()}
    python_ppm = max(abs(modelled[v] / frequency(parameters, corner_temp, v) - 1) for v in supplies) * 1e6
    if python_ppm > 0.01:
        raise MeasurementError(f"module and its Python equations differ by {python_ppm:.3g} ppm")

    # the loop bench on the resonator at the corner temperature, measured as the loop rows are
    ngspice(directory, "loop", loop_deck(include_lines), loop_analyses())
    measured = loop.measure(directory, corner_temp)
    simulated = {mv / 1000: measured[f"zp_freq_{mv}_hz"] for mv in loop.SUPPLIES_MV}
    simulated[corner_vdd] = measured["zp_freq_hz"]
    errors = {vdd: (modelled[vdd] / simulated[vdd] - 1) * 1e6 for vdd in supplies}

    # temperature slope that the circuit adds to the resonator's own
    own = freqs / resonator.scale(temps)
    added = (own / np.interp(resonator.T_REF_C, temps, own) - 1) * 1e6
    values = {name: polynomial(parameters, name, corner_temp, corner_vdd) for name in QUANTITIES}

    figures = {
        "error_ppm": max(abs(e) for e in errors.values()),
        "added_slope_ppm_c": linear_slope(temps, added),
        "added_span_ppm": float(np.max(added) - np.min(added)),
        "fit_ppm": fit_ppm,
        "model_freq_hz": modelled[corner_vdd],
        "loop_freq_hz": simulated[corner_vdd],
        "model_pushing_ppm": (max(modelled.values()) - min(modelled.values())) / np.mean(list(modelled.values())) * 1e6,
        "cl_ff": float(values["cl"]) * 1e15,
        "gl_us": float(values["gl"]) * 1e6,
        "phi_deg": math.degrees(float(values["phi"])),
    }
    record = {
        "corner": corner, "process": os.environ.get("SIGNOFF_PROCESS", ""), "vdd": corner_vdd, "temp": corner_temp,
        "parameters": parameters, "points": [list(map(float, p)) for p in points],
        "errors_ppm": {f"{v:g}": e for v, e in errors.items()},
    }
    (directory / "model_parameters.json").write_text(json.dumps(record, indent=1) + "\n")
    return figures


def read_parameters(path):
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    parameters = record.get("parameters") if isinstance(record, dict) else None
    if not isinstance(parameters, dict) or not isinstance(record.get("corner"), str):
        raise MeasurementError(f"{path}: no corner or parameters")
    missing = [name for name in module_parameter_names() if name not in parameters]
    if missing:
        raise MeasurementError(f"{path}: no parameter {missing[0]}")
    for name in module_parameter_names():
        value = parameters[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{path}: parameter {name} is {value!r}")
    return record["corner"], parameters


def record(runs, output, corners=("tt", "ss_hot", "ss_cold", "ff_cold")):
    found = {}
    for path in sorted(Path(runs).rglob("model_parameters.json")):
        corner, parameters = read_parameters(path)
        if corner in found:
            raise MeasurementError(f"{path}: a second parameter file for corner {corner}")
        found[corner] = parameters
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise MeasurementError(f"{runs}: no parameter file for {', '.join(missing)}")

    rows = []
    with tempfile.TemporaryDirectory() as work:
        osdi = compile_module(work)
        for corner in corners:
            results = run_module(work, osdi, found[corner], RECORD_SUPPLIES_V, SWEEP_C)
            for vdd, (temps, freqs) in results.items():
                for temp_c, freq in zip(temps, freqs):
                    fp = resonator.band(temp_c)[1]
                    rows.append((corner, f"{vdd:.2f}", f"{temp_c:g}", f"{freq:.6f}", f"{(freq / fp - 1) * 1e6:.3f}"))

    with open(output, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "vdd_v", "temp_c", "freq_hz", "ppm_from_fp"])
        writer.writerows(rows)
    return len(rows)


def main(argv=None):
    top = argparse.ArgumentParser(prog="python3 -m flosonic.model", description="Frequency model of the Flosonic loop.")
    commands = top.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="signoff command bench at the corner in SIGNOFF_CORNER")
    recorder = commands.add_parser("record", help="frequency against temperature and supply at the four corners")
    recorder.add_argument("runs", help="folder holding the model bench's runs")
    recorder.add_argument("output", help="CSV file to write")
    arguments = top.parse_args(argv)

    if arguments.command == "bench":
        return report("flosonic.model bench", bench)
    try:
        count = record(arguments.runs, arguments.output)
    except (MeasurementError, OSError) as error:
        print(f"flosonic.model record: {error}", file=sys.stderr)
        return 1
    print(f"wrote {count} rows to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
