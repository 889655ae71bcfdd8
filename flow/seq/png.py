import argparse
import os

import klayout.db as db
import klayout.lay as lay

# diffusion, poly, li1, met1 to met5 and their vias
SHOWN = [
    (65, 20), (66, 20), (67, 20), (67, 44), (68, 20), (68, 44),
    (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (71, 44), (72, 20),
]


def main():
    parser = argparse.ArgumentParser(description="picture of the routed sequencer")
    parser.add_argument("gds")
    parser.add_argument("--out", default="doc/seqflow.png")
    parser.add_argument("--width", type=int, default=600)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, False)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(lyp)
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()

    box = view.cellview(0).layout().top_cell().dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.out, args.width, height)


if __name__ == "__main__":
    main()
