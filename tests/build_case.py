import runpy
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from rules import kit_layers  # noqa: E402  the same layer numbers as the check


def build(case, folder, layers, reverse):
    shapes = runpy.run_path(str(case))["SHAPES"]
    name = Path(case).stem + ("_reversed" if reverse else "")
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    if not shapes:
        cell.shapes(layout.layer(200, 0)).insert(db.DBox(0, 0, 1, 1))  # on a layer that no rule reads
    for layer, *corners in reversed(shapes) if reverse else shapes:
        cell.shapes(layout.layer(*layers[layer if "." in layer else f"{layer}.drawing"])).insert(db.DBox(*corners))
    layout.write(str(Path(folder) / f"{name}.gds"))


if __name__ == "__main__":
    for path in sys.argv[2:]:
        for reverse in (False, True):
            build(path, sys.argv[1], kit_layers(), reverse)
