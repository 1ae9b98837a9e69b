import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]
os.environ["PDK"] = "ihp-sg13g2"

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

PITCH = 4.5
PLATE = 1.9      # half of a unit's Metal5 bottom plate
TOP = 1.26       # half of a unit's TopMetal1 top plate
MIM = 1.3
# the bridge is 2.65 um, about 0.4 fF above a unit: with the units' own strays alike on both
# segments, that makes up for the 12.6 fF from mid to ground and gives an lsb unit 1/32 of an msb unit
BRIDGE_SIZE = 2.65
STRAP = 0.85     # half of a TopMetal1 strap
TRACK = 0.1      # half of a Metal3 or Metal4 track
CUT = 0.095      # half of a Via3 or Via4
TOPCUT = 0.21    # half of a TopVia1
TRACK_PITCH = 0.44
LINK = 0.5       # half of a Metal5 link between dummies
# the bridge's bottom plate runs on under the mid stub: the extra mid-to-top
# capacitance balances the strays from mid to ground, 31 to 1
BRIDGE_TRIM = 0.9

# strap ends keep TM1.b (1.64 um) to the next dummy's top plate
STRAP_END = PITCH - TOP - 1.64 - 0.01

# buses run outside the ring, TM1.b away from its top plates
BUS_NEAR = 3.3
BUS_FAR = 5.0
BUS_MIDDLE = (BUS_NEAR + BUS_FAR) / 2

LAYERS = {
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}
TEXT = {"metal3": (30, 25), "metal4": (50, 25), "metal5": (67, 25), "topmetal1": (126, 25)}

# rows 1 to 8 from the bottom; msb point-symmetric about its centre, small bits inside
MSB = ["5555", "5555", "4334", "4124", "4204", "4334", "5555", "5555"]
# lsb: the same pattern, L5 takes the M0 place and "x" is a plate-only slot
LSB = ["5x55", "5555", "4334", "4124", "4254", "4334", "5555", "5555"]

MSB_COLUMNS = [1, 2, 3, 4]
SEPARATOR = 5
LSB_COLUMNS = [6, 7, 8, 9]
SHARED = 10      # ring column shared with the other side
ROWS = 10
RING_TOP = (ROWS - 1) * PITCH
BRIDGE = (ROWS - 1, SEPARATOR)

# a column of dummies parts the top straps from the mid straps; the bridge caps it
# so that the only place where top meets mid is the bridge itself

# ring places that a strap crosses hold only a Metal5 plate on vss, because a
# strap must never touch a dummy's top plate
PLATE_ONLY = {(0, 1), (0, 2), (0, 3), (0, 4), (9, 6), (9, 7), (9, 8), (9, 9)}


class Side:
    def __init__(self, top, layout, unit, bridge, suffix, mirrored):
        self.top = top
        self.layout = layout
        self.unit = unit
        self.bridge = bridge
        self.suffix = suffix
        self.mirrored = mirrored

    def x(self, value):
        return 2 * SHARED * PITCH - value if self.mirrored else value

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((self.x(x1), self.x(x2)))
        bottom, top = sorted((y1, y2))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(pya.DBox(left, bottom, right, top))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, x, y, net):
        text = pya.DText(net, pya.DTrans(pya.DVector(self.x(x), y)))
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(text)

    def unit_at(self, row, column, cell=None, half=MIM):
        origin = pya.DVector(self.x(column * PITCH) - half, row * PITCH - half)
        self.top.insert(pya.DCellInstArray((cell or self.unit).cell_index(), pya.DTrans(origin)))


def draw_side(side):
    # capacitor units
    bits = {}
    for row, pattern in enumerate(MSB, start=1):
        for column, bit in zip(MSB_COLUMNS, pattern):
            bits[(row, column)] = ("bp", int(bit))
    for row, pattern in enumerate(LSB, start=1):
        for column, bit in zip(LSB_COLUMNS, pattern):
            if bit != "x":
                bits[(row, column)] = ("bl", int(bit))
    for row, column in bits:
        side.unit_at(row, column)
    side.unit_at(*BRIDGE, cell=side.bridge, half=BRIDGE_SIZE / 2)

    # dummies: the ring, the separator and the lsb's spare slot
    ring = {(row, column) for row in range(ROWS) for column in range(SHARED + 1)
            if row in (0, ROWS - 1) or column in (0, SEPARATOR, SHARED)}
    ring.discard(BRIDGE)
    spare = [(row, column) for row in range(1, 9) for column in LSB_COLUMNS
             if (row, column) not in bits]
    # the first side draws the shared column
    drawn = {place for place in ring if not (side.mirrored and place[1] == SHARED)}
    for row, column in sorted(drawn) + spare:
        side.square("metal5", column * PITCH, row * PITCH, PLATE)
        if (row, column) in ring and (row, column) not in PLATE_ONLY:
            side.unit_at(row, column)

    # dummy links on metal5, and on topmetal1 with a topvia1 where both are units
    for row, column in sorted(ring):
        for next_row, next_column in ((row + 1, column), (row, column + 1)):
            if (next_row, next_column) not in ring:
                continue
            if (row, column) not in drawn and (next_row, next_column) not in drawn:
                continue
            x, y = column * PITCH, row * PITCH
            x2, y2 = next_column * PITCH, next_row * PITCH
            side.box("metal5", x - LINK, y - LINK, x2 + LINK, y2 + LINK)
            if {(row, column), (next_row, next_column)} & PLATE_ONLY:
                continue
            side.box("topmetal1", x - STRAP, y - STRAP, x2 + STRAP, y2 + STRAP)
            side.square("topvia1", (x + x2) / 2, (y + y2) / 2, TOPCUT)

    # top: a strap up each msb column from the bus below the ring
    for column in MSB_COLUMNS:
        x = column * PITCH
        side.box("topmetal1", x - STRAP, -BUS_FAR, x + STRAP, 8 * PITCH + STRAP_END)
    left, right = MSB_COLUMNS[0] * PITCH, SEPARATOR * PITCH
    side.box("topmetal1", left - STRAP, -BUS_FAR, right + STRAP, -BUS_NEAR)
    side.label("topmetal1", (left + right) / 2, -BUS_MIDDLE, "top" + side.suffix)

    # bridge bottom plate to the top bus on metal4 under the separator's dummies,
    # between two vss tracks that keep its field off the lsb plates beside; they
    # stand 1.5 um off, because at minimum space they added 10 fF to top
    x = SEPARATOR * PITCH
    side.box("metal4", x - TRACK, -BUS_MIDDLE - 0.15, x + TRACK, RING_TOP + 0.15)
    for shield in (x - 1.5, x + 1.5):
        side.box("metal4", shield - TRACK, -0.15, shield + TRACK, 8 * PITCH + 0.15)
        for row in range(9):
            side.square("via4", shield, row * PITCH, CUT)
    side.square("via4", x, RING_TOP, CUT)
    side.square("via4", x, -BUS_MIDDLE, CUT)
    side.box("metal5", x - 0.45, -BUS_MIDDLE - 0.45, x + 0.45, -BUS_MIDDLE + 0.45)
    side.square("topvia1", x, -BUS_MIDDLE, TOPCUT)

    # mid: a strap down each lsb column from the bus above the ring, and a stub into the bridge
    for column in LSB_COLUMNS:
        x = column * PITCH
        side.box("topmetal1", x - STRAP, PITCH - STRAP_END, x + STRAP, RING_TOP + BUS_FAR)
    x = SEPARATOR * PITCH
    side.box("topmetal1", x - STRAP, RING_TOP, x + STRAP, RING_TOP + BUS_FAR)
    side.box("metal5", x - 0.5, RING_TOP, x + 0.5, RING_TOP + PLATE + BRIDGE_TRIM)
    left, right = SEPARATOR * PITCH, LSB_COLUMNS[-1] * PITCH
    side.box("topmetal1", left - STRAP, RING_TOP + BUS_NEAR, right + STRAP, RING_TOP + BUS_FAR)
    side.label("topmetal1", (left + right) / 2, RING_TOP + BUS_MIDDLE, "mid" + side.suffix)

    # bottom plates: a metal4 track per bit under its own row, shielded from the
    # straps by the plates, to a metal3 riser under a ring column
    def riser(kind, bit):
        if kind == "bp":
            return (bit - 2.5) * TRACK_PITCH
        return SHARED * PITCH - 0.33 - (5 - bit) * TRACK_PITCH

    def offset(kind, bit):
        return (bit - 2.5) * TRACK_PITCH if kind == "bp" else (bit - 3) * TRACK_PITCH

    tracks = {}
    for (row, column), (kind, bit) in bits.items():
        tracks.setdefault((kind, bit, row), []).append(column)
    # the spare slot's plate reaches vss on the lsb's sixth track
    for row, column in spare:
        tracks[("vss", 6, row)] = [column]
    lowest = {}
    for (kind, bit, row), columns in sorted(tracks.items()):
        y = row * PITCH + offset(kind, bit)
        end = SHARED * PITCH if kind == "vss" else riser(kind, bit)
        xs = [column * PITCH for column in columns] + [end]
        side.box("metal4", min(xs) - 0.15, y - TRACK, max(xs) + 0.15, y + TRACK)
        for column in columns:
            side.square("via4", column * PITCH, y, CUT)
        side.square("via4" if kind == "vss" else "via3", end, y, CUT)
        if kind != "vss":
            lowest[(kind, bit)] = min(lowest.get((kind, bit), y), y)
    for (kind, bit), low in sorted(lowest.items()):
        x = riser(kind, bit)
        side.box("metal3", x - TRACK, low - 0.15, x + TRACK, RING_TOP + BUS_FAR)
        side.label("metal3", x, RING_TOP + BUS_FAR - 0.3, f"{kind}{side.suffix}{bit}")


def build(path):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cdac")
    unit = layout.create_cell("cmim", "SG13_dev", {"w": 2.6e-6, "l": 2.6e-6})
    bridge = layout.create_cell("cmim", "SG13_dev", {"w": BRIDGE_SIZE * 1e-6, "l": BRIDGE_SIZE * 1e-6})
    draw_side(Side(top, layout, unit, bridge, "_p", mirrored=False))
    draw_side(Side(top, layout, unit, bridge, "_n", mirrored=True))
    vss = pya.DText("vss", pya.DTrans(pya.DVector(SHARED * PITCH, (ROWS - 1) * PITCH)))
    top.shapes(layout.layer(*TEXT["metal5"])).insert(vss)
    layout.write(path)


if __name__ == "__main__":
    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
    build(sys.argv[1])
