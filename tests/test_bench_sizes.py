import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)
ATTRIBUTE = re.compile(r'(\w+)=("(?:[^"\\]|\\.)*"|[^\s}]+)')
DECK_ATTRIBUTE = re.compile(r"(\w+)=(\{[^}]*\}|\S+)")

R6_BENCHES = ["rn12", "rn32", "regramp"]
R6_SIZE = {"r6_w": "w", "r6_l": "l", "r6_b": "b"}

# bench, copy in the bench, sheet, device in the sheet
COPIES = [
    ("sat12", "xcopy_m1", "xosc_core", "M1"),
    ("sat12", "xcopy_m2a", "xosc_mirror", "M2A"),
    ("sat32", "xcopy_m1", "xosc_core", "M1"),
    ("sat32", "xcopy_m2a", "xosc_mirror", "M2A"),
    ("sat32", "xcopy_m2b", "xosc_mirror", "M2B"),
    ("reg", "xcopy_m6", "xosc_reg", "M6"),
]
MOS_SIZE = ["w", "l", "ng", "m", "as", "ad", "ps", "pd"]


def number(text):
    match = NUMBER.fullmatch(text.strip().strip('"'))
    if match is None:
        pytest.fail(f"{text!r} is not a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


def read(path):
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing")
    return path.read_text()


def schematic_blocks(sheet):
    """Attributes of every instance in an xschem sheet, by name."""
    text = read(ROOT / "xschem" / f"{sheet}.sch")
    blocks = {}
    for match in re.finditer(r"^C \{[^}]*\}[^{]*\{", text, re.MULTILINE):
        block, quoted = "", False
        for char in text[match.end():]:
            if char == '"':
                quoted = not quoted
            elif char == "}" and not quoted:
                break
            block += char
        attributes = {key.lower(): value for key, value in ATTRIBUTE.findall(block)}
        if "name" in attributes:
            blocks.setdefault(attributes["name"], []).append(attributes)
    return blocks


def schematic_device(sheet, name):
    found = schematic_blocks(sheet).get(name, [])
    if len(found) != 1:
        pytest.fail(f"{sheet}.sch has {len(found)} devices named {name}")
    return found[0]


def r6_units():
    """R6 as drawn: one resistor R6, or identical units R6_1, R6_2 ... in series."""
    blocks = schematic_blocks("xosc_reg")
    names = [name for name in blocks if re.fullmatch(r"R6(_\d+)?", name)]
    if not names:
        pytest.fail("xosc_reg.sch has no device R6")
    units = [schematic_device("xosc_reg", name) for name in names]
    for unit in units[1:]:
        for key in R6_SIZE.values():
            assert unit.get(key) == units[0].get(key), f"units of R6 differ in {key}"
    return units


def deck_lines(bench):
    """Logical lines of a bench, continuations joined and comments dropped."""
    lines = []
    for raw in read(ROOT / "bench" / f"{bench}.sp").splitlines()[1:]:
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def deck_params(bench):
    params = {}
    for line in deck_lines(bench):
        if line.lower().startswith(".param"):
            params.update({key.lower(): value for key, value in DECK_ATTRIBUTE.findall(line[6:])})
    return params


def deck_instance(bench, name):
    found = [line for line in deck_lines(bench) if line.split()[0].lower() == name]
    if len(found) != 1:
        pytest.fail(f"bench {bench} has {len(found)} instances named {name}")
    words = found[0].split()
    model = [word for word in words[1:] if "=" not in word][-1]
    return model, {key.lower(): value for key, value in DECK_ATTRIBUTE.findall(found[0])}


@pytest.mark.parametrize("bench", R6_BENCHES)
def test_r6_copy_has_the_drawn_size(bench):
    drawn = r6_units()[0]
    params = deck_params(bench)
    for param, key in R6_SIZE.items():
        assert param in params, f"bench {bench} has no .param {param}"
        assert key in drawn, f"R6 in xosc_reg.sch has no {key}"
        assert math.isclose(number(params[param]), number(drawn[key]), rel_tol=1e-9), (
            f"bench {bench}: {param} = {params[param]}, R6 drawn with {key} = {drawn[key]}"
        )


@pytest.mark.parametrize("bench", R6_BENCHES)
def test_r6_copy_has_the_drawn_units(bench):
    units = r6_units()
    copies = [line.split()[0] for line in deck_lines(bench) if re.fullmatch(r"xcopy_r6(_\d+)?", line.split()[0].lower())]
    assert len(copies) == len(units), f"bench {bench} copies {len(copies)} units of R6, the schematic has {len(units)}"
    for copy in copies:
        model, attributes = deck_instance(bench, copy.lower())
        assert model == units[0].get("model", "rppd"), f"bench {bench}: {copy} is a {model}"
        assert number(attributes.get("m", "1")) == number(units[0].get("m", "1")), f"bench {bench}: {copy} has another m"
        for param, key in R6_SIZE.items():
            assert attributes.get(key) == "{" + param + "}", f"bench {bench}: {copy} {key} is not {{{param}}}"


@pytest.mark.parametrize("bench,copy,sheet,device", COPIES)
def test_device_copy_has_the_drawn_size(bench, copy, sheet, device):
    drawn = schematic_device(sheet, device)
    model, attributes = deck_instance(bench, copy)
    assert model == drawn.get("model"), f"bench {bench}: {copy} is a {model}, {device} a {drawn.get('model')}"
    for key in MOS_SIZE:
        assert key in drawn, f"{device} in {sheet}.sch has no {key}"
        assert key in attributes, f"bench {bench}: {copy} has no {key}"
        assert math.isclose(number(attributes[key]), number(drawn[key]), rel_tol=1e-9), (
            f"bench {bench}: {copy} {key} = {attributes[key]}, {device} drawn with {key} = {drawn[key]}"
        )
