import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

CASES = ROOT / "tests" / "cases"

NETLIST = """* extracted
.subckt cell A B G VSS VDD
X0 A G B VSS sg13_lv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.3u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.3u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.3u pre_layout=0
X3 A G B VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.5u pre_layout=0
X4 A VSS cap_cmim l=15.9u w=15.9u
X5 A VSS cap_cmim l=15.9u w=15.9u
X6 VSS A cap_cmim l=15.9u w=15.9u
X7 A B VSS rppd w=0.5u l=10u
X8 G G VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X9 VDD G G VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X10 VSS VSS VSS VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0 ps=0 w=3u l=0.3u pre_layout=0
C0 A VSS 1.2e-15
.ends
"""


def merged(text=NETLIST):
    return merge_fingers.merge(text.splitlines(keepends=True))


def capacitors(lines):
    found = {}
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0].startswith("Cf"):
            found[frozenset(tokens[1:3])] = float(tokens[3])
    return found


# STRUCTURE

def test_fingers_become_one_device_with_summed_sizes():
    lines, before, after = merged()
    assert (before, after) == (10, 5)
    device = next(line for line in lines if "l=0.3u" in line)
    assert " A G B VSS sg13_lv_nmos " in device
    assert "w=9e-06" in device and "ng=3" in device
    # X1 runs from B to A, so its source side counts as the merged drain.
    assert "ad=1.71e-12" in device and "as=2.16e-12" in device


def test_removed_fingers_come_back_as_fringe_capacitors():
    lines, _, _ = merged()
    found = capacitors(lines)
    # Two removed nmos instances of 3 um, 0.2 fF per um of (w + dwq) on each side
    assert found[frozenset(("G", "A"))] == pytest.approx(2 * 2e-16 * 2.99, rel=1e-6)
    assert found[frozenset(("G", "B"))] == pytest.approx(2 * 2e-16 * 2.99, rel=1e-6)


def test_a_diode_connected_pair_gets_only_its_source_side():
    lines, _, _ = merged()
    device = next(line for line in lines if "sg13_lv_pmos" in line)
    assert device.split()[1:5] == ["G", "G", "VDD", "VDD"] and "ng=2" in device
    found = capacitors(lines)
    assert found[frozenset(("G", "VDD"))] == pytest.approx(1e-16 * 2.015, rel=1e-6)
    assert frozenset(("G",)) not in found


def test_a_lone_device_gets_no_capacitor():
    lines, _, _ = merged()
    index = next(i for i, line in enumerate(lines) if "l=0.5u" in line)
    assert not lines[index + 1].startswith("Cf")
    assert sum("l=0.5u" in line for line in lines) == 1


def test_another_finger_width_stays_apart():
    lines, _, _ = merged(NETLIST.replace("w=3u l=0.3u pre_layout=0\nX2", "w=2u l=0.3u pre_layout=0\nX2"))
    assert sum("l=0.3u" in line for line in lines) == 2


def test_dummies_are_dropped():
    lines, _, _ = merged()
    assert not any("VSS VSS VSS VSS" in line for line in lines)


def test_mim_units_become_one_mim_of_equal_area_and_perimeter():
    lines, _, _ = merged()
    mims = [line.split() for line in lines if "cap_cmim" in line]
    assert len(mims) == 2
    pair = next(tokens for tokens in mims if tokens[1:3] == ["A", "VSS"])
    params = merge_fingers._params(pair[4:])
    length, width = merge_fingers._value(params["l"]), merge_fingers._value(params["w"])
    assert length * width == pytest.approx(2 * 15.9e-6 ** 2, rel=1e-7)
    assert length + width == pytest.approx(4 * 15.9e-6, rel=1e-7)
    assert "m" not in params
    # The kit's area deviation shrinks with sqrt(l*w), as for two units drawn apart.
    assert math.sqrt(length * width) == pytest.approx(math.sqrt(2) * 15.9e-6, rel=1e-7)
    single = next(tokens for tokens in mims if tokens[1:3] == ["VSS", "A"])
    assert single[4:] == ["l=15.9u", "w=15.9u"]


def test_other_lines_pass_unchanged():
    lines, _, _ = merged()
    assert "X7 A B VSS rppd w=0.5u l=10u" in lines
    assert "C0 A VSS 1.2e-15" in lines
    assert lines[-1] == ".ends"


def test_regulator_case_merges_the_sensing_units_with_their_fringe():
    lines, before, after = merge_fingers.merge((CASES / "merge_reg.spice").read_text().splitlines(keepends=True))
    assert (before, after) == (17, 6)
    sensing = [line for line in lines if " g6 " in line and "sg13_lv_nmos" in line]
    assert len(sensing) == 1 and "w=2.4e-05" in sensing[0] and "ng=6" in sensing[0]
    cascode = next(line for line in lines if "l=0.5u" in line)
    assert cascode.split()[1:5] == ["n7", "n7", "d6", "VSS"]
    assert "ad=6.08e-12" in cascode and "as=8.48e-12" in cascode and "ng=4" in cascode
    found = capacitors(lines)
    assert found == pytest.approx({
        frozenset(("g6", "d6")): 5 * 2e-16 * 3.99,
        frozenset(("g6", "s0")): 5 * 2e-16 * 3.99,
        frozenset(("n7", "d6")): 3 * 2e-16 * 7.99,
    }, rel=1e-6)
    mims = [line.split() for line in lines if "cap_cmim" in line]
    assert len(mims) == 4
    assert sum(tokens[1:3] == ["d6", "VSS"] for tokens in mims) == 1


def test_the_fringe_matches_the_kit():
    parameters = kit() / "models" / "sg13g2_moslv_parm.lib"
    text = parameters.read_text()
    for model, (per_um, dwq) in merge_fingers.FRINGE.items():
        name = model.replace("sg13_", "sg13g2_") + "_psp"
        block = re.search(rf"^\.model {name} psp103va(.*?)(?=^\.model)", text, re.M | re.S).group(1)
        assert float(re.search(r"cfrw\s*=\s*'(\S+) / ng'", block).group(1)) == per_um
        assert float(re.search(r"\bdwq\s*=\s*(\S+)", block).group(1)) == dwq
        assert float(re.search(r"\bwvaro\s*=\s*(\S+)", block).group(1)) == 0.0
        assert float(re.search(r"\bswjunasym\s*=\s*(\S+)", block).group(1)) == 0.0


# REFUSALS

def test_a_device_with_m_is_refused():
    with pytest.raises(merge_fingers.NetlistError):
        merged(NETLIST.replace("w=3u l=0.5u", "w=3u l=0.5u m=2"))


def test_an_rf_transistor_is_refused():
    with pytest.raises(merge_fingers.NetlistError):
        merged(NETLIST.replace("w=3u l=0.5u", "w=3u l=0.5u rfmode=1"))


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


# SIMULATION OF BOTH NETLISTS

def kit():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the IHP kit cannot be found")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def prepare(folder):
    """Checks the simulator and the kit, and loads the kit's PSP model from the run folder."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    osdi = kit() / "osdi" / "psp103.osdi"
    if not osdi.is_file():
        pytest.fail(f"no PSP model at {osdi}")
    (folder / ".spiceinit").write_text(f"osdi {osdi}\n")


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M)}
    assert figures, run.stdout + run.stderr
    return figures


def both(folder, case, deck):
    source = CASES / f"{case}.spice"
    target = folder / f"{case}_merged.spice"
    assert merge_fingers.main([str(source), str(target)]) == 0
    return simulate(folder, "extracted", deck(source)), simulate(folder, "merged", deck(target))


# Bias of the regulator's sensing gate at tt with XI at rest, from its extracted netlist
BIAS = {"XI": 0.35, "g6": 0.3879, "d6": 0.5683, "s0": 0.1934, "n7": 0.6}

REGULATOR = """* attenuator and M6 gate of {netlist}
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerCAP.lib cap_typ
.temp 27
.include {netlist}
vxi xi 0 dc {XI} ac 1
rg6 gbias g6 194k
vg6 gbias 0 dc {g6}
vd6 d6 0 dc {d6}
vs0 s0 0 dc {s0}
vn7 n7 0 dc {n7}
x1 xi g6 d6 s0 n7 0 merge_reg
vgate gc 0 dc {g6} ac 0
vdc dc 0 dc {d6}
vsc sc 0 dc {s0}
{copy}
.control
set num_threads=1
op
ac lin 1 32e6 32e6
let att = vm(g6)/vm(xi)
echo "att = $&att"
alter vxi acmag = 0
alter vgate acmag = 1
ac lin 1 32e6 32e6
let cgate = abs(imag(i(vgate)))/(2*pi*32e6)
echo "cgate = $&cgate"
.endc
.end
"""


def regulator_deck(netlist):
    """M6 and its fringe capacitors are copied onto their own bias, so that only their gate current is read."""
    nets = {"d6": "dc", "s0": "sc"}
    copies = []
    for line in netlist.read_text().splitlines():
        tokens = line.split()
        if len(tokens) > 5 and tokens[2] == "g6" and {tokens[1], tokens[3]} == set(nets):
            copies.append(f"xc{tokens[0]} {nets[tokens[1]]} gc {nets[tokens[3]]} 0 {' '.join(tokens[5:])}")
        if len(tokens) == 4 and tokens[0].startswith("Cf") and tokens[1] == "g6" and tokens[2] in nets:
            copies.append(f"c{tokens[0]} gc {nets[tokens[2]]} {tokens[3]}")
    return REGULATOR.format(netlist=netlist, models=kit() / "models", copy="\n".join(copies), **BIAS)


def test_merged_regulator_case_keeps_attenuator_and_gate_capacitance(tmp_path):
    prepare(tmp_path)
    before, after = both(tmp_path, "merge_reg", regulator_deck)

    assert 0.3 < before["att"] < 0.5
    assert 60e-15 < before["cgate"] < 120e-15
    for key in ("att", "cgate"):
        assert after[key] == pytest.approx(before[key], rel=0.002), (key, before[key], after[key])


CORE = """* XI input and XI to XO feedback capacitance of {netlist}
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerCAP.lib cap_typ
.temp 27
.include {netlist}
vxi xi 0 dc 0.35 ac 1
vxo xo 0 dc 0.6 ac 0
x1 xi xo 0 merge_core
.control
set num_threads=1
op
ac lin 1 32e6 32e6
let cin = -imag(i(vxi))/(2*pi*32e6)
echo "cin = $&cin"
alter vxi acmag = 0
alter vxo acmag = 1
ac lin 1 32e6 32e6
let cfeedback = imag(i(vxi))/(2*pi*32e6)
echo "cfeedback = $&cfeedback"
.endc
.end
"""


def core_deck(netlist):
    return CORE.format(netlist=netlist, models=kit() / "models")


def test_merged_core_case_keeps_input_and_feedback_capacitance(tmp_path):
    prepare(tmp_path)
    before, after = both(tmp_path, "merge_core", core_deck)

    assert 1.5e-12 < before["cin"] < 2.5e-12
    assert 5e-15 < before["cfeedback"] < 20e-15
    for key in ("cin", "cfeedback"):
        assert after[key] == pytest.approx(before[key], rel=0.002), (key, before[key], after[key])
