import pytest

from flosonic import fingers

NETLIST = """* cell, extracted by Magic
.subckt cell vdd vss a b g
X0 a g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=6u l=2u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=6u l=2u pre_layout=0
X2 b g vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=6u l=2u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=9p pd=9u as=9p ps=9u w=6u l=2u pre_layout=0
X4 a g vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=3u l=2u pre_layout=0
X5 a b cap_cmim l=10u w=10u
C0 a b 1.5f
.ends cell
"""


def devices(lines):
    return {line.split()[0]: line for line in lines if " sg13_lv_" in line}


def test_fingers_in_both_orders_merge():
    merged, count, groups = fingers.merge(NETLIST.splitlines())
    assert (count, groups) == (5, 3)
    line = devices(merged)["X0"]
    assert " m=2 " in line

    # X1 is X0 turned round, so its drain area belongs to vss
    params = fingers.parameters(line.split(" ", 6)[6])
    drain, source = line.split()[1], line.split()[3]
    assert (drain, source) == ("a", "vss")
    assert fingers.value(params["ad"]) == pytest.approx(1e-12)
    assert fingers.value(params["as"]) == pytest.approx(2.5e-12)
    assert fingers.value(params["pd"]) == pytest.approx(4e-6)


def test_other_width_and_drain_stay_apart():
    merged, _, _ = fingers.merge(NETLIST.splitlines())
    found = devices(merged)
    assert " m=1 " in found["X2"] and " w=3u " in found["X4"] and " m=1 " in found["X4"]


def test_shorted_finger_dropped_and_rest_kept():
    merged, _, _ = fingers.merge(NETLIST.splitlines())
    assert "X3" not in devices(merged)
    assert "X5 a b cap_cmim l=10u w=10u" in merged and "C0 a b 1.5f" in merged
    assert merged[-1] == ".ends cell"


def test_main_writes_header(tmp_path):
    source, output = tmp_path / "cell.spice", tmp_path / "cell.fingers.spice"
    source.write_text(NETLIST)
    assert fingers.main([str(source), str(output)]) == 0
    first = output.read_text().splitlines()[0]
    assert first == "* cell, extracted by Magic, 5 fingers merged into 3 devices by flosonic/fingers.py"


@pytest.mark.parametrize("bad", [
    "X0 a g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=6u",
    "X0 a g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=6u l=2u m=2",
    "X0 a g vss vss sg13_lv_nmos ad=1x pd=4u as=2p ps=6u w=6u l=2u",
    "X0 a g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=6u l",
])
def test_garbled_device_fails(bad):
    with pytest.raises(fingers.NetlistError):
        fingers.merge([bad])


def test_missing_or_empty_netlist_fails(tmp_path):
    assert fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* cell\n.subckt cell a b\nC0 a b 1f\n.ends\n")
    assert fingers.main([str(empty), str(tmp_path / "out.spice")]) == 1
