"""Render the drawn core cells side by side into one PNG."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

CELLS = ["pnp_pair", "res_r1r2", "ota_ptat"]
SHOWN = [
    (64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20),
    (69, 20), (70, 20), (71, 20), (89, 44), (86, 20),
]


def save_picture(layout, name, shown, out, width, margin=0):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.create_layout(False)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell_name = name
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(lyp)
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in shown
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width()) + margin
    view.save_image(out, width, height)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout")
    parser.add_argument("--out", default="doc/layout.png")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    x = 0.0
    for name in CELLS:
        part = db.Layout()
        part.read(os.path.join(args.gds, f"{name}.gds"))
        source = part.cell(name)
        target = layout.create_cell(name)
        target.copy_tree(source)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 10.0

    save_picture(layout, "core", SHOWN, args.out, args.width, margin=20)

if __name__ == "__main__":
    main()
