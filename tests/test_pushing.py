from pathlib import Path

import pytest

from flosonic import pushing
from flosonic.data import MeasurementError

CASES = Path(__file__).parent / "cases"
F_LOW = 406.9e6


def write_deck(path, step):
    path.write_text(f"title\n.control\ntran 40p 4u 0 40p\nreset\ntran {step} 1.2u 0 {step}\n.endc\n")
    return str(path)


def write_log(folder, run, corner, supply, f_hz):
    path = folder / run / "spec" / "steady" / f"{corner}_vdd_{supply}" / "post.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"f_hz = {f_hz!r}\nband = 0.958\nidd_ma = 1.3\n")
    return path


def write_run(folder, run, corner, pushing_ppm):
    # frequencies whose difference over their mean is the given pushing
    ratio = (1 + pushing_ppm * 0.5e-6) / (1 - pushing_ppm * 0.5e-6)
    write_log(folder, run, corner, "1.08", F_LOW)
    write_log(folder, run, corner, "1.32", F_LOW * ratio)


# known answers

def test_pushing_of_a_known_pair():
    assert pushing.pushing_ppm(407e6, 407e6 * (1 - 8e-6)) == pytest.approx(-8.0, abs=1e-4)


@pytest.mark.parametrize("low, high, sign", [(407e6, 407.004e6, 1), (407.004e6, 407e6, -1)])
def test_pushing_follows_the_supply_order(low, high, sign):
    assert pushing.pushing_ppm(low, high) == pytest.approx(sign * 9.828, abs=1e-3)


def test_table_rows_and_changes(tmp_path):
    write_run(tmp_path, "step", "tt", -7.9)
    write_run(tmp_path, "half", "tt", -7.5)
    write_run(tmp_path, "no_rref", "tt", -5.4)
    decks = [("step", write_deck(tmp_path / "a.sp", "7p")), ("half", write_deck(tmp_path / "b.sp", "3.5p")),
             ("no_rref", write_deck(tmp_path / "c.sp", "7p"))]
    table = pushing.rows(tmp_path, ["tt"], decks)
    assert [row["run"] for row in table] == ["step", "half", "no_rref"]
    assert [row["step"] for row in table] == ["7p", "3.5p", "7p"]
    assert table[0]["f_1080_hz"] == F_LOW
    assert [row["pushing_ppm"] for row in table] == pytest.approx([-7.9, -7.5, -5.4], abs=1e-6)
    assert table[0]["change_ppm"] is None
    assert [row["change_ppm"] for row in table[1:]] == pytest.approx([0.4, 2.5], abs=1e-6)


@pytest.mark.parametrize("first, second", [(-10.0, -6.5), (-6.5, -10.0)])
def test_each_corner_keeps_its_own_runs(tmp_path, first, second):
    deck = write_deck(tmp_path / "steady.sp", "7p")
    write_run(tmp_path, "step", "ss_cold", first)
    write_run(tmp_path, "step", "ss_hot", second)
    write_run(tmp_path, "half", "ss_cold", first + 1)
    write_run(tmp_path, "half", "ss_hot", second - 1)
    table = pushing.rows(tmp_path, ["ss_cold", "ss_hot"], [("step", deck), ("half", deck)])
    assert [(row["corner"], row["run"]) for row in table] == [
        ("ss_cold", "step"), ("ss_cold", "half"), ("ss_hot", "step"), ("ss_hot", "half")]
    assert [row["pushing_ppm"] for row in table] == pytest.approx([first, first + 1, second, second - 1], abs=1e-6)
    assert [row["change_ppm"] for row in table[1::2]] == pytest.approx([1, -1], abs=1e-6)


def test_command_line_prints_the_table(tmp_path, capsys):
    deck = write_deck(tmp_path / "steady.sp", "7p")
    write_run(tmp_path, "step", "tt", -7.9)
    assert pushing.main(["--folder", str(tmp_path), "--corners", "tt", "--run", f"step={deck}"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split() == list(pushing.COLUMNS)
    assert lines[1].split()[:3] == ["tt", "step", "7p"]
    assert float(lines[1].split()[5]) == pytest.approx(-7.9, abs=1e-3)


# failures

def test_missing_log_fails(tmp_path, capsys):
    deck = write_deck(tmp_path / "steady.sp", "7p")
    write_run(tmp_path, "step", "tt", -7.9)
    (tmp_path / "step" / "spec" / "steady" / "tt_vdd_1.32" / "post.log").unlink()
    assert pushing.main(["--folder", str(tmp_path), "--corners", "tt", "--run", f"step={deck}"]) == 1
    assert "tt_vdd_1.32/post.log: no such file" in capsys.readouterr().err


def test_missing_run_fails(tmp_path):
    deck = write_deck(tmp_path / "steady.sp", "7p")
    write_run(tmp_path, "step", "tt", -7.9)
    with pytest.raises(MeasurementError, match="no such file"):
        pushing.rows(tmp_path, ["tt"], [("step", deck), ("no_rref", deck)])


@pytest.mark.parametrize("case, message", [("steady_post_garbled.log", "f_hz is '4.06961e[+]O8'"),
                                           ("steady_post_failed.log", "no f_hz")])
def test_garbled_or_failed_log_fails(case, message):
    with pytest.raises(MeasurementError, match=message):
        pushing.read_frequency(CASES / case)


@pytest.mark.parametrize("text, message", [("f_hz = nan\n", "f_hz is nan"), ("f_hz = -4.07e8\n", "f_hz is"),
                                           ("f_hz = 4.07e8\nf_hz = 4.08e8\n", "printed 2 times")])
def test_bad_frequency_fails(tmp_path, text, message):
    (tmp_path / "post.log").write_text(text)
    with pytest.raises(MeasurementError, match=message):
        pushing.read_frequency(tmp_path / "post.log")


def test_deck_without_transient_fails(tmp_path):
    write_run(tmp_path, "step", "tt", -7.9)
    (tmp_path / "steady.sp").write_text("title\n.end\n")
    with pytest.raises(MeasurementError, match="no transient"):
        pushing.rows(tmp_path, ["tt"], [("step", str(tmp_path / "steady.sp"))])


def test_run_without_deck_is_refused(capsys):
    with pytest.raises(SystemExit):
        pushing.main(["--folder", ".", "--corners", "tt", "--run", "step"])
