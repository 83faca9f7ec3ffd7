from pathlib import Path

import numpy as np
import pytest
from test_data import BROKEN, corrupt, write_table

from flosonic import startup
from flosonic.data import MeasurementError

F_FINAL = 406.1e6
STEP = 50e-12
END = 12e-6
SWING = 0.5
START_V = 1e-5
GROWTH_PER_S = 3e6
IDD_FINAL = 1.2e-3


def record(frequency_ppm=lambda t: 400 * np.exp(-t / 1.5e-6), bumps=((3e-6, 0.5e-3),), end=END, swing=SWING,
           growth=GROWTH_PER_S, seed=3):
    """A start-up with the given frequency error, a logistic envelope and supply-current bumps of 0.3 us."""
    t = np.arange(0, end, STEP)
    f = F_FINAL * (1 + frequency_ppm(t) * 1e-6)
    phase = 2 * np.pi * np.concatenate([[0], np.cumsum((f[1:] + f[:-1]) / 2 * STEP)])
    envelope = swing / (1 + (swing / START_V - 1) * np.exp(-growth * t))
    noise = 2e-7 * np.random.default_rng(seed).standard_normal(len(t))
    vd = envelope * np.sin(phase) + 0.1 * np.minimum(t / 1e-6, 1) + noise
    idd = IDD_FINAL * np.minimum(t / 1e-6, 1)
    for at, height in bumps:
        idd = idd + height * np.exp(-(((t - at) / 0.3e-6) ** 2))
    return t, vd, idd


def measure(*arguments, **options):
    return startup.startup(*record(*arguments, **options), 25.0)


def exponential_settling(offset_ppm, tau):
    return tau * np.log(abs(offset_ppm) / startup.SETTLED_PPM) * 1e6


def logistic_time(fraction):
    return np.log(fraction / (1 - fraction) * (SWING / START_V - 1)) / GROWTH_PER_S * 1e6


def gaussian_bump_mean(height, at):
    """Largest 100 ns mean of a bump of 0.3 us width on the settled current, in mA."""
    width = startup.CURRENT_WINDOW_S
    s = np.linspace(at - width / 2, at + width / 2, 2001)
    return (IDD_FINAL + height * np.mean(np.exp(-(((s - at) / 0.3e-6) ** 2)))) * 1e3


# known answers

@pytest.mark.parametrize("offset", [400, -400])
def test_exponential_settling(offset):
    figures = measure(lambda t: offset * np.exp(-t / 1.5e-6))
    assert figures["settle_us"] == pytest.approx(exponential_settling(offset, 1.5e-6), abs=0.1)
    assert figures["amplitude_us"] == pytest.approx(logistic_time(0.9), abs=0.02)
    assert figures["f_final_hz"] == pytest.approx(F_FINAL, rel=1e-6)
    assert figures["vd_final_v"] == pytest.approx(SWING, rel=1e-3)
    assert figures["idd_startup_ma"] == pytest.approx(gaussian_bump_mean(0.5e-3, 3e-6), rel=2e-3)
    assert figures["idd_startup_at_us"] == pytest.approx(2.95, abs=0.01)
    assert figures["idd_final_ma"] == pytest.approx(1.2, rel=1e-6)


def test_settling_follows_the_time_constant():
    fast = measure(lambda t: 400 * np.exp(-t / 0.8e-6))["settle_us"]
    slow = measure(lambda t: 400 * np.exp(-t / 1.6e-6))["settle_us"]
    assert fast == pytest.approx(exponential_settling(400, 0.8e-6), abs=0.1)
    assert slow == pytest.approx(exponential_settling(400, 1.6e-6), abs=0.1)


def test_amplitude_follows_the_growth_rate():
    slow = measure(growth=1.5e6)["amplitude_us"]
    assert slow == pytest.approx(2 * logistic_time(0.9), abs=0.04)


def excursion(at, height):
    return lambda t: height * np.exp(-(((t - at) / 0.4e-6) ** 2))


@pytest.mark.parametrize("early, late", [(60, -25), (-25, 60)])
def test_last_excursion_sets_the_settling(early, late):
    error = lambda t: 400 * np.exp(-t / 0.5e-6) + excursion(4e-6, early)(t) + excursion(6.5e-6, late)(t)
    expected = 6.5 + 0.4 * np.sqrt(np.log(abs(late) / startup.SETTLED_PPM))
    assert measure(error)["settle_us"] == pytest.approx(expected, abs=0.08)


@pytest.mark.parametrize("first, second", [(0.6e-3, 0.3e-3), (0.3e-3, 0.6e-3)])
def test_largest_current_window(first, second):
    figures = measure(bumps=((2.5e-6, first), (6e-6, second)))
    at = 2.5e-6 if first > second else 6e-6
    assert figures["idd_startup_ma"] == pytest.approx(gaussian_bump_mean(max(first, second), at), rel=2e-3)
    assert figures["idd_startup_at_us"] == pytest.approx(at * 1e6 - 0.05, abs=0.01)


def test_current_before_the_ramp_end_is_left_out():
    figures = measure(bumps=((0.5e-6, 2e-3), (5e-6, 0.2e-3)))
    assert figures["idd_startup_ma"] == pytest.approx(gaussian_bump_mean(0.2e-3, 5e-6), rel=2e-3)
    assert figures["idd_startup_at_us"] == pytest.approx(4.95, abs=0.01)


# failures

def test_frequency_still_drifting_fails():
    with pytest.raises(MeasurementError, match="drifts"):
        measure(lambda t: 400 * np.exp(-t / 4e-6))


def test_frequency_leaving_at_the_end_fails():
    with pytest.raises(MeasurementError, match="never stays settled"):
        measure(lambda t: 400 * np.exp(-t / 1e-6) + 40 * (t > 11.5e-6))


def test_settling_inside_the_final_span_fails():
    with pytest.raises(MeasurementError, match="settles only at"):
        measure(lambda t: 400 * np.exp(-t / 1e-6) + excursion(10.3e-6, 30)(t))


def test_envelope_still_growing_fails():
    with pytest.raises(MeasurementError, match="envelope grows"):
        measure(growth=0.8e6)


def test_small_carrier_fails():
    with pytest.raises(MeasurementError, match="no carrier"):
        measure(swing=0.3e-3)


def test_noise_alone_fails():
    t, vd, idd = record()
    noise = 2e-7 * np.random.default_rng(4).standard_normal(len(t))
    with pytest.raises(MeasurementError, match="no carrier"):
        startup.startup(t, 0.1 * np.minimum(t / 1e-6, 1) + noise, idd, 25.0)


@pytest.mark.parametrize("end", [3e-6, 3.2e-6])
def test_short_record_fails(end):
    with pytest.raises(MeasurementError, match="too short"):
        measure(end=end)


def test_coarse_step_fails():
    t, vd, idd = record()
    with pytest.raises(MeasurementError, match="time step"):
        startup.startup(t[::6], vd[::6], idd[::6], 25.0)


# run folder and command line

def write_run(directory):
    t, vd, idd = record()
    write_table(directory / "startup.txt", {"time": t, "vd": vd, "idd": idd})


def test_command_line(tmp_path, capsys, monkeypatch):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    assert startup.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_us"]) == pytest.approx(exponential_settling(400, 1.5e-6), abs=0.1)
    assert set(printed) >= {"settle_us", "amplitude_us", "idd_startup_ma", "idd_final_ma"}


def test_run_folder_from_the_environment(tmp_path, capsys, monkeypatch):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main([]) == 0
    assert "idd_final_ma = 1.2" in capsys.readouterr().out


@pytest.mark.parametrize("how", BROKEN)
def test_broken_run_fails(tmp_path, capsys, monkeypatch, how):
    write_run(tmp_path)
    corrupt(tmp_path / "startup.txt", how, "idd")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    assert startup.main([str(tmp_path)]) == 1
    assert "flosonic.startup:" in capsys.readouterr().err


def test_ramp_record_without_current_fails(tmp_path, capsys, monkeypatch):
    (tmp_path / "startup.txt").write_text((Path(__file__).parent / "cases" / "ramp_garbled.txt").read_text())
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    assert startup.main([str(tmp_path)]) == 1
    assert "no column 'idd'" in capsys.readouterr().err


def test_missing_folder_or_temperature_fails(tmp_path, capsys, monkeypatch):
    write_run(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    assert startup.main([]) == 1
    monkeypatch.delenv("SIGNOFF_TEMP")
    assert startup.main([str(tmp_path)]) == 1
    errors = capsys.readouterr().err
    assert "SIGNOFF_DIR" in errors and "SIGNOFF_TEMP" in errors


# branch currents

BRANCH_END = 8e-6


def branch_record(bumps, end=BRANCH_END):
    """Branch currents of 0.3 mA, each with Gaussian bumps of 0.3 us, and their sum."""
    t = np.arange(0, end, STEP)
    settled = np.full_like(t, 0.3e-3)
    branches = {}
    for name, at, height in bumps:
        branches[name] = branches.get(name, settled) + height * np.exp(-(((t - at) / 0.3e-6) ** 2))
    return t, sum(branches.values()), branches


def bump_mean(height, at, settled=0.3e-3):
    width = startup.CURRENT_WINDOW_S
    s = np.linspace(at - width / 2, at + width / 2, 2001)
    return (settled + height * np.mean(np.exp(-(((s - at) / 0.3e-6) ** 2)))) * 1e3


def test_branch_peak_and_time():
    t, idd, branches = branch_record([("buffer", 2.5e-6, 0.4e-3)])
    figures = startup.branch_currents(t, idd, branches)
    assert figures["buffer_peak_ma"] == pytest.approx(bump_mean(0.4e-3, 2.5e-6), rel=1e-3)
    assert figures["buffer_peak_at_us"] == pytest.approx(2.5, abs=0.01)
    assert figures["buffer_final_ma"] == pytest.approx(0.3, rel=1e-6)


def test_branch_time_from_the_ramp_start():
    t, idd, branches = branch_record([("ota", 3e-6, 0.2e-3)])
    figures = startup.branch_currents(t, idd, branches, ramp_start=1e-6)
    assert figures["ota_peak_at_us"] == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.6e-3, 0.2e-3), (0.2e-3, 0.6e-3)])
def test_each_branch_keeps_its_own_peak(first, second):
    t, idd, branches = branch_record([("buffer", 2e-6, first), ("core_sources", 4e-6, second)])
    figures = startup.branch_currents(t, idd, branches)
    assert figures["buffer_peak_ma"] == pytest.approx(bump_mean(first, 2e-6), rel=1e-3)
    assert figures["buffer_peak_at_us"] == pytest.approx(2.0, abs=0.01)
    assert figures["core_sources_peak_ma"] == pytest.approx(bump_mean(second, 4e-6), rel=1e-3)
    assert figures["core_sources_peak_at_us"] == pytest.approx(4.0, abs=0.01)

    # the total holds both branches' 0.3 mA and the larger bump
    at = 2e-6 if first > second else 4e-6
    assert figures["total_peak_ma"] == pytest.approx(bump_mean(max(first, second), at, 0.6e-3), rel=2e-3)
    assert figures["total_peak_at_us"] == pytest.approx(at * 1e6, abs=0.02)
    assert figures["total_final_ma"] == pytest.approx(0.6, rel=1e-6)


def test_peak_during_the_ramp_counts():
    t, idd, branches = branch_record([("bias", 0.6e-6, 1e-3), ("buffer", 4e-6, 0.1e-3)])
    figures = startup.branch_currents(t, idd, branches)
    assert figures["bias_peak_ma"] == pytest.approx(bump_mean(1e-3, 0.6e-6), rel=1e-3)
    assert figures["bias_peak_at_us"] == pytest.approx(0.6, abs=0.01)
    assert figures["total_peak_at_us"] == pytest.approx(0.6, abs=0.01)


def test_supply_peak_of_the_whole_record():
    figures = measure(bumps=((0.5e-6, 2e-3), (5e-6, 0.2e-3)))

    # the ramp under the bump moves its largest mean a little later, found here on a fine grid
    centres = np.linspace(0.4e-6, 0.7e-6, 3001)
    s = centres[:, None] + np.linspace(-0.5, 0.5, 201) * startup.CURRENT_WINDOW_S
    means = np.mean(IDD_FINAL * s / 1e-6 + 2e-3 * np.exp(-(((s - 0.5e-6) / 0.3e-6) ** 2)), axis=1)
    assert figures["idd_peak_ma"] == pytest.approx(np.max(means) * 1e3, rel=1e-3)
    assert figures["idd_peak_at_us"] == pytest.approx(centres[np.argmax(means)] * 1e6, abs=0.01)


def test_short_branch_record_fails():
    t, idd, branches = branch_record([("buffer", 1e-6, 0.1e-3)], end=2e-6)
    with pytest.raises(MeasurementError, match="shorter"):
        startup.branch_currents(t, idd, branches)


def test_deck_lines_follow_the_branch_list():
    branches = {"buffer": ("xbuffer.xmt.nsg13_lv_nmos",),
                "regulator_pass": ("xregulator.xmpass.nsg13_lv_pmos",)}
    save = startup.deck_line("save", branches)
    assert save.split() == ["save", "v(xp)", "v(xn)", "v(xdut.vreg)", "i(vsup)", "@n.xdut.xopen.xbuffer.xmt.nsg13_lv_nmos[ids]",
                            "@n.xdut.xopen.xregulator.xmpass.nsg13_lv_pmos[ids]"]
    write = startup.deck_line("write", branches).split("\\n")
    assert write == ["let buffer = @n.xdut.xopen.xbuffer.xmt.nsg13_lv_nmos[ids]",
                     "let regulator_pass = @n.xdut.xopen.xregulator.xmpass.nsg13_lv_pmos[ids]",
                     "let idd = -i(vsup)", "wrdata branches.txt vd idd buffer regulator_pass"]


def write_branches(directory):
    t, idd, branches = branch_record([(name, 1.5e-6 + k * 0.8e-6, 0.1e-3 * (k + 1))
                                      for k, name in enumerate(startup.BRANCHES)])
    write_table(directory / "branches.txt", {"time": t, "vd": np.zeros_like(t), "idd": idd, **branches})


def test_branches_command_line(tmp_path, capsys):
    write_branches(tmp_path)
    assert startup.main(["--branches", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for k, name in enumerate(startup.BRANCHES):
        assert float(printed[f"{name}_peak_at_us"]) == pytest.approx(1.5 + k * 0.8, abs=0.01)
    assert "total_peak_ma" in printed


@pytest.mark.parametrize("how", BROKEN)
def test_broken_branches_fail(tmp_path, capsys, how):
    write_branches(tmp_path)
    corrupt(tmp_path / "branches.txt", how, "ota")
    assert startup.main(["--branches", str(tmp_path)]) == 1
    assert "flosonic.startup:" in capsys.readouterr().err


def test_startup_record_is_no_branch_record(tmp_path, capsys):
    write_run(tmp_path)
    (tmp_path / "branches.txt").write_text((tmp_path / "startup.txt").read_text())
    assert startup.main(["--branches", str(tmp_path)]) == 1
    assert "no column 'buffer'" in capsys.readouterr().err
