from pathlib import Path

import pytest

from flosonic import temperature
from flosonic.data import MeasurementError

CASES = Path(__file__).parent / "cases"
TEMPERATURES = [-40.0, 25.0, 120.0]
OSCILLATION = {-40.0: 409.0e6, 25.0: 407.0e6, 120.0: 404.0e6}
BAND = {-40.0: 0.9586, 25.0: 0.9581, 120.0: 0.9572}


def write_runs(folder, frequencies=OSCILLATION, corner="tt"):
    for temp_c, f in frequencies.items():
        run = folder / f"{corner}_temp_{temp_c}"
        run.mkdir(parents=True, exist_ok=True)
        (run / "post.log").write_text(f"f_hz = {f!r}\nband = {BAND[temp_c]!r}\nidd_ma = 1.3\n")
    return folder


def write_model(path, offsets_ppm, corner="tt"):
    """A model record with the given offsets from the oscillation at 1.2 V, and decoys at other supplies and corners."""
    lines = ["corner,vdd_v,temp_c,freq_hz,ppm_from_fp"]
    for temp_c, f in OSCILLATION.items():
        lines.append(f"ss_hot,1.20,{temp_c:g},{f * 1.001:.6f},0")
        for vdd in ("1.08", "1.20", "1.32"):
            scale = 1 + offsets_ppm[temp_c] * 1e-6 if vdd == "1.20" else 1.002
            lines.append(f"{corner},{vdd},{temp_c:g},{f * scale:.6f},0")
    path.write_text("\n".join(lines) + "\n")
    return path


# known answers

def test_offsets_at_each_temperature(tmp_path):
    runs = write_runs(tmp_path / "runs")
    model = write_model(tmp_path / "model.csv", {-40.0: 99.0, 25.0: 103.0, 120.0: 106.4})
    table = temperature.rows(runs, model, "tt", TEMPERATURES)
    assert [row["temp_c"] for row in table] == TEMPERATURES
    assert [row["f_hz"] for row in table] == [OSCILLATION[t] for t in TEMPERATURES]
    assert [row["band"] for row in table] == [BAND[t] for t in TEMPERATURES]
    assert [row["model_offset_ppm"] for row in table] == pytest.approx([99.0, 103.0, 106.4], abs=1e-4)
    assert table[1]["model_hz"] == pytest.approx(407.0e6 * (1 + 103e-6), rel=1e-12)


@pytest.mark.parametrize("cold, hot", [(-50.0, 20.0), (20.0, -50.0)])
def test_offset_sign_and_order(tmp_path, cold, hot):
    runs = write_runs(tmp_path / "runs")
    model = write_model(tmp_path / "model.csv", {-40.0: cold, 25.0: 0.0, 120.0: hot})
    table = temperature.rows(runs, model, "tt", TEMPERATURES)
    assert [row["model_offset_ppm"] for row in table] == pytest.approx([cold, 0.0, hot], abs=1e-4)
    text = temperature.markdown(table, "tt")
    assert f"| -40 | 409000000.0 | 0.95860 | {OSCILLATION[-40.0] * (1 + cold * 1e-6):.1f} | {cold:+.2f} |" in text
    assert "offset spans 70.00 ppm over -40 to 120 C" in text


def test_command_line_writes_the_table(tmp_path, capsys):
    runs = write_runs(tmp_path / "runs")
    model = write_model(tmp_path / "model.csv", {-40.0: 99.0, 25.0: 103.0, 120.0: 106.4})
    output = tmp_path / "table.md"
    assert temperature.main([str(runs), str(model), str(output)]) == 0
    assert output.read_text() == capsys.readouterr().out
    assert "| 120 | 404000000.0 | 0.95720 |" in output.read_text()


# failures

def test_missing_model_row_fails(tmp_path):
    runs = write_runs(tmp_path / "runs")
    with pytest.raises(MeasurementError, match="no row at tt, 1.2 V, 120 C"):
        temperature.rows(runs, CASES / "model_record_no_120c.csv", "tt", TEMPERATURES)


def test_missing_run_fails(tmp_path):
    runs = write_runs(tmp_path / "runs", {-40.0: 409.0e6, 25.0: 407.0e6})
    model = write_model(tmp_path / "model.csv", {-40.0: 0.0, 25.0: 0.0, 120.0: 0.0})
    with pytest.raises(MeasurementError, match="no tt run at 120 C"):
        temperature.rows(runs, model, "tt", TEMPERATURES)


def test_failed_run_fails(tmp_path):
    runs = write_runs(tmp_path / "runs")
    (runs / "tt_temp_25.0" / "post.log").write_text((CASES / "steady_post_failed.log").read_text())
    model = write_model(tmp_path / "model.csv", {-40.0: 0.0, 25.0: 0.0, 120.0: 0.0})
    with pytest.raises(MeasurementError, match="no f_hz"):
        temperature.rows(runs, model, "tt", TEMPERATURES)


@pytest.mark.parametrize("line, message", [("tt,1.20,25,4.07x8,0", "does not parse"), ("tt,1.20,25,nan,0", "freq_hz is nan"),
                                           ("tt,1.20,25,407000000,0", "a second row")])
def test_bad_model_row_fails(tmp_path, line, message):
    runs = write_runs(tmp_path / "runs")
    model = write_model(tmp_path / "model.csv", {-40.0: 0.0, 25.0: 0.0, 120.0: 0.0})
    model.write_text(model.read_text() + line + "\n")
    with pytest.raises(MeasurementError, match=message):
        temperature.rows(runs, model, "tt", TEMPERATURES)


def test_model_without_columns_fails(tmp_path, capsys):
    runs = write_runs(tmp_path / "runs")
    (tmp_path / "model.csv").write_text("corner,temp_c\ntt,25\n")
    assert temperature.main([str(runs), str(tmp_path / "model.csv"), str(tmp_path / "table.md")]) == 1
    assert "no columns" in capsys.readouterr().err
    assert not (tmp_path / "table.md").exists()


def test_missing_model_file_fails(tmp_path):
    runs = write_runs(tmp_path / "runs")
    with pytest.raises(MeasurementError, match="no such file"):
        temperature.rows(runs, tmp_path / "model.csv", "tt", TEMPERATURES)
