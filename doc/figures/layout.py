import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build/layout/vco.gds"
PNG = Path(__file__).with_name("vco_layout.png")
WIDTH, HEIGHT = 1400, 620

# Device internals hide the wiring at this scale, so only wells, diffusion, poly and the metals are drawn.
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main():
    parser = argparse.ArgumentParser(description="The drawn ring from its GDS.")
    parser.add_argument("--gds", type=Path, default=GDS, help="by default the GDS of make layout")
    parser.add_argument("--output", type=Path, default=PNG)
    arguments = parser.parse_args()

    if not arguments.gds.is_file():
        sys.exit(f"{arguments.gds} does not exist; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(arguments.gds), True)
    view.max_hier()
    properties = view.begin_layers()
    while not properties.at_end():
        node = properties.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        properties.next()
    box = view.cellview(0).layout().top_cell().dbbox()
    view.zoom_box(box.enlarged(db.DVector(2, 2)))
    view.save_image(str(arguments.output), WIDTH, HEIGHT)
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
