import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]
os.environ["PDK"] = "ihp-sg13g2"

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "metal1": (8, 0),
    "psd": (14, 0), "nwell": (31, 0), "metal2": (10, 0), "via1": (19, 0), "metal3": (30, 0),
    "via2": (29, 0), "metal4": (50, 0), "via3": (49, 0), "metal5": (67, 0), "via4": (66, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
TEXT = {
    "metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25), "metal4": (50, 25),
    "metal5": (67, 25), "topmetal1": (126, 25),
}


def new_layout(name):
    layout = pya.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def device(layout, name, **params):
    # sizes in metres or SPICE strings: a plain 1.0 draws a device one metre wide
    return layout.create_cell(name, "SG13_dev", params)


def place(cell, child, x, y, rotation=0, mirror=False):
    trans = pya.DTrans(rotation // 90, mirror, pya.DVector(x, y))
    return cell.insert(pya.DCellInstArray(child.cell_index(), trans))


def box(cell, layer, x1, y1, x2, y2):
    left, right = sorted((x1, x2))
    bottom, top = sorted((y1, y2))
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(pya.DBox(left, bottom, right, top))


def via(layout, bottom, top, columns=1, rows=1):
    return device(layout, "via_stack", b_layer=bottom, t_layer=top,
                  vn_columns=columns, vn_rows=rows)


def label(cell, layer, net, x, y):
    text = pya.DText(net, pya.DTrans(pya.DVector(x, y)))
    cell.shapes(cell.layout().layer(*TEXT[layer])).insert(text)


def bounds(cell):
    return cell.dbbox()


def write(layout, path):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
