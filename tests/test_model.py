import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq
from test_data import BROKEN, corrupt, write_table
from test_loop import injections

from flosonic import model, resonator
from flosonic.data import MeasurementError

RESONATOR = model.resonator_parameters()


def pair(w, gm=5e-3, chp=1.5e-12):
    """Transconductance of the pair with split sources, leading by atan(gm/(2 w chp))."""
    return 1 / (2 / gm + 1 / (1j * w * chp))


def passive(w, cl=0.35e-12, gl=120e-6):
    return gl + 1j * w * cl


def resonator_admittance(w, temp_c):
    lm = model.motional_inductance(RESONATOR["lm"], temp_c)
    motional = RESONATOR["rm"] + 1j * (w * lm - 1 / (w * RESONATOR["cm"]))
    return 1j * w * RESONATOR["c0"] + 1 / motional


def searched(temp_c, **circuit):
    """Zero phase of Gm/(Y_pass + Y_res) by a plain root search between the two resonances."""
    fs, fp = resonator.band(temp_c)

    def phase(f):
        w = 2 * math.pi * f
        gm = pair(w, **{k: v for k, v in circuit.items() if k in ("gm", "chp")})
        y_pass = passive(w, **{k: v for k, v in circuit.items() if k in ("cl", "gl")})
        return np.angle(gm / (y_pass + resonator_admittance(w, temp_c)))

    return brentq(phase, (fs + fp) / 2, fp + 0.3e6, xtol=1e-6, rtol=1e-15)


def solved(temp_c, **circuit):
    lm = float(model.motional_inductance(RESONATOR["lm"], temp_c))

    def parts(w):
        w = 2 * math.pi * 407e6 if w is None else w
        y_pass = passive(w, **{k: v for k, v in circuit.items() if k in ("cl", "gl")})
        gm = pair(w, **{k: v for k, v in circuit.items() if k in ("gm", "chp")})
        return y_pass.imag / w, y_pass.real, np.angle(gm)

    return model.solve(lm, RESONATOR["cm"], RESONATOR["rm"], RESONATOR["c0"], parts)


@pytest.mark.parametrize("temp_c", [-40, 25, 120])
@pytest.mark.parametrize("circuit", [{}, {"gm": 12e-3, "chp": 1.2e-12}, {"cl": 0.25e-12, "gl": 400e-6}])
def test_solver_matches_phase_search(temp_c, circuit):
    assert solved(temp_c, **circuit) == pytest.approx(searched(temp_c, **circuit), rel=1e-9)


def test_phase_lead_raises_frequency():
    # about 4 ppm a degree near 30 degrees, so a lost or reversed lead is far outside the tolerance above
    lead = solved(25)
    lm = float(model.motional_inductance(RESONATOR["lm"], 25))
    none = model.solve(lm, RESONATOR["cm"], RESONATOR["rm"], RESONATOR["c0"], lambda w: (0.35e-12, 120e-6, 0.0))
    assert 60 < (lead / none - 1) * 1e6 < 200


def test_lossless_circuit_gives_loaded_parallel_resonance():
    cl = 0.3e-12
    found = model.solve(RESONATOR["lm"], RESONATOR["cm"], 0.0, RESONATOR["c0"], lambda w: (cl, 0.0, 0.0))
    fs = resonator.band(25)[0]
    assert found == pytest.approx(fs * math.sqrt(1 + RESONATOR["cm"] / (RESONATOR["c0"] + cl)), rel=1e-12)


def test_block_parameters_from_closed_and_open_loop():
    f = np.linspace(400e6, 410.5e6, 8)
    w = 2 * math.pi * f
    y_pass, gm = passive(w, 0.41e-12, 350e-6), pair(w)
    cl, gl, phi = model.circuit_parameters(f, y_pass - gm, gm / y_pass)
    assert cl == pytest.approx(np.full(8, 0.41e-12), rel=1e-12)
    assert gl == pytest.approx(np.full(8, 350e-6), rel=1e-12)
    assert phi == pytest.approx(np.arctan(5e-3 / (2 * w * 1.5e-12)), rel=1e-12)


def write_blocks(directory, temp_c, vdd, f, y_pass, gm):
    """Block tables as the bench writes them, the open loop as a negative-feedback injection result."""
    stem = directory / f"blocks_{model.tag(temp_c, vdd)}"
    vx, vy, ix, iy = injections(f, -gm / y_pass)
    y = y_pass - gm
    write_table(f"{stem}_v.txt", {"frequency": f, "vx_re": vx.real, "vx_im": vx.imag, "vy_re": vy.real,
                                  "vy_im": vy.imag, "y_re": y.real, "y_im": y.imag})
    write_table(f"{stem}_i.txt", {"frequency": f, "ix_re": ix.real, "ix_im": ix.imag, "iy_re": iy.real, "iy_im": iy.imag})


def test_read_blocks_keeps_the_signs(tmp_path):
    f = np.linspace(400e6, 410.5e6, 8)
    w = 2 * math.pi * f
    write_blocks(tmp_path, 60, 1.32, f, passive(w, 0.41e-12, 350e-6), pair(w))
    frequencies, cl, gl, phi = model.read_blocks(tmp_path, 60, 1.32)
    assert frequencies == pytest.approx(f)
    assert cl == pytest.approx(np.full(8, 0.41e-12), rel=1e-6)
    assert gl == pytest.approx(np.full(8, 350e-6), rel=1e-6)
    assert phi == pytest.approx(np.arctan(5e-3 / (2 * w * 1.5e-12)), rel=1e-6)


def test_operating_point_matches_phase_search(tmp_path):
    f = np.linspace(400e6, 410.5e6, 8)
    w = 2 * math.pi * f
    write_blocks(tmp_path, -40, 1.08, f, passive(w), pair(w))
    found, (cl, gl, phi) = model.operating_point(*model.read_blocks(tmp_path, -40, 1.08), -40)
    assert found == pytest.approx(searched(-40), rel=2e-9)
    assert math.degrees(phi) == pytest.approx(math.degrees(np.angle(pair(2 * math.pi * found))), abs=1e-4)


@pytest.mark.parametrize("how", BROKEN)
def test_broken_block_table_fails(tmp_path, how):
    f = np.linspace(400e6, 410.5e6, 8)
    w = 2 * math.pi * f
    write_blocks(tmp_path, 10, 1.2, f, passive(w), pair(w))
    corrupt(tmp_path / f"blocks_{model.tag(10, 1.2)}_v.txt", how, "y_im")
    with pytest.raises(MeasurementError):
        model.read_blocks(tmp_path, 10, 1.2)


def known_parameters():
    """Resonator with a circuit of about the size of the core's, every term of the fit in use."""
    parameters = {**RESONATOR, "vnom": 1.2}
    circuit = {
        "cl": (0.43e-12, 2e-16, -3e-18, 4e-20, -8e-15, 5e-15, 1e-16),
        "gl": (350e-6, 2e-7, 3e-9, -1e-11, -1.2e-4, 3e-5, -4e-7),
        "phi": (0.55, -3e-4, -2e-7, 1e-9, 0.03, -0.01, 2e-4),
    }
    for name, values in circuit.items():
        parameters.update({name + suffix: value for suffix, value in zip(model.TERMS, values)})
    return parameters


def grid_points(parameters):
    return [(t, v, *(float(model.polynomial(parameters, name, t, v)) for name in model.QUANTITIES))
            for t in model.TEMPERATURES_C for v in model.SUPPLIES_V]


def test_fit_recovers_polynomials():
    parameters = known_parameters()
    fitted = model.fit(grid_points(parameters))
    for name, value in fitted.items():
        assert value == pytest.approx(parameters[name], rel=1e-6)


def test_fit_refuses_bad_points():
    points = grid_points(known_parameters())
    with pytest.raises(MeasurementError):
        model.fit(points[:5])
    points[4] = (points[4][0], points[4][1], math.nan, *points[4][3:])
    with pytest.raises(MeasurementError):
        model.fit(points)
    with pytest.raises(MeasurementError):
        model.fit([row[:4] for row in grid_points(known_parameters())])


def test_module_matches_equations(tmp_path):
    parameters = known_parameters()
    osdi = model.compile_module(tmp_path)
    results = model.run_module(tmp_path, osdi, parameters, [1.08, 1.32], (-40, 120, 40))
    for vdd, (temps, freqs) in results.items():
        assert temps == pytest.approx([-40, 0, 40, 80, 120])
        expected = [model.frequency(parameters, t, vdd) for t in temps]
        assert freqs == pytest.approx(expected, rel=1e-11)


def write_parameters(path, corner, parameters):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"corner": corner, "parameters": parameters}))


def test_record_writes_every_corner(tmp_path):
    parameters = known_parameters()
    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold"):
        write_parameters(tmp_path / "runs" / corner / "model_parameters.json", corner, parameters)
    output = tmp_path / "model.csv"
    assert model.record(tmp_path / "runs", output) == 4 * 3 * 33
    rows = output.read_text().splitlines()
    assert rows[0] == "corner,vdd_v,temp_c,freq_hz,ppm_from_fp"
    corner, vdd, temp_c, freq, ppm = rows[1].split(",")
    assert (corner, vdd, temp_c) == ("tt", "1.08", "-40")
    assert float(freq) == pytest.approx(model.frequency(parameters, -40, 1.08), rel=1e-11)
    assert float(ppm) == pytest.approx((float(freq) / resonator.band(-40)[1] - 1) * 1e6, abs=1e-3)


def test_record_needs_four_corners(tmp_path):
    for corner in ("tt", "ss_hot", "ss_cold"):
        write_parameters(tmp_path / corner / "model_parameters.json", corner, known_parameters())
    with pytest.raises(MeasurementError, match="ff_cold"):
        model.record(tmp_path, tmp_path / "model.csv")


@pytest.mark.parametrize("how", ["garbled", "missing", "nan", "text"])
def test_broken_parameter_file_fails(tmp_path, how):
    path = tmp_path / "model_parameters.json"
    parameters = known_parameters()
    if how == "missing":
        del parameters["phi_tv"]
    if how == "nan":
        parameters["cl_t"] = math.nan
    if how == "text":
        parameters["gl"] = "350u"
    write_parameters(path, "tt", parameters)
    if how == "garbled":
        path.write_text(path.read_text()[:-20])
    with pytest.raises(MeasurementError):
        model.read_parameters(path)


def test_bench_needs_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main(["bench"]) == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err


def test_ngspice_counts_finished_analyses(tmp_path):
    deck = "divider\nV1 a 0 dc 1 ac 1\nR1 a b 1k\nR2 b 0 1k\n.control\nac lin 3 1 10\nac lin 3 1 10\n.endc\n.end\n"
    model.ngspice(tmp_path, "divider", deck, 2)
    with pytest.raises(MeasurementError, match="2 of 3"):
        model.ngspice(tmp_path, "divider", deck, 3)


def test_ngspice_refuses_failed_operating_point(tmp_path):
    deck = "floating\nI1 0 a dc 1 ac 1\nC1 a 0 1p\n.control\nac lin 3 1 10\n.endc\n.end\n"
    with pytest.raises(MeasurementError, match="ngspice on"):
        model.ngspice(tmp_path, "floating", deck, 1)


def test_includes_only_the_cells_missing_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.SUBCKT flosonic_open vdd vss iref xp xn ga gb pgate_ota pgate rfout vsense vreg\n.ends\n")
    lines = model.includes(tmp_path / "header.spice", netlist)
    included = [Path(line.split()[1]).stem for line in lines]
    assert included[:2] == ["header", "cells"]
    assert "flosonic_open" not in included
    assert {"flosonic", "flosonic_core", "flosonic_bias", "flosonic_cmfb", "flosonic_buffer", "lmatch"} <= set(included)
