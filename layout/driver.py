import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
import kit  # noqa: E402

pya = kit.pya

SIZES = [1, 2, 4, 8, 16]
FINGER = 2.0       # widest finger, um
RISER = 0.52       # pitch of the metal3 risers in a column
MARGIN = 0.45      # device to column edge
RAIL_N = 0.78      # ptap rail height
RAIL_P = 1.0       # ntap rail height, NBL.a wants 1 um
NARROW = 0.2
WIDE = 0.4


def devices(units):
    # name: (type, width um, length um, inner, gate, outer), as in spice/driver.spice
    u = units
    nand, nor_n, nor_p = 0.6 + 0.06 * u, 0.4 + 0.04 * u, 1.8 + 0.18 * u
    table = {
        "offb_n": ("nmos", 0.3, 0.13, "offb", "off", "vss"),
        "offb_p": ("pmos", 0.6, 0.13, "offb", "off", "vdd"),
        "epb_n1": ("nmos", nand, 0.13, "epb", "up", "x1"),
        "epb_n2": ("nmos", nand, 0.13, "x1", "offb", "vss"),
        "epb_p1": ("pmos", nand, 0.13, "epb", "up", "vdd"),
        "epb_p2": ("pmos", nand, 0.13, "epb", "offb", "vdd"),
        "enb_n1": ("nmos", nand, 0.13, "enb", "dn", "x2"),
        "enb_n2": ("nmos", nand, 0.13, "x2", "offb", "vss"),
        "enb_p1": ("pmos", nand, 0.13, "enb", "dn", "vdd"),
        "enb_p2": ("pmos", nand, 0.13, "enb", "offb", "vdd"),
        "ec_n1": ("nmos", nor_n, 0.13, "ec", "up", "vss"),
        "ec_n2": ("nmos", nor_n, 0.13, "ec", "dn", "vss"),
        "ec_n3": ("nmos", nor_n, 0.13, "ec", "off", "vss"),
        "ec_p1": ("pmos", nor_p, 0.13, "y1", "up", "vdd"),
        "ec_p2": ("pmos", nor_p, 0.13, "y2", "dn", "y1"),
        "ec_p3": ("pmos", nor_p, 0.13, "ec", "off", "y2"),
        "ep_n": ("nmos", 0.6 + 0.08 * u, 0.13, "ep", "epb", "vss"),
        "ep_p": ("pmos", 1.2 + 0.16 * u, 0.13, "ep", "epb", "vdd"),
        "en_n": ("nmos", 0.6 + 0.08 * u, 0.13, "en", "enb", "vss"),
        "en_p": ("pmos", 1.2 + 0.16 * u, 0.13, "en", "enb", "vdd"),
        "ecb_n": ("nmos", 0.6 + 0.16 * u, 0.13, "ecb", "ec", "vss"),
        "ecb_p": ("pmos", 1.2 + 0.32 * u, 0.13, "ecb", "ec", "vdd"),
    }
    # both plates' switches, the n plate with ep and en exchanged
    for plate, out, (p_gate, n_gate) in (("p", "bp", ("ep", "en")), ("n", "bn", ("en", "ep"))):
        table[plate + "p_n"] = ("nmos", 0.15 * u, 0.13, out, p_gate, "vrefp")
        table[plate + "p_p"] = ("pmos", 0.5 * u, 0.13, out, p_gate + "b", "vrefp")
        table[plate + "n_n"] = ("nmos", 0.25 * u, 0.13, out, n_gate, "vrefn")
        table[plate + "n_p"] = ("pmos", 0.15 * u, 0.13, out, n_gate + "b", "vrefn")
        table[plate + "c_n"] = ("nmos", 0.5 * u, 0.35, out, "ec", "vcm")
        table[plate + "c_p"] = ("pmos", 0.6 * u, 0.25, out, "ecb", "vcm")
    return table


# columns left to right, each an nmos under a pmos; the two plates' banks are alike, and the
# decode's order puts each gate net's drivers halfway along its track between the two banks
BANK = ["{}p", "{}c", "{}n"]
DECODE = [("offb_n", "offb_p"), ("ec_n3", "ec_p3"), ("epb_n1", "epb_p1"), ("enb_n1", "enb_p1"),
          ("ep_n", "ep_p"), ("en_n", "en_p"), ("ecb_n", "ecb_p"), ("ec_n1", "ec_p1"),
          ("ec_n2", "ec_p2"), ("enb_n2", "enb_p2"), ("epb_n2", "epb_p2")]
COLUMNS = ([(name.format("p") + "_n", name.format("p") + "_p") for name in BANK] + DECODE
           + [(name.format("n") + "_n", name.format("n") + "_p") for name in BANK])

# tracks up from the nmos row: the plates first, with room above them, and the references last,
# so that the plate risers from the pmos switches run beside no reference riser
TRACKS = ["bp", "bn", "x1", "x2", "ep", "en", "ec", "up", "dn", "off", "offb", "y1", "y2",
          "epb", "enb", "ecb", "vrefn", "vcm", "vrefp"]
PLATE_GAP = 0.6
WIDE_NETS = {"bp", "bn", "vrefp", "vrefn", "vcm"}
RAILS = {"nmos": "vss", "pmos": "vdd"}


def fingers(width):
    # the fewest fingers of at most FINGER um, each a whole number of 10 nm
    steps = round(width * 100)
    count = max(1, -(-steps // round(FINGER * 100)))
    while steps % count:
        count += 1
    return count


class Device:
    # one transistor as drawn for the nmos row, gate bar up and outer bar down

    def __init__(self, layout, name, kind, width, length):
        self.kind = kind
        count = fingers(width)
        self.cell = layout.create_cell("dev_" + name)
        pcell = kit.device(layout, kind, w=f"{width:.2f}u", l=f"{length:.2f}u", ng=count)
        self.cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans()))

        active = pcell.dbbox_per_layer(layout.layer(*kit.LAYERS["activ"]))
        self.width = active.width()
        self.bottom, self.top = active.bottom, active.top
        metal = layout.layer(*kit.LAYERS["metal1"])
        boxes = [shape.dbox for shape in pcell.shapes(metal).each() if shape.is_box()]
        strips = sorted({(round(box.left, 3), round(box.right, 3), round(box.bottom, 3), round(box.top, 3))
                         for box in boxes})
        poly = layout.layer(*kit.LAYERS["gatpoly"])
        gates = sorted({(round(s.dbox.left, 3), round(s.dbox.right, 3), round(s.dbox.top, 3))
                        for s in pcell.shapes(poly).each() if s.is_box()})
        self.outer_columns = strips[0::2]
        self.inner_columns = strips[1::2]
        self.gates = gates
        self.gate_y = self.top + 0.40
        self.inner_y = (self.bottom + self.top) / 2
        self.outer_y = self.bottom - 0.43

    def draw(self, left, right, riser):
        # left and right: the column's edges, riser: the inner riser, all in the device's own x
        cell, layout = self.cell, self.cell.layout()

        # gate bar with a contact over each finger
        first, last = self.gates[0], self.gates[-1]
        bar = self.top + 0.08
        kit.box(cell, "gatpoly", first[0] - 0.085, bar, last[1] + 0.085, self.top + 0.55)
        contact = kit.via(layout, "GatPoly", "Metal1")
        for gate_left, gate_right, gate_top in self.gates:
            kit.box(cell, "gatpoly", gate_left, gate_top - 0.01, gate_right, bar + 0.01)
            kit.place(cell, contact, (gate_left + gate_right) / 2, self.gate_y)
        kit.box(cell, "metal1", left + 0.1, self.gate_y - 0.08, right - 0.1, self.gate_y + 0.08)

        # inner columns on a metal2 strip
        pad = kit.via(layout, "Metal1", "Metal2")
        for strip in self.inner_columns:
            middle = (strip[0] + strip[1]) / 2
            kit.place(cell, pad, middle, self.inner_y)
            # narrow fingers leave the pad short of M1.d's area
            kit.box(cell, "metal1", middle - 0.145, self.inner_y - 0.16, middle + 0.145, self.inner_y + 0.16)
        # the strip reaches no further than the riser, to keep the plate's wiring small
        ends = [(strip[0] + strip[1]) / 2 for strip in self.inner_columns] + [riser]
        low, high = min(ends) - 0.145, max(ends) + 0.145
        if high - low < 0.8:
            middle = round((low + high) / 2 / 0.005) * 0.005
            low, high = middle - 0.4, middle + 0.4
        kit.box(cell, "metal2", low, self.inner_y - 0.1, high, self.inner_y + 0.1)

        # outer columns down to a metal1 bar
        for strip in self.outer_columns:
            kit.box(cell, "metal1", strip[0], self.bottom - 0.3, strip[1], strip[2] + 0.05)
        kit.box(cell, "metal1", left + 0.1, self.bottom - 0.56, right - 0.1, self.bottom - 0.3)


def plan(layout, units):
    table = devices(units)
    drawn = {}
    for name, (kind, width, length, *_) in table.items():
        drawn[name] = Device(layout, f"u{units}_{name}", kind, width, length)
    return table, drawn


def column_widths(table, drawn):
    widths = []
    for pair in COLUMNS:
        needed = max(max(drawn[name].width for name in pair) + 2 * MARGIN, riser_places(table, pair)[1])
        widths.append(round(needed + 0.005, 2))
    return widths


def riser_nets(entry):
    # left to right in a column: nmos outer, gate, inner, then pmos inner, gate, outer
    kind, _, _, inner, gate, outer = entry
    nets = [("outer", outer), ("gate", gate), ("inner", inner)]
    if outer == RAILS[kind]:
        nets.pop(0)
    return nets if kind == "nmos" else nets[::-1]


def riser_places(table, pair):
    # a wider gap after the pmos inner riser keeps the long plate riser off the gate riser
    places, x = [], 0.15 + RISER / 2
    for name in pair:
        for terminal, net in riser_nets(table[name]):
            places.append((name, terminal, net, x))
            x += RISER + (0.3 if terminal == "inner" and table[name][0] == "pmos" else 0)
    return places, x - RISER / 2 + 0.15


def build(layout, units, frame):
    table, drawn = plan(layout, units)
    top = layout.create_cell(f"driver_u{units}")
    n_height, p_height, channel, widths = frame
    total = sum(widths)

    # rows from the bottom, the devices lined up on the channel's side
    n_base = RAIL_N + 0.82
    n_top = n_base + n_height
    channel_bottom = n_top + 0.55 + 0.35
    p_low = channel_bottom + channel + 0.35 + 0.55
    p_top = p_low + p_height
    rail_p = p_top + 0.82
    cell_top = rail_p + RAIL_P

    # rails with their taps
    kit.place(top, kit.device(layout, "ptap1", w=f"{total:.2f}u", l=f"{RAIL_N:.2f}u"), 0, 0)
    kit.box(top, "metal1", 0, 0.09, total, RAIL_N - 0.09)
    kit.place(top, kit.device(layout, "ntap1", w=f"{total:.2f}u", l=f"{RAIL_P:.2f}u"), 0, rail_p)
    kit.box(top, "metal1", 0, rail_p + 0.08, total, cell_top - 0.08)
    kit.box(top, "nwell", -0.24, channel_bottom + channel + 0.35, total + 0.24, cell_top + 0.24)
    kit.label(top, "metal1", "vss", 0.5, RAIL_N / 2)
    kit.label(top, "metal1", "vdd", 0.5, rail_p + RAIL_P / 2)

    # devices, each column's pmos mirrored under the vdd rail
    risers = []
    left = 0.0
    tied = {}  # the previous column's rail tie in each row: how far it reaches from the rail
    for width, pair in zip(widths, COLUMNS):
        places, _ = riser_places(table, pair)
        for name in pair:
            device = drawn[name]
            offset = left + (width - device.width) / 2
            inner = [x for owner, terminal, _, x in places if owner == name and terminal == "inner"][0]
            device.draw(left - offset, left + width - offset, left + inner - offset)
            if device.kind == "nmos":
                base, sign, rail_edge = n_top - device.top, 1, RAIL_N - 0.09
            else:
                base, sign, rail_edge = p_low + device.top, -1, rail_p + 0.08
            kit.place(top, device.cell, offset, base, mirror=sign < 0)
            if table[name][5] == RAILS[device.kind]:
                kit.box(top, "metal1", left + 0.1, rail_edge, left + width - 0.1,
                        base + sign * device.outer_y)
                # the outer bar ends 0.3 um short of the device; two tied neighbours are bridged up to
                # the nearer end, since a 0.2 um notch between two wide ties breaks M1.e (0.22 um)
                reach = base + sign * (device.bottom - 0.3)
                if device.kind in tied:
                    near = min(reach, tied[device.kind], key=lambda y: sign * y)
                    kit.box(top, "metal1", left - 0.1, rail_edge, left + 0.1, near)
                tied[device.kind] = reach
            else:
                tied.pop(device.kind, None)
            for owner, terminal, net, x in places:
                if owner != name:
                    continue
                x += left
                local = getattr(device, terminal + "_y")
                y = base + sign * local
                if terminal == "inner":
                    kit.place(top, kit.via(layout, "Metal2", "Metal3"), x, y)
                else:
                    kit.place(top, kit.via(layout, "Metal1", "Metal3"), x, y)
                    # the stacked via's metal2 pad is under M2.d's area, so it runs on away from the device
                    away = 1 if terminal == "gate" else -1
                    kit.box(top, "metal2", x - 0.145, base + sign * (local - 0.1 * away),
                            x + 0.145, base + sign * (local + 0.42 * away))
                risers.append((net, x, y))
        left += width

    # tracks on metal4, first fit in the listed order
    spans = {}
    for net, x, _ in risers:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    rows = []
    for net in TRACKS:
        low, high = spans[net]
        wide = net in WIDE_NETS
        for row in rows:
            if row["wide"] == wide and all(high + 0.9 < other[0] or low - 0.9 > other[1]
                                           for other in row["spans"]):
                row["spans"].append((low, high))
                row["nets"].append(net)
                break
        else:
            rows.append({"wide": wide, "spans": [(low, high)], "nets": [net]})
    track_y = {}
    y = channel_bottom
    previous = 0
    for row in rows:
        half = (WIDE if row["wide"] else NARROW) / 2
        y += previous + half + (gap if previous else 0)
        for net in row["nets"]:
            track_y[net] = y
        previous = half
        gap = PLATE_GAP if {"bp", "bn"} & set(row["nets"]) else 0.25
    used = y + previous - channel_bottom
    assert used <= channel + 1e-6, (units, used, channel)

    for net, (low, high) in spans.items():
        half = (WIDE if net in WIDE_NETS else NARROW) / 2
        kit.box(top, "metal4", low - 0.3, track_y[net] - half, high + 0.3, track_y[net] + half)
    via = kit.via(layout, "Metal3", "Metal4")
    for net, x, y in risers:
        kit.box(top, "metal3", x - 0.1, min(y, track_y[net]) - 0.1, x + 0.1, max(y, track_y[net]) + 0.1)
        kit.place(top, via, x, track_y[net])

    # ports on their tracks
    for net in ("up", "dn", "off", "bp", "bn", "vrefp", "vrefn", "vcm"):
        kit.label(top, "metal4", net, (spans[net][0] + spans[net][1]) / 2, track_y[net])
    return top, used


def frame():
    # every size takes the rows, columns and channel of the largest, so the five share one footprint
    layout = pya.Layout()
    layout.dbu = 0.001
    n_height = p_height = channel = 0.0
    widths = [0.0] * len(COLUMNS)
    for units in SIZES:
        table, drawn = plan(layout, units)
        for device in drawn.values():
            size = device.top - device.bottom
            if device.kind == "nmos":
                n_height = max(n_height, size)
            else:
                p_height = max(p_height, size)
        widths = [max(pair) for pair in zip(widths, column_widths(table, drawn))]
    for units in SIZES:
        _, used = build(layout, units, (n_height, p_height, 100.0, widths))
        channel = max(channel, used)
    return n_height, p_height, round(channel + 0.005, 2), widths


def main(folder):
    common = frame()
    layout = pya.Layout()
    layout.dbu = 0.001
    for units in SIZES:
        top, _ = build(layout, units, common)
        options = pya.SaveLayoutOptions()
        options.select_cell(top.cell_index())
        path = os.path.join(folder, top.name + ".gds")
        os.makedirs(folder, exist_ok=True)
        layout.write(path, options)


if __name__ == "__main__":
    main(sys.argv[1])
