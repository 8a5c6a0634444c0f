# Finger merge tests

import pytest

from herlume import fingers

FINGERS = """* cell, extracted
.subckt cell d g s vdd vss
X0 d g s vss sg13_lv_nmos ad=1p pd=6u as=2p ps=8u w=5u l=0.3u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=3p pd=10u as=4p ps=12u w=5u l=0.3u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=1p pd=6u as=2p ps=8u w=5u l=0.3u pre_layout=0
X3 d vss s vss sg13_lv_nmos ad=1p pd=6u as=2p ps=8u w=5u l=0.3u pre_layout=0
X4 d g s vss sg13_lv_nmos ad=1p pd=6u as=2p ps=8u w=5u l=1u pre_layout=0
X5 s g s vss sg13_lv_nmos ad=1p pd=6u as=2p ps=8u w=5u l=0.3u pre_layout=0
X6 s g s vss sg13_lv_nmos ad=1p pd=6u as=2p ps=8u w=5u l=0.3u pre_layout=0
X7 d g vdd vdd sg13_lv_pmos ad=1p pd=6u as=2p ps=8u w=5u l=0.3u pre_layout=0
X8 d vdd cap_cmim l=5u w=5u
Cw0 d s 1e-15
.ends
"""


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if line.startswith("X")}


def parameters(words):
    return dict(word.split("=") for word in words[6:])


def test_merge_of_parallel_fingers():
    merged, before, after = fingers.merge(FINGERS.splitlines())
    assert (before, after) == (8, 6)
    found = devices(merged)
    assert set(found) == {"X0", "X3", "X4", "X5", "X6", "X7", "X8"}
    merged_x0 = parameters(found["X0"])
    assert found["X0"][1:6] == ["d", "g", "s", "vss", "sg13_lv_nmos"]
    assert merged_x0["m"] == "3"
    assert merged_x0["w"] == "5u" and merged_x0["l"] == "0.3u"

    # X1 lies the other way round, so its source side adds to the drain
    assert fingers.value(merged_x0["ad"]) == pytest.approx((1 + 4 + 1) / 3 * 1e-12)
    assert fingers.value(merged_x0["as"]) == pytest.approx((2 + 3 + 2) / 3 * 1e-12)
    assert fingers.value(merged_x0["pd"]) == pytest.approx((6 + 12 + 6) / 3 * 1e-6)
    assert fingers.value(merged_x0["ps"]) == pytest.approx((8 + 10 + 8) / 3 * 1e-6)
    assert merged_x0["pre_layout"] == "0"


def test_merge_keeps_other_lines_in_place():
    merged, _, _ = fingers.merge(FINGERS.splitlines())
    assert merged[0] == "* cell, extracted"
    assert "X8 d vdd cap_cmim l=5u w=5u" in merged
    assert merged[-2:] == ["Cw0 d s 1e-15", ".ends"]


def test_merge_joins_continuation_lines():
    lines = ["X0 d g s vss sg13_lv_nmos ad=1p pd=6u", "+ as=2p ps=8u w=5u l=0.3u",
             "X1 d g s vss sg13_lv_nmos ad=1p pd=6u as=2p ps=8u w=5u l=0.3u"]
    merged, before, after = fingers.merge(lines)
    assert (before, after) == (2, 1)
    assert parameters(devices(merged)["X0"])["m"] == "2"


@pytest.mark.parametrize("line", [
    "X0 d g s vss sg13_lv_nmos ad=1p w=5u",
    "X0 d g s vss sg13_lv_nmos ad=1p w=5u l=0.3u junk",
    "X0 d g s vss sg13_lv_nmos w=5u l=0.3x",
    "X0 d g s vss sg13_lv_nmos w=5u l=0.3u m=2",
    "X0 d g s vss sg13_lv_nmos w=10u l=0.3u ng=2",
])
def test_merge_refuses_unreadable_devices(line):
    lines = [line, "X1 d g s vss sg13_lv_nmos w=5u l=0.3u"]
    with pytest.raises(fingers.NetlistError):
        fingers.merge(lines)


def test_command_writes_the_merged_netlist(tmp_path, capsys):
    source = tmp_path / "cell.spice"
    source.write_text(FINGERS)
    target = tmp_path / "merged" / "cell.spice"
    assert fingers.main([str(source), str(target)]) == 0
    assert "8 MOS fingers merged into 6 devices" in capsys.readouterr().out
    assert target.read_text().count("sg13_lv_") == 6


def test_command_fails_without_a_subcircuit(tmp_path, capsys):
    source = tmp_path / "cell.spice"
    source.write_text("* nothing here\n")
    assert fingers.main([str(source), str(tmp_path / "out.spice")]) == 1
    assert "no subcircuit" in capsys.readouterr().err


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "error" in capsys.readouterr().err
