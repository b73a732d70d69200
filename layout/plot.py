import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CELLS = ["la", "rsense", "fbdiv", "bias"]
SPACE = 40.0
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (86, 20)}


def main(folder, target):
    joined = db.Layout()
    joined.dbu = 0.001
    top = joined.create_cell("core")
    x = 0.0
    for name in CELLS:
        source = db.Layout()
        source.read(str(Path(folder) / f"{name}.gds"))
        cell = joined.create_cell(name)
        cell.copy_tree(source.cell(name))
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + SPACE

    # only the layers that show the floorplan, so the picture stays small
    for index in list(joined.layer_indexes()):
        info = joined.get_info(index)
        if (info.layer, info.datatype) not in SHOWN:
            joined.clear_layer(index)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(joined, True)
    props = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(props), index, True)
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(target), 1200, 640)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
