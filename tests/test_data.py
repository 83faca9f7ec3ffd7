import shutil
from pathlib import Path

import numpy as np
import pytest

from flosonic.data import MeasurementError, read_table, temperature

CASES = Path(__file__).parent / "cases"


def write_table(path, columns):
    """A table laid out as ngspice wrdata writes it with wr_vecnames and numdgt=10."""
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    header = "".join(f" {name:<17}" for name in names)
    np.savetxt(path, rows, fmt="% .10e", delimiter=" ", header=header, comments="")


def corrupt(path, how, column=None):
    """Break a written table: remove it, drop a column, garble a number or put in a NaN."""
    path = Path(path)
    if how == "missing":
        path.unlink()
        return
    lines = path.read_text().splitlines()
    header = lines[0].split()
    middle = len(lines) // 2
    if how == "column":
        keep = [k for k, name in enumerate(header) if name != column]
        lines = [" ".join(line.split()[k] for k in keep) for line in lines]
    elif how == "garbled":
        fields = lines[middle].split()
        fields[1] = fields[1].replace("e", "x")
        lines[middle] = " ".join(fields)
    elif how == "nan":
        fields = lines[middle].split()
        fields[header.index(column)] = "nan"
        lines[middle] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


BROKEN = ["missing", "column", "garbled", "nan"]


def test_reads_columns_by_name(tmp_path):
    path = tmp_path / "steady.txt"
    write_table(path, {"time": [0, 1e-11, 2e-11], "idd": [1e-3, 2e-3, 3e-3], "vd": [0.5, -0.25, 0.125]})
    table = read_table(path, ["vd", "idd"], "time")
    assert table["vd"] == pytest.approx([0.5, -0.25, 0.125])
    assert table["idd"] == pytest.approx([1e-3, 2e-3, 3e-3])
    assert table["time"] == pytest.approx([0, 1e-11, 2e-11])


@pytest.mark.parametrize("how", BROKEN)
def test_broken_table_fails(tmp_path, how):
    path = tmp_path / "steady.txt"
    write_table(path, {"time": np.arange(6) * 1e-11, "vd": np.linspace(0, 1, 6)})
    corrupt(path, how, "vd")
    with pytest.raises(MeasurementError):
        read_table(path, ["vd"], "time")


@pytest.mark.parametrize("case, names, scale, message", [
    ("steady_truncated.txt", ["vd"], "time", "line 6: 3 fields"),
    ("ramp_garbled.txt", ["vd"], "time", "line 4: '2.3000000000e-0G'"),
    ("cmfb_v_complex.txt", ["vx_re"], "frequency", "no column 'vx_re'"),
    ("loop_lf_i_nan.txt", ["ix_re"], "frequency", "line 4: ix_re is nan"),
    ("ripple_header_only.txt", ["vload"], "time", "0 data rows"),
    ("ripple_empty.txt", ["vload"], "time", "empty"),
    ("steady_time_reversed.txt", ["vd"], "time", "line 5: time does not increase"),
])
def test_hand_made_cases_fail(tmp_path, case, names, scale, message):
    path = tmp_path / case
    shutil.copy(CASES / case, path)
    with pytest.raises(MeasurementError, match=message):
        read_table(path, names, scale)


def test_wrong_scale_fails(tmp_path):
    path = tmp_path / "cmfb_v.txt"
    write_table(path, {"time": [0, 1, 2], "vx_re": [1, 2, 3]})
    with pytest.raises(MeasurementError, match="not 'frequency'"):
        read_table(path, ["vx_re"], "frequency")


def test_too_few_rows_fail(tmp_path):
    path = tmp_path / "ramp.txt"
    write_table(path, {"time": [0, 1e-11], "vd": [0, 1]})
    with pytest.raises(MeasurementError, match="2 data rows"):
        read_table(path, ["vd"], "time", min_rows=3)


def test_temperature(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert temperature() == -40.0
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(MeasurementError, match="not a number"):
        temperature()
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(MeasurementError, match="SIGNOFF_TEMP is not set"):
        temperature()


def test_number_header_fails(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text(" 0.0 1.0\n 1.0 2.0\n 2.0 3.0\n")
    with pytest.raises(MeasurementError, match="no header line"):
        read_table(path, ["vd"], "time")
