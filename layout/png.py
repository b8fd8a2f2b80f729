import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1600
MARGIN = 1.0


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    index = view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    box = view.cellview(index).layout().top_cell().dbbox().enlarged(MARGIN, MARGIN)
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.save_image_with_options(png, WIDTH, height, 0, 2, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: png.py IN.gds OUT.png")
    render(sys.argv[1], sys.argv[2])
