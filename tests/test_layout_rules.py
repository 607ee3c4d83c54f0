import os
import re
import runpy
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
CASES = sorted((ROOT / "tests" / "cases").glob("*.py"))
# A case that names its worst figure is also run with its shapes in the opposite order.
RUNS = [(case, False) for case in CASES] + [(case, True) for case in CASES if "WORST" in runpy.run_path(str(case))]


def rules(*arguments):
    result = subprocess.run([PYTHON_EXE, str(ROOT / "layout" / "rules.py"), *map(str, arguments)],
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("rules")
    subprocess.run([PYTHON_EXE, str(ROOT / "tests" / "build_case.py"), str(path), *map(str, CASES)], check=True, timeout=60)
    return path


@pytest.mark.parametrize("case, reverse", RUNS, ids=[case.stem + "_reversed" * reverse for case, reverse in RUNS])
def test_case(folder, case, reverse):
    expected = runpy.run_path(str(case))
    code, output = rules(folder / f"{case.stem}{'_reversed' if reverse else ''}.gds")
    assert code == expected.get("EXIT", 1 if expected.get("VIOLATIONS") else 0), output
    if code == 2:
        return
    counts = {rule: int(count) for rule, count in re.findall(r": (\S+) (\d+) violations \(", output)}
    assert {"LU.b", "M1.e", "M2.f", "M5.f", "TM2.bR"} <= counts.keys(), output
    assert {rule: count for rule, count in counts.items() if count} == expected["VIOLATIONS"], output
    if "WORST" in expected:
        assert re.search(rf"worst {expected['WORST']:.3f} um", output), output


def test_missing_file(tmp_path):
    code, output = rules(tmp_path / "absent.gds")
    assert code == 2 and "no such file" in output


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    code, output = rules(path)
    assert code == 2 and "unreadable" in output


def test_missing_cell(folder):
    code, output = rules(folder / "lu_near.gds", "--cell", "xosc_core")
    assert code == 2 and "no cell xosc_core" in output


def test_one_bad_file_fails_the_run(folder, tmp_path):
    code, output = rules(folder / "lu_near.gds", tmp_path / "absent.gds")
    assert code == 2, output
