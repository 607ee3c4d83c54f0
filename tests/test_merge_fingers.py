import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import merge_fingers  # noqa: E402

NETLIST = """* extracted
.subckt cell A B G VSS
X0 A G B VSS sg13_lv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.3u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.3u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.3u pre_layout=0
X3 A G B VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.5u pre_layout=0
X4 A VSS cap_cmim l=15.9u w=15.9u
X5 A VSS cap_cmim l=15.9u w=15.9u
X6 VSS A cap_cmim l=15.9u w=15.9u
X7 A B VSS rppd w=0.5u l=10u
C0 A VSS 1.2e-15
.ends
"""


def merged(text=NETLIST):
    return merge_fingers.merge(text.splitlines(keepends=True))


def test_fingers_become_one_device_with_summed_sizes():
    lines, before, after = merged()
    assert (before, after) == (7, 4)
    device = next(line for line in lines if "l=0.3u" in line)
    assert " A G B VSS sg13_lv_nmos " in device
    assert "w=9e-06" in device and "ng=3" in device
    # X1 runs from B to A, so its source side counts as the merged drain.
    assert "ad=1.71e-12" in device and "as=2.16e-12" in device


def test_another_length_stays_apart():
    lines, _, _ = merged()
    assert sum("l=0.5u" in line for line in lines) == 1


def test_mim_units_keep_their_plate_order():
    lines, _, _ = merged()
    assert any(line.endswith("A VSS cap_cmim l=15.9u w=15.9u m=2") for line in lines)
    assert any(line.endswith("VSS A cap_cmim l=15.9u w=15.9u m=1") for line in lines)


def test_other_lines_pass_unchanged():
    lines, _, _ = merged()
    assert "X7 A B VSS rppd w=0.5u l=10u" in lines
    assert "C0 A VSS 1.2e-15" in lines
    assert lines[-1] == ".ends"


def test_a_device_with_m_is_refused():
    with pytest.raises(merge_fingers.NetlistError):
        merged(NETLIST.replace("w=3u l=0.5u", "w=3u l=0.5u m=2"))


def test_a_garbled_size_is_refused():
    with pytest.raises(merge_fingers.NetlistError):
        merged(NETLIST.replace("ad=0.57p pd=3.38u as=1.02p", "ad=0.57q pd=3.38u as=1.02p"))


def test_a_transistor_with_three_nets_is_refused():
    with pytest.raises(merge_fingers.NetlistError):
        merged(NETLIST.replace("X0 A G B VSS sg13_lv_nmos", "X0 A G B sg13_lv_nmos"))


def test_a_netlist_without_devices_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt cell A\nC0 A 0 1f\n.ends\n")
    assert merge_fingers.main([str(source), str(tmp_path / "out.spice")]) == 1
    assert merge_fingers.main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
