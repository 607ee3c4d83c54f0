import math
import shutil
import subprocess

import pytest

import measure

ROOT = measure.__file__.rsplit("/bench/", 1)[0]

CRYSTALS = {
    "xtal12": (12e6, 10e-15, 1.0),
    "xtal12_fast": (12e6, 10e-15, 20.0),
    "xtal32": (32e6, 5e-15, 1.0),
    "xtal32_fast": (32e6, 5e-15, 20.0),
    "xtal12_set": (12e6, 10e-15, 1.0),
    "xtal12_fast_set": (12e6, 10e-15, 20.0),
    "xtal32_set": (32e6, 5e-15, 1.0),
    "xtal32_fast_set": (32e6, 5e-15, 20.0),
}

DECK = """* crystal rings alone
.include {root}/bench/crystal.spice
.include {root}/bench/integration.spice
{instance}
va a 0 0
.tran {{1/{nominal}/cycle_points}} {stop} 0 {{1/{nominal}/cycle_points}}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {wave} i(va)
.endc
.end
"""


@pytest.mark.parametrize("name", sorted(CRYSTALS))
def test_crystal_rings_at_its_motional_frequency(tmp_path, name):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    nominal, motional_c, scale = CRYSTALS[name]
    inductance = 1 / ((2 * math.pi * nominal) ** 2 * motional_c)
    expected = measure.motional_hz(inductance / scale, motional_c * scale)
    deck = tmp_path / "ring.sp"
    wave = tmp_path / "ring.txt"
    if name.endswith("_set"):
        instance = f"x1 a 0 k {name}\nvk k 0 dc 100u"
    else:
        instance = f"x1 a 0 {name} ikick=100u"
    deck.write_text(DECK.format(instance=instance, root=ROOT, nominal=nominal, stop=200 / nominal, wave=wave))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    data = measure.load(wave)
    current = data["i(va)"]
    time = data["time"]
    keep = time > 10 / nominal
    found = measure.frequency(time[keep], current[keep], 0.0)
    lag = measure.trapezoidal_ppm(time[keep], found)
    assert lag > 100
    assert abs(measure.pull_ppm(found, expected) + lag) < 5
