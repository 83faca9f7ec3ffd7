import numpy as np
import pytest
from scipy.optimize import brentq
from test_data import corrupt
from test_loop import write_loop

from flosonic import cmfb
from flosonic.data import MeasurementError

SWEEP = np.logspace(0, 9, 181)


def poles(f, dc, *corners):
    gain = dc * np.ones_like(f, dtype=complex)
    for corner in corners:
        gain = gain / (1 + 1j * f / corner)
    return gain


def expected(dc, *corners):
    unity = brentq(lambda f: abs(poles(np.array([f]), dc, *corners)[0]) - 1, 1, 1e10)
    margin = 180 - sum(np.degrees(np.arctan(unity / corner)) for corner in corners)
    return unity, margin


@pytest.mark.parametrize("corners", [(50e3, 30e6), (20e3, 200e6, 400e6)])
def test_margins_of_stable_loop(corners):
    unity, margin = expected(300, *corners)
    figures = cmfb.margins(SWEEP, poles(SWEEP, 300, *corners))
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["unity_hz"] == pytest.approx(unity, rel=0.01)
    assert figures["dc_gain_db"] == pytest.approx(20 * np.log10(300), abs=0.01)


def test_margin_past_180_degrees_is_negative():
    unity, margin = expected(1000, 10e3, 2e6, 2e6)
    assert margin < -10
    figures = cmfb.margins(SWEEP, poles(SWEEP, 1000, 10e3, 2e6, 2e6))
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.5)


def test_positive_feedback_fails():
    with pytest.raises(MeasurementError, match="not negative feedback"):
        cmfb.margins(SWEEP, -poles(SWEEP, 300, 50e3, 30e6))


def test_gain_starting_below_one_fails():
    with pytest.raises(MeasurementError, match="starts below 1"):
        cmfb.margins(SWEEP, poles(SWEEP, 0.5, 50e3))


def test_gain_never_reaching_one_fails():
    with pytest.raises(MeasurementError, match="never falls to 1"):
        cmfb.margins(SWEEP, poles(SWEEP, 1e6, 1e3) + 2)


def test_measure(tmp_path):
    write_loop(tmp_path, "cmfb", SWEEP, poles(SWEEP, 300, 50e3, 30e6))
    unity, margin = expected(300, 50e3, 30e6)
    figures = cmfb.measure(tmp_path)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["unity_hz"] == pytest.approx(unity, rel=0.01)


@pytest.mark.parametrize("how, stem, column", [("missing", "cmfb_i", None), ("column", "cmfb_v", "vy_re"), ("garbled", "cmfb_i", None), ("nan", "cmfb_v", "vx_im")])
def test_broken_file_fails(tmp_path, how, stem, column):
    write_loop(tmp_path, "cmfb", SWEEP, poles(SWEEP, 300, 50e3, 30e6))
    corrupt(tmp_path / f"{stem}.txt", how, column)
    with pytest.raises(MeasurementError):
        cmfb.measure(tmp_path)
