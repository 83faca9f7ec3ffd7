import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from test_data import write_table
from test_loop import write_bench, write_loop
from test_regulator import write_run as write_regulator
from test_waveform import rail, ripple_record, short_ramp, steady_record, timebase

from flosonic import post, waveform

ROOT = Path(__file__).resolve().parent.parent
LINE = re.compile(r"([a-z_][a-z0-9_]*) = (\S+)")


def figures(text):
    found = {}
    for line in text.splitlines():
        match = LINE.fullmatch(line)
        assert match, f"unparsed output line '{line}'"
        found[match[1]] = float(match[2])
    return found


def run(arguments, directory, temp="25"):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(directory)
    if temp is not None:
        environment["SIGNOFF_TEMP"] = temp
    return subprocess.run([sys.executable, "-m", "flosonic.post", *arguments], cwd=ROOT, env=environment, capture_output=True, text=True)


def test_command_line(tmp_path):
    write_table(tmp_path / "steady.txt", steady_record(timebase(0.3e-6, 8e-12, 12e-12)))
    done = run(["steady"], tmp_path)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert set(values) == {"f_hz", "band", "vd_peak_v", "pout_dbm", "idd_ma", "envelope_rate_per_us"}
    assert values["idd_ma"] == pytest.approx(1.12, rel=1e-3)


@pytest.mark.parametrize("temp, message", [(None, "SIGNOFF_TEMP is not set"), ("25", "steady.txt: no such file")])
def test_command_line_failure(tmp_path, temp, message):
    if temp is None:
        write_table(tmp_path / "steady.txt", steady_record(timebase(0.3e-6, 8e-12, 12e-12)))
    done = run(["steady"], tmp_path, temp)
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1
    assert message in done.stderr


def test_command_line_ring_down_fails(tmp_path):
    record = steady_record(timebase(0.3e-6, 8e-12, 12e-12))
    record["vd"] = record["vd"] * np.exp(-record["time"] / 2.33e-6)
    write_table(tmp_path / "steady.txt", record)
    done = run(["steady"], tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "steady: envelope decays at -0.429" in done.stderr


def test_every_bench_prints_its_names(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    write_bench(tmp_path)
    f = np.logspace(0, 9, 181)
    write_loop(tmp_path, "cmfb", f, 300 / ((1 + 1j * f / 50e3) * (1 + 1j * f / 30e6)))
    write_regulator(tmp_path)
    write_loop(tmp_path, "regulator_light", f, 300 / ((1 + 1j * f / 50e3) * (1 + 1j * f / 30e6)))
    write_loop(tmp_path, "regulator_full", f, 300 / ((1 + 1j * f / 50e3) * (1 + 1j * f / 30e6)))
    t = timebase(2.2e-6, 20e-12, 30e-12)
    write_table(tmp_path / "ramp.txt", {"time": t, "vd": short_ramp(t), "vreg": rail(t, settle=0.2e-6)})
    write_table(tmp_path / "ripple.txt", ripple_record(timebase(1.2e-6, 15e-12, 25e-12), -55, -62))
    write_table(tmp_path / "steady.txt", steady_record(timebase(0.3e-6, 8e-12, 12e-12)))

    supplies = [f"zp_freq_{mv}_hz" for mv in (1080, 1140, 1200, 1260, 1320)]
    expected = {
        "loop": ["lf_gain_db", "zp_freq_hz", "zp_gain_db", "zp_band", *supplies, "pushing_ppm"],
        "cmfb": ["phase_margin_deg", "unity_hz", "dc_gain_db"],
        "regulator": ["phase_margin_deg", "unity_hz", "dc_gain_db", *[f"{kind}_{mhz}mhz" for mhz in (3, 10, 30) for kind in ("ripple", "gate_ripple")]],
        "regulator_load": [f"{share}_{name}" for share in ("light", "full") for name in ("phase_margin_deg", "unity_hz", "dc_gain_db")],
        "ramp": ["growth", "env_ref_v", "env_end_v", "vreg_settle_us", "vreg_final_v"],
        "ripple": ["f_hz", "spur_dbc", "spur_low_dbc", "spur_high_dbc", "cm_ripple_mv", "envelope_rate_per_us"],
        "steady": ["f_hz", "band", "vd_peak_v", "pout_dbm", "idd_ma", "envelope_rate_per_us"],
    }
    options = {"ramp": ["--ramp-end", "0.2e-6", "--ref-delay", "0.1e-6"], "ripple": ["--from", "0.2e-6"]}
    for bench, names in expected.items():
        assert post.main([bench, "--dir", str(tmp_path), *options.get(bench, [])]) == 0
        assert list(figures(capsys.readouterr().out)) == names


def test_defaults(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/run/here")
    arguments = post.parser().parse_args(["ripple"])
    assert (arguments.dir, arguments.start, arguments.ripple_hz) == ("/run/here", 5e-6, 10e6)
    arguments = post.parser().parse_args(["ramp"])
    assert (arguments.ramp_end, arguments.ref_delay) == (1e-6, 0.5e-6)
    monkeypatch.delenv("SIGNOFF_DIR")
    assert post.parser().parse_args(["cmfb"]).dir == "."


def test_nan_figure_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(waveform, "measure_ripple", lambda *arguments: {"f_hz": 4e8, "spur_dbc": math.nan})
    assert post.main(["ripple", "--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "spur_dbc is nan" in captured.err
