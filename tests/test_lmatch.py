import math
import re
from pathlib import Path

import numpy as np
import pytest

from batch import ngspice

PART = Path(__file__).resolve().parent.parent / "benches" / "parts" / "lmatch.spice"
FREQUENCY = 407.6e6

# impedance at rfout and loss to the antenna with the rounded parts and 40 fF
KNOWN_R_OHM = 598.86
KNOWN_X_OHM = -2.36
KNOWN_LOSS_DB = 0.737

DECK = """lmatch at the carrier
.include {part}
Idrive 0 rfout dc 0 ac 1
Cbuffer rfout 0 40f
Vdd vdd 0 dc 1.2
Xmatch rfout vdd ant lmatch
Rant ant 0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save rfout ant
ac lin 3 407.5e6 407.7e6
let zre = real(v(rfout))
let zim = imag(v(rfout))
let are = real(v(ant))
let aim = imag(v(ant))
wrdata match.txt zre zim are aim
.endc
.end
"""

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def part_values():
    values = {}
    for line in PART.read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "LRC":
            match = re.fullmatch(r"([0-9.]+)([fpnum]?)", fields[3].lower())
            if match is None:
                raise ValueError(f"cannot read the value in: {line}")
            values[fields[0]] = float(match.group(1)) * SUFFIX[match.group(2)]
    return values


@pytest.fixture(scope="module")
def carrier(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lmatch_ac")
    ngspice(DECK.format(part=PART), folder)
    output = folder / "match.txt"
    if not output.is_file():
        raise FileNotFoundError(f"ngspice wrote no {output}")
    data = np.loadtxt(output, skiprows=1, ndmin=2)
    row = np.flatnonzero(np.isclose(data[:, 0], FREQUENCY, rtol=1e-9))
    if len(row) != 1 or not np.all(np.isfinite(data[row[0]])):
        raise ValueError(f"{output} has no finite row at {FREQUENCY} Hz")
    _, zre, zim, are, aim = data[row[0]]
    return complex(zre, zim), complex(are, aim)


def test_antenna_appears_as_600_ohm(carrier):
    impedance, _ = carrier
    assert impedance.real == pytest.approx(600, rel=0.15)
    assert abs(impedance.imag) < 100
    assert impedance.real == pytest.approx(KNOWN_R_OHM, rel=1e-3)
    assert impedance.imag == pytest.approx(KNOWN_X_OHM, abs=0.5)


def test_loss_to_antenna(carrier):
    impedance, antenna = carrier
    delivered = impedance.real
    radiated = abs(antenna) ** 2 / 50
    loss = 10 * math.log10(delivered / radiated)
    assert 0.5 < loss < 1.0
    assert loss == pytest.approx(KNOWN_LOSS_DB, abs=0.01)


def test_parts_are_buyable_and_coil_q_is_20():
    values = part_values()
    assert set(values) == {"Lshunt", "Rshunt", "Cseries"}
    for name in ("Lshunt", "Cseries"):
        mantissa = f"{values[name]:.2e}"
        assert float(mantissa) == pytest.approx(values[name], rel=1e-9)
    quality = 2 * math.pi * FREQUENCY * values["Lshunt"] / values["Rshunt"]
    assert quality == pytest.approx(20, rel=1e-3)
