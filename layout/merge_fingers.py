import argparse
import math
import re
import sys
from collections import OrderedDict

MIM_MODELS = ("cap_cmim",)
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}

# Outer fringe of one finger per side, from the kit's sg13g2_moslv_parm.lib (rfmode=0).
# The kit sets cfrw to FRINGE/ng, and PSP gives every instance CFRW * (W/ng + dwq) per um,
# times ng. An instance therefore carries the fringe of one finger whatever its ng.
FRINGE = {  # F per um of finger width, dwq in m
    "sg13_lv_nmos": (2e-16, -1e-8),
    "sg13_lv_pmos": (1e-16, 1.5e-8),
}


class NetlistError(ValueError):
    """An extracted netlist that cannot be merged safely."""


def _value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def _params(tokens):
    params = OrderedDict()
    for token in tokens:
        if "=" not in token:
            raise NetlistError(f"a parameter without a value: {token!r}")
        key, value = token.split("=", 1)
        params[key.lower()] = value
    return params


def _joined(lines):
    """Lines with their + continuations folded in."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] = out[-1] + " " + line[1:].strip()
        else:
            out.append(line.rstrip("\n"))
    return out


def finger_width(params):
    return _value(params.get("w", "0")) / _value(params.get("ng", "1"))


def fringe(model, width):
    """Outer fringe capacitance of one finger of the given width, per side."""
    per_um, dwq = FRINGE[model]
    return per_um * (width + dwq) / 1e-6


def equivalent_mim(length, width, units):
    """Length and width of one MIM with the area and perimeter of the given number of units.

    The kit draws one area deviation per instance and scales it by 1/sqrt(area), so this
    instance has the spread of the units drawn apart. With m=N all units would share one draw.
    """
    total = units * (length + width)
    root = math.sqrt(total * total - 4 * units * length * width)
    return (total - root) / 2, (total + root) / 2


def _micron(value):
    return f"{value * 1e6:.9g}u"


def merge(lines):
    """Returns the merged netlist lines and the number of devices before and after."""
    out, groups = [], {}
    before = 0
    for line in _joined(lines):
        tokens = line.split()
        if not tokens or tokens[0][0] not in "xX":
            out.append(line)
            continue
        model = next((t for t in tokens[1:] if "=" not in t and t.lower() in tuple(FRINGE) + MIM_MODELS), None)
        if model is None:
            out.append(line)
            continue
        before += 1
        at = tokens.index(model)
        model = model.lower()
        nets, params = tokens[1:at], _params(tokens[at + 1:])
        if params.get("m", "1") not in ("1", "1.0"):
            raise NetlistError(f"a device that already has m: {line}")

        # MIM UNITS
        if model in MIM_MODELS:
            if len(nets) != 2:
                raise NetlistError(f"a MIM without two nets: {line}")
            rest = tuple((k, v) for k, v in params.items() if k != "m")
            key = (model, tuple(nets), rest)

        # FINGERS
        else:
            if len(nets) != 4:
                raise NetlistError(f"a transistor without four nets: {line}")
            if _value(params.get("rfmode", "0")) != 0:
                raise NetlistError(f"an RF transistor, whose fringe is not modelled here: {line}")
            drain, gate, source, bulk = nets
            if drain == gate == source == bulk:
                continue
            rest = tuple((k, v) for k, v in params.items() if k not in SUMMED + ("ng", "m"))
            key = (model, gate, bulk, frozenset((drain, source)), f"{finger_width(params):.6e}", rest)

        if key not in groups:
            groups[key] = []
            out.append(key)
        groups[key].append((nets, params))

    merged = []
    count = 0
    for item in out:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        members = groups[item]
        index = count
        name = f"X{index}m"
        count += 1

        # ONE MIM OF EQUAL AREA AND PERIMETER
        if item[0] in MIM_MODELS:
            params = OrderedDict(item[2])
            if len(members) > 1:
                length, width = equivalent_mim(_value(params["l"]), _value(params["w"]), len(members))
                params["l"], params["w"] = _micron(length), _micron(width)
            text = " ".join(f"{k}={v}" for k, v in params.items())
            merged.append(f"{name} {' '.join(item[1])} {item[0]} {text}")
            continue

        # ONE TRANSISTOR OF SUMMED SIZE
        drain, gate, source, bulk = members[0][0]
        totals = dict.fromkeys(SUMMED, 0.0)
        fingers = 0
        for nets, params in members:
            swapped = nets[0] != drain
            for key in SUMMED:
                totals[key] += _value(params.get(SWAPPED.get(key, key) if swapped else key, "0"))
            fingers += int(_value(params.get("ng", "1")))
        text = " ".join(f"{k}={v}" for k, v in item[5])
        sizes = " ".join(f"{key}={totals[key]:.6g}" for key in SUMMED)
        merged.append(f"{name} {drain} {gate} {source} {bulk} {item[0]} {sizes} ng={fingers} {text}")

        # FRINGE OF THE REMOVED INSTANCES
        # Every extracted instance carries one finger's fringe on each side and the merged device
        # carries one, so the other N-1 go back as plain capacitors. They are linear in the kit.
        if len(members) > 1:
            value = (len(members) - 1) * fringe(item[0], float(item[4]))
            for side, net in (("d", drain), ("s", source)):
                if net != gate:
                    merged.append(f"Cf{index}{side} {gate} {net} {value:.6g}")
    return merged, before, count


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        with open(args.source) as handle:
            lines = handle.readlines()
        merged, before, after = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    if before == 0:
        print(f"merge_fingers: no transistor or MIM in {args.source}", file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.write("\n".join(merged) + "\n")
    print(f"merge_fingers: {before} devices into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
