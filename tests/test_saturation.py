import pytest

from flosonic import saturation
from flosonic.data import MeasurementError

CELLS = """.subckt top vdd vss a
Xinner vdd vss a inner
XR1 a vss vss rppd w=1u l=2u
.ends
.subckt inner vdd vss a
* a comment
XM1 a a vss vss sg13_lv_nmos w=1u l=1u ng=1
XM2 a a vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XC1 a vss cap_cmim w=5u l=5u
.ends
"""


def write_log(path, margins, gds=0.31):
    lines = ["Circuit: probe", "Doing analysis at TEMP = 25"]
    lines += [f"margin_{name}_mv = {value}" for name, value in margins.items()]
    lines.append(f"pass_gds_ms = {gds}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_devices_follow_the_hierarchy(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    assert saturation.devices([cells], "top") == [("xdut.xinner.xm1", "sg13_lv_nmos"), ("xdut.xinner.xm2", "sg13_lv_pmos")]


def test_unknown_device_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS.replace("rppd", "nokit_res"))
    with pytest.raises(MeasurementError, match="XR1 is a nokit_res"):
        saturation.devices([cells], "top")


def test_probe_lines_give_millivolts_above_saturation():
    lines = saturation.probe_lines([("xdut.xinner.xm1", "sg13_lv_nmos")])
    assert lines == ["let margin = 1000*(@n.xdut.xinner.xm1.nsg13_lv_nmos[vds]-@n.xdut.xinner.xm1.nsg13_lv_nmos[vdss])",
                     'echo "margin_xinner_xm1_mv = $&margin"']


@pytest.mark.parametrize("first, second", [(120.0, -30.0), (-30.0, 120.0)])
def test_table_puts_the_smallest_margin_first(tmp_path, first, second):
    hot = write_log(tmp_path / "hot.log", {"xa": first, "xb": 80.0})
    cold = write_log(tmp_path / "cold.log", {"xa": 200.0, "xb": second}, gds=0.86)
    text = saturation.table([("hot", hot), ("cold", cold)], ["xa", "xb"])
    rows = [line for line in text.splitlines() if line.startswith("| x")]
    assert rows[0].startswith("| xa" if first < second else "| xb")
    assert "-30 *" in text
    assert "| pass output conductance, mS | 0.31 | 0.86 |" in text
    assert "1 of 2 devices are under 50 mV" in text


def test_missing_device_fails(tmp_path):
    log = write_log(tmp_path / "run.log", {"xa": 100.0})
    with pytest.raises(MeasurementError, match="no margin for xb"):
        saturation.table([("tt", log)], ["xa", "xb"])


def test_garbled_margin_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("margin_xa_mv = 1.2x3\npass_gds_ms = 0.3\n")
    with pytest.raises(MeasurementError, match="margin of xa is '1.2x3'"):
        saturation.read_margins(log)


def test_log_without_margins_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Error: no such vector\n")
    with pytest.raises(MeasurementError, match="no margins"):
        saturation.read_margins(log)


def test_log_without_pass_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("margin_xa_mv = 12\n")
    with pytest.raises(MeasurementError, match="no pass conductance"):
        saturation.table([("tt", log)], ["xa"])
