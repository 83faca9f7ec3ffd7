import numpy as np
import pytest
from test_cmfb import SWEEP, expected, poles
from test_data import write_table
from test_loop import write_loop

from flosonic import regulator
from flosonic.data import MeasurementError

RIPPLE_SWEEP = np.logspace(6, 8, 41)


def first_order(f, dc, corner):
    """Rail ripple of a loop whose rejection ends at corner: dc at low frequency, rising to 1."""
    return (dc + 1j * f / corner) / (1 + 1j * f / corner)


def write_ripple(directory, f, rail, gate, supply=1.0):
    supply = supply * np.ones_like(f, dtype=complex)
    rail = rail * supply
    gate = gate * supply
    write_table(directory / "regulator_ripple.txt", {
        "frequency": f, "vreg_re": rail.real, "vreg_im": rail.imag, "vdd_re": supply.real, "vdd_im": supply.imag,
        "gs_re": gate.real, "gs_im": gate.imag,
    })


def write_run(directory):
    write_loop(directory, "regulator", SWEEP, poles(SWEEP, 30, 1e6, 200e6))
    write_ripple(directory, RIPPLE_SWEEP, first_order(RIPPLE_SWEEP, 0.05, 20e6), 0.1 * np.ones(len(RIPPLE_SWEEP)))


def test_ripple_of_known_transfer(tmp_path):
    write_run(tmp_path)
    figures = regulator.measure(tmp_path)
    for mhz in (3, 10, 30):
        known = abs(first_order(mhz * 1e6, 0.05, 20e6))
        assert figures[f"ripple_{mhz}mhz"] == pytest.approx(known, rel=0.01)
        assert figures[f"gate_ripple_{mhz}mhz"] == pytest.approx(0.1, rel=1e-6)
    assert figures["ripple_3mhz"] < figures["ripple_10mhz"] < figures["ripple_30mhz"]


def test_ripple_is_relative_to_the_supply(tmp_path):
    # a supply at twice the amplitude with the rail at twice the amplitude is the same share
    write_loop(tmp_path, "regulator", SWEEP, poles(SWEEP, 30, 1e6, 200e6))
    write_ripple(tmp_path, RIPPLE_SWEEP, first_order(RIPPLE_SWEEP, 0.05, 20e6), 0.1, supply=2.0)
    figures = regulator.measure(tmp_path)
    assert figures["ripple_10mhz"] == pytest.approx(abs(first_order(10e6, 0.05, 20e6)), rel=0.01)


def test_phase_margin_of_known_loop(tmp_path):
    write_run(tmp_path)
    unity, margin = expected(30, 1e6, 200e6)
    figures = regulator.measure(tmp_path)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["unity_hz"] == pytest.approx(unity, rel=0.01)


def test_loads_are_measured_apart(tmp_path):
    write_loop(tmp_path, "regulator_light", SWEEP, poles(SWEEP, 300, 50e3, 30e6))
    write_loop(tmp_path, "regulator_full", SWEEP, poles(SWEEP, 30, 1e6, 200e6))
    figures = regulator.measure_loads(tmp_path)
    assert figures["light_phase_margin_deg"] == pytest.approx(expected(300, 50e3, 30e6)[1], abs=0.3)
    assert figures["full_phase_margin_deg"] == pytest.approx(expected(30, 1e6, 200e6)[1], abs=0.3)


def test_positive_feedback_names_the_load(tmp_path):
    write_loop(tmp_path, "regulator_light", SWEEP, -poles(SWEEP, 300, 50e3, 30e6))
    write_loop(tmp_path, "regulator_full", SWEEP, poles(SWEEP, 30, 1e6, 200e6))
    with pytest.raises(MeasurementError, match="light load.*not negative feedback"):
        regulator.measure_loads(tmp_path)


def test_ripple_outside_the_sweep_fails(tmp_path):
    write_loop(tmp_path, "regulator", SWEEP, poles(SWEEP, 30, 1e6, 200e6))
    short = np.logspace(6, 7.3, 21)
    write_ripple(tmp_path, short, first_order(short, 0.05, 20e6), 0.1)
    with pytest.raises(MeasurementError, match="30 MHz lies outside"):
        regulator.measure(tmp_path)


def test_missing_supply_ripple_fails(tmp_path):
    write_run(tmp_path)
    write_ripple(tmp_path, RIPPLE_SWEEP, first_order(RIPPLE_SWEEP, 0.05, 20e6), 0.1, supply=0.0)
    with pytest.raises(MeasurementError, match="no ripple on the supply"):
        regulator.measure(tmp_path)


@pytest.mark.parametrize("case", ["regulator_ripple_garbled.txt", "regulator_ripple_no_gate.txt"])
def test_broken_ripple_table_fails(tmp_path, case):
    from test_data import CASES
    write_loop(tmp_path, "regulator", SWEEP, poles(SWEEP, 30, 1e6, 200e6))
    (tmp_path / "regulator_ripple.txt").write_text((CASES / case).read_text())
    with pytest.raises(MeasurementError):
        regulator.measure(tmp_path)


def test_missing_loop_fails(tmp_path):
    write_ripple(tmp_path, RIPPLE_SWEEP, first_order(RIPPLE_SWEEP, 0.05, 20e6), 0.1)
    with pytest.raises(MeasurementError, match="no such file"):
        regulator.measure(tmp_path)
