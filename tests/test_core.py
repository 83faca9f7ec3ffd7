import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from batch import ngspice
from test_data import BROKEN, corrupt, write_table

from flosonic import core
from flosonic.data import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "core.sp"
BAND = np.linspace(400e6, 410.5e6, 22)


def write_admittance(directory, f, y):
    write_table(Path(directory) / "core_y.txt", {"frequency": f, "y_re": y.real, "y_im": y.imag})


def sustaining(f, gm=5e-3, chp=1.8e-12, loss=5e3, cl=0.37e-12):
    """Pair with split sources across the drains, beside its losses and load capacitance."""
    w = 2 * np.pi * f
    return -1 / (2 / gm + 1 / (1j * w * chp)) + 1 / loss + 1j * w * cl


def test_constant_admittance():
    figures = core.figures(BAND, -1.2e-3 + 1j * 2 * np.pi * BAND * 0.35e-12)
    assert figures["g_ms"] == pytest.approx(-1.2, abs=1e-9)
    assert figures["g_min_ms"] == pytest.approx(-1.2, abs=1e-9)
    assert figures["c_pf"] == pytest.approx(0.35, abs=1e-9)
    assert figures["c_spread_pf"] == pytest.approx(0, abs=1e-9)


def test_takes_least_negative_conductance(tmp_path):
    share = (BAND - BAND[0]) / (BAND[-1] - BAND[0])
    y = -1e-3 * (1.5 - 0.5 * share) + 1j * 2 * np.pi * BAND * 1e-12 * (0.3 + 0.02 * share)
    write_admittance(tmp_path, BAND, y)
    figures = core.measure(tmp_path)
    assert figures["g_ms"] == pytest.approx(-1.0, abs=1e-9)
    assert figures["g_min_ms"] == pytest.approx(-1.5, abs=1e-9)
    assert figures["c_pf"] == pytest.approx(0.31, abs=1e-9)
    assert figures["c_spread_pf"] == pytest.approx(0.02, abs=1e-9)


def test_pair_model(tmp_path):
    write_admittance(tmp_path, BAND, sustaining(BAND))
    figures = core.measure(tmp_path)

    # at 400 MHz Chp is 221 ohm beside 2/gm of 400 ohm, so the pair gives -1.915 mS and the losses 0.2 mS
    assert figures["g_ms"] == pytest.approx(-1.715, abs=0.002)
    assert figures["g_min_ms"] == pytest.approx(-1.738, abs=0.002)

    # its -1.05 mS of susceptance is -0.412 pF against the 0.37 pF load
    assert figures["c_pf"] == pytest.approx(-0.042, abs=0.002)


@pytest.mark.parametrize("how, column", list(zip(BROKEN, [None, "y_im", None, "y_re"])))
def test_broken_table_fails(tmp_path, how, column):
    write_admittance(tmp_path, BAND, sustaining(BAND))
    corrupt(tmp_path / "core_y.txt", how, column)
    with pytest.raises(MeasurementError):
        core.measure(tmp_path)


@pytest.mark.parametrize("low, high", [(401e6, 410.5e6), (400e6, 409e6)])
def test_short_sweep_fails(tmp_path, low, high):
    f = np.linspace(low, high, 22)
    write_admittance(tmp_path, f, sustaining(f))
    with pytest.raises(MeasurementError, match="does not cover the band"):
        core.measure(tmp_path)


def test_command_line(tmp_path):
    write_admittance(tmp_path, BAND, sustaining(BAND))
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, "-m", "flosonic.post", "core"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    names = [re.fullmatch(r"([a-z_]+) = \S+", line)[1] for line in done.stdout.splitlines()]
    assert names == ["g_ms", "g_min_ms", "c_pf", "c_spread_pf"]

    (tmp_path / "core_y.txt").unlink()
    done = subprocess.run([sys.executable, "-m", "flosonic.post", "core"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "core_y.txt: no such file" in done.stderr


def stand_in(deck, network):
    """The bench's supply, injection and control lines around a known network in place of the macro."""
    kept = []
    for line in deck.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word.startswith((".include", "x")) or word == "rant":
            continue
        kept.append(line)
    kept.insert(1, ".param vdd=1.2\n" + network)
    return "\n".join(kept).replace("set wr_vecnames", "set wr_vecnames\nset num_threads=1") + "\n"


def test_deck_conventions(tmp_path):
    # 2 kohm and 0.3 pF across the drains, each drain 1 kohm to ground
    network = "Rdiff xp xn 2k\nCdiff xp xn 0.3p\nRp xp 0 1k\nRn xn 0 1k\n"
    ngspice(stand_in(DECK.read_text(), network), tmp_path)
    figures = core.measure(tmp_path)
    assert figures["g_ms"] == pytest.approx(1.0, rel=1e-6)
    assert figures["c_pf"] == pytest.approx(0.3, rel=1e-6)
    assert figures["c_spread_pf"] == pytest.approx(0, abs=1e-6)
