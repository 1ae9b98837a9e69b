import os
import sys

import pya

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SHOWN = {"1/0", "5/0", "8/0", "10/0", "30/0", "50/0", "67/0", "36/0", "126/0", "125/0"}


def snapshot(gds, png, width=1000):
    view = pya.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    for node in view.each_layer():
        if not node.has_children():
            node.visible = node.source.split("@")[0] in SHOWN
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1, 1)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[2])), exist_ok=True)
    snapshot(sys.argv[1], sys.argv[2])
