"""Prints the datasheet's table of the largest crystal ESR against C0 from a sign-off run's
rn and pins logs: the ESR for which |R_n| is five times the ESR at the worst corner of each
C0, and whether every mode above f0 decays there at every corner."""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
RM = {12: 80.0, 32: 40.0}
MAIN_C0 = "2p"


def read(path):
    try:
        return path.read_text().splitlines()
    except OSError as error:
        sys.exit(f"cannot read {path}: {error}")


def rn_sweep(log):
    """C0 in pF to R_n over R_m, from lines "c0 2p rn_ratio 8.33"."""
    found = {}
    for line in read(log):
        words = line.split()
        if len(words) == 4 and words[0] == "c0" and words[2] == "rn_ratio":
            found[float(words[1].rstrip("p"))] = float(words[3])
    return found


def pins_sweep(log):
    """C0 in pF to the slowest mode's growth over 100 ns, the main C0 from its own figure."""
    found = {}
    for line in read(log):
        words = line.split()
        if len(words) >= 4 and words[0] == "c0" and words[2] == "pole_growth":
            found[float(words[1].rstrip("p"))] = float(words[3])
        match = re.fullmatch(r"pole_growth = (\S+)", line.strip())
        if match:
            found[float(MAIN_C0.rstrip("p"))] = float(match.group(1))
    return found


def table(spec):
    rows = {}
    for megahertz in (12, 32):
        for corner in CORNERS:
            rn = rn_sweep(spec / f"rn{megahertz}" / corner / "run.log")
            pins = pins_sweep(spec / f"pins{megahertz}" / corner / "run.log")
            if not rn or not pins:
                sys.exit(f"no C0 sweep in the {megahertz} MHz logs at {corner}")
            for c0, ratio in rn.items():
                entry = rows.setdefault(c0, {}).setdefault(megahertz, {"esr": None, "corner": "", "decays": True})
                esr = ratio * RM[megahertz] / 5
                if entry["esr"] is None or esr < entry["esr"]:
                    entry["esr"], entry["corner"] = esr, corner
                if c0 not in pins:
                    entry["decays"] = None
                elif entry["decays"] is not None:
                    entry["decays"] = entry["decays"] and pins[c0] < 1
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the run's spec folder, for example build/signoff/xosc/spec")
    args = parser.parse_args(argv)
    rows = table(args.spec)
    print("| C0 (pF) | 12 MHz: largest ESR (ohm) | at | 32 MHz: largest ESR (ohm) | at | Modes above f0 |")
    print("|---|---|---|---|---|---|")
    for c0 in sorted(rows):
        cells = []
        modes = []
        for megahertz in (12, 32):
            entry = rows[c0].get(megahertz)
            cells += [f"{entry['esr']:.0f}", entry["corner"]] if entry else ["", ""]
            modes.append({True: "decay", False: "GROW", None: "not run"}[entry["decays"]] if entry else "not run")
        verdict = modes[0] if modes[0] == modes[1] else f"{modes[0]} (12 MHz), {modes[1]} (32 MHz)"
        print(f"| {c0:g} | " + " | ".join(cells) + f" | {verdict} |")


if __name__ == "__main__":
    main()
