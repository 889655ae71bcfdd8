import argparse
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "layout"))
import png  # noqa: E402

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

    layout = db.Layout()
    layout.read(args.gds)
    png.save_picture(layout, layout.top_cell().name, SHOWN, args.out, args.width)


if __name__ == "__main__":
    main()
