"""Merges the parallel fingers and MIM units of an extracted netlist into single devices.

Magic extracts every finger of a drawn transistor and every MIM unit as a device of its
own, which multiplies the cost of each transient time point by the finger count. Fingers
with the same model, length, gate, bulk and source-drain pair become one device of the
summed width, junction areas and perimeters, with ng the finger count; MIM units with the
same plates and size become one instance with m the unit count. Dummies, whose four
terminals are one net, are left out. Every other line, parasitic capacitors included,
passes through unchanged.
"""

import argparse
import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
MIM_MODELS = ("cap_cmim",)
SUMMED = ("w", "ad", "as", "pd", "ps")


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


def merge(lines):
    """Returns the merged netlist lines and the number of devices before and after."""
    out, groups, order = [], {}, []
    before = 0
    for line in _joined(lines):
        tokens = line.split()
        if not tokens or tokens[0][0] not in "xX":
            out.append(line)
            continue
        model = next((t for t in tokens[1:] if "=" not in t and t.lower() in MOS_MODELS + MIM_MODELS), None)
        if model is None:
            out.append(line)
            continue
        before += 1
        at = tokens.index(model)
        nets, params = tokens[1:at], _params(tokens[at + 1:])
        if model.lower() in MOS_MODELS:
            if len(nets) != 4:
                raise NetlistError(f"a transistor without four nets: {line}")
            drain, gate, source, bulk = nets
            if drain == gate == source == bulk:
                continue
            rest = tuple((k, v) for k, v in params.items() if k not in SUMMED + ("ng", "m"))
            key = (model, gate, bulk, frozenset((drain, source)), rest)
        else:
            if len(nets) != 2:
                raise NetlistError(f"a MIM without two nets: {line}")
            rest = tuple((k, v) for k, v in params.items() if k != "m")
            key = (model, tuple(nets), rest)
        if params.get("m", "1") not in ("1", "1.0"):
            raise NetlistError(f"a device that already has m: {line}")
        if key not in groups:
            groups[key] = []
            order.append(key)
            out.append(key)
        groups[key].append((nets, params))
    merged = []
    for item in out:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        members = groups[item]
        name = f"X{len(merged)}m"
        if item[0].lower() in MOS_MODELS:
            drain, gate, source, bulk = members[0][0]
            totals = dict.fromkeys(SUMMED, 0.0)
            fingers = 0
            for nets, params in members:
                swapped = nets[0] != drain
                for key in SUMMED:
                    side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(key, key) if swapped else key
                    totals[key] += _value(params.get(side, "0"))
                fingers += int(_value(params.get("ng", "1")))
            text = " ".join(f"{k}={v}" for k, v in item[4])
            sizes = " ".join(f"{key}={totals[key]:.6g}" for key in SUMMED)
            merged.append(f"{name} {drain} {gate} {source} {bulk} {item[0]} {sizes} ng={fingers} {text}")
        else:
            text = " ".join(f"{k}={v}" for k, v in item[2])
            merged.append(f"{name} {' '.join(item[1])} {item[0]} {text} m={len(members)}")
    after = sum(1 for item in out if isinstance(item, tuple))
    return merged, before, after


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
