import argparse
import json
import math
import os
import sys
from pathlib import Path
from xml.etree import ElementTree

import klayout.db as db

TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
LAYER_FILE = TECH / "sg13g2.lyp"
RULE_FILE = TECH / "drc" / "rule_decks" / "sg13g2_tech_default.json"
NAMES = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block", "IND.drawing", "TopMetal2.drawing"]
NAMES += [f"Metal{number}.drawing" for number in range(1, 6)]
CIRCLE_POINTS = 256  # the grown tie region falls short of a true circle by under 2 nm at 20 um


class CannotJudge(Exception):
    pass


def kit_layers():
    try:
        entries = ElementTree.parse(LAYER_FILE).getroot().iter("properties")
        found = {entry.findtext("name"): entry.findtext("source", "").split("@")[0] for entry in entries}
    except (OSError, ElementTree.ParseError) as error:
        raise CannotJudge(f"cannot read the kit's layer table {LAYER_FILE}: {error}") from None
    missing = [name for name in NAMES if "/" not in (found.get(name) or "")]
    if missing:
        raise CannotJudge(f"{LAYER_FILE} names no layer {', '.join(missing)}")
    return {name: tuple(int(part) for part in found[name].split("/")) for name in NAMES}


def kit_rules():
    try:
        values = json.loads(RULE_FILE.read_text())["drc_rules"]
        wide = [("M1.e", "Metal1", "M1_e"), ("M1.f", "Metal1", "M1_f")]
        wide += [(f"M{number}.{kind}", f"Metal{number}", f"Mn_{kind}") for number in range(2, 6) for kind in "ef"]
        wide += [("TM2.bR", "TopMetal2", "TM2_bR")]
        return float(values["LU_b"]), [(rule, layer, *(float(values[key + end]) for end in ("", "_w", "_cr"))) for rule, layer, key in wide]
    except (OSError, ValueError, KeyError) as error:
        raise CannotJudge(f"cannot read the rule values from {RULE_FILE}: {error!r}") from None


def load(path, name):
    if not Path(path).is_file():
        raise CannotJudge(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CannotJudge(f"{path}: unreadable: {error}") from None
    if not layout.has_cell(name):
        raise CannotJudge(f"{path}: no cell {name}")
    return layout, layout.cell(name)


def flat(layout, cell, number):
    index = layout.find_layer(*number)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def um(value, dbu):
    return f"{value * dbu:.3f}"


def latch_up(shapes, reach, dbu):
    """Pieces of N+ outside an NWell farther than reach from every substrate tie: [(box, farthest or None)]."""
    outside = shapes["NWell.drawing"] + shapes["PWell.block"]
    nplus = shapes["Activ.drawing"] - shapes["pSD.drawing"] - shapes["nSD.block"] - outside
    ties = (shapes["Activ.drawing"] & shapes["pSD.drawing"]) - outside
    radius = reach / dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)])
    covered = db.Region()
    for tie in ties.each():
        covered.insert(tie.minkowski_sum(circle, True))
    found = []
    for piece in (nplus - covered.merged()).each():
        farthest = None
        if not ties.is_empty():
            farthest = max(min(tie_distance(point, tie) for tie in ties.each()) for point in piece.each_point_hull())
        found.append((piece.bbox().to_dtype(dbu), farthest))
    return sorted(found, key=lambda item: -(item[1] or math.inf)), nplus.count(), ties.count()


def tie_distance(point, polygon):
    if polygon.inside(point):
        return 0.0
    return min(edge.euclidian_distance(point) for edge in polygon.each_edge())


def wide_spacing(metal, space, width, run, dbu):
    """Edge pairs closer than space beside a part wider than width, over a parallel run above run."""
    wide = metal.sized(-round(width / 2 / dbu)).sized(round(width / 2 / dbu))
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Euclidian, None, round(run / dbu) + 1, None)
    found = {}
    for pair in pairs.each():
        first, second = sorted((str(pair.first), str(pair.second)))
        found.setdefault((first, second), pair)
    return sorted(found.values(), key=lambda pair: pair.distance())


def judge(path, name, layers, reach, wide_rules):
    layout, cell = load(path, name)
    dbu = layout.dbu
    shapes = {key: flat(layout, cell, number) for key, number in layers.items()}
    if all(region.is_empty() for region in shapes.values()):
        raise CannotJudge(f"{path}: cell {name} has no shape on any layer that these rules read")
    counts = {}
    far, areas, ties = latch_up(shapes, reach, dbu)
    for piece, farthest in far:
        where = "no substrate tie in the cell" if farthest is None else f"{um(farthest, dbu)} um from the nearest substrate tie"
        print(f"{path}: LU.b: N+ area at {piece} reaches {where} (at most {reach:g} um)")
    worst = f", worst {um(far[0][1], dbu)} um" if far and far[0][1] is not None else ""
    counts["LU.b"] = (len(far), f"{areas} N+ areas, {ties} substrate ties{worst}")
    for rule, layer, space, width, run in wide_rules:
        metal = shapes[f"{layer}.drawing"]
        if layer == "TopMetal2":
            metal = metal - shapes["IND.drawing"]
        pairs = wide_spacing(metal, space, width, run, dbu)
        for pair in pairs:
            print(f"{path}: {rule}: {um(pair.distance(), dbu)} um at {pair.bbox().to_dtype(dbu)}, "
                  f"beside {layer} wider than {width:g} um over a run above {run:g} um (at least {space:g} um)")
        worst = f", worst {um(pairs[0].distance(), dbu)} um" if pairs else ""
        counts[rule] = (len(pairs), f"{metal.count()} {layer} shapes{worst}")
    for rule, (count, about) in counts.items():
        print(f"{path}: {rule} {count} violations ({about})")
    return sum(count for count, _ in counts.values())


def main():
    parser = argparse.ArgumentParser(description="LU.b and the wide-metal spacing rules of SG13G2 on GDS files.")
    parser.add_argument("gds", nargs="+", help="GDS files, each checked on the cell named like the file")
    parser.add_argument("--cell", help="the cell to check in every file")
    arguments = parser.parse_args()
    try:
        layers = kit_layers()
        reach, wide_rules = kit_rules()
    except CannotJudge as error:
        print(f"error: {error}")
        return 2
    failed, status = 0, 0
    for path in arguments.gds:
        try:
            failed += judge(path, arguments.cell or Path(path).stem, layers, reach, wide_rules)
        except CannotJudge as error:
            print(f"error: {error}")
            status = 2
    print(f"{failed} violations in {len(arguments.gds)} files" + ("; some files could not be judged" if status else ""))
    return status or (1 if failed else 0)


if __name__ == "__main__":
    sys.exit(main())
