import numpy as np
import pytest
from test_data import BROKEN, corrupt, write_table
from test_waveform import timebase

from flosonic import buffer
from flosonic.data import MeasurementError

F_DRIVE = 407.6e6


def record(t, load=0.1, drive=0.5, settle=0.0):
    w = 2 * np.pi * F_DRIVE
    vd = drive * np.sin(w * t) + 0.05 * drive * np.sin(3 * w * t)
    envelope = 1 - settle * np.exp(-t / 20e-9)
    vload = 0.02 + load * envelope * np.sin(w * t - 2.1) + 0.3 * load * np.sin(2 * w * t + 0.5)
    return {"time": t, "vd": vd, "vload": vload}


@pytest.mark.parametrize("load", [0.1, 0.05])
def test_known_power(load):
    table = record(timebase(90e-9, 5e-12, 12e-12), load)
    figures = buffer.output(table["time"], table["vd"], table["vload"])
    assert figures["f_hz"] == pytest.approx(F_DRIVE, rel=1e-6)
    assert figures["vin_peak_v"] == pytest.approx(0.5, rel=1e-3)
    assert figures["vload_peak_v"] == pytest.approx(load, rel=1e-3)
    assert figures["pout_dbm"] == pytest.approx(10 * np.log10(load**2 / 100 / 1e-3), abs=0.01)


def test_unsettled_load_fails():
    table = record(timebase(90e-9, 5e-12, 12e-12), settle=0.5)
    with pytest.raises(MeasurementError, match="not settled"):
        buffer.output(table["time"], table["vd"], table["vload"])


def test_dead_output_fails():
    table = record(timebase(90e-9, 5e-12, 12e-12), load=0.2e-3)
    with pytest.raises(MeasurementError, match="no carrier"):
        buffer.output(table["time"], table["vd"], table["vload"])


def test_short_record_fails():
    table = record(timebase(60e-9, 5e-12, 12e-12))
    with pytest.raises(MeasurementError, match="no carrier"):
        buffer.output(table["time"], table["vd"], table["vload"])


def test_from_file(tmp_path):
    write_table(tmp_path / "buffer.txt", record(timebase(90e-9, 5e-12, 12e-12), 0.05))
    assert buffer.measure(tmp_path)["pout_dbm"] == pytest.approx(10 * np.log10(0.05**2 / 100 / 1e-3), abs=0.01)
    assert buffer.main(["--dir", str(tmp_path)]) == 0


@pytest.mark.parametrize("how, column", [(how, "vload") for how in BROKEN] + [("column", "vd")])
def test_broken_file_fails(tmp_path, how, column):
    write_table(tmp_path / "buffer.txt", record(timebase(90e-9, 5e-12, 12e-12)))
    corrupt(tmp_path / "buffer.txt", how, column)
    with pytest.raises(MeasurementError):
        buffer.measure(tmp_path)
    assert buffer.main(["--dir", str(tmp_path)]) == 1
