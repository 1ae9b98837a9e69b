import collections
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
import kit  # noqa: E402

# Rows from the bottom: capacitors, their own channel, nmos, the main channel, pmos.
# Nmos terminals rise on metal2, pmos terminals fall on metal4 and capacitor plates
# rise on metal5, each to a metal3 track that carries its net along the channel.

# transistors: name, drain, gate, source, w, l, fingers
P_NMOS = [
    ("xpb", "vip", "gp", "vip", "4u", "1u", 2),
    ("xps0", "bp_p0", "gp", "vip", "0.4u", "0.13u", 1),
    ("xps1", "bp_p1", "gp", "vip", "0.4u", "0.13u", 1),
    ("xps2", "bp_p2", "gp", "vip", "0.8u", "0.13u", 2),
    ("xps3", "bp_p3", "gp", "vip", "1.6u", "0.13u", 4),
    ("xps4", "bp_p4", "gp", "vip", "3.2u", "0.13u", 8),
    ("xps5", "bp_p5", "gp", "vip", "6.4u", "0.13u", 16),
    ("xpa2", "px3", "gp", "vip", "0.5u", "0.13u", 1),
    ("xpa4", "py3", "gp", "px4", "2u", "0.13u", 2),
    # The gate's own pmos sit in the nmos row in a small well of their own, which keeps
    # the boosted gate off the long stubs that cross the channel.
    ("well", "py4", [
        ("xpa8", "gp", "pp", "py4", "1.5u", "0.13u", 1),
        ("xpa7", "py4", "gp", "vdd", "0.5u", "0.13u", 1),
    ]),
    ("xpa12", "gp", "vdd", "pd", "4u", "0.13u", 2),
    ("xpa11", "pp", "gp", "px4", "0.3u", "0.13u", 1),
    ("xpa10", "pp", "bs", "px4", "1u", "0.13u", 1),
    ("xpa13", "pd", "bsb", "vss", "0.3u", "0.13u", 1),
    ("xpa1", "px3", "hold", "vss", "0.5u", "0.13u", 1),
    ("xpa5", "px4", "vdd", "pk", "0.5u", "0.13u", 1),
    ("xpa6", "pk", "hold", "vss", "0.5u", "0.13u", 1),
    ("xpa3", "vdd", "cg", "py3", "0.5u", "0.13u", 1),
]
# each pmos group shares one n-well on the net named first, and starts no further left
# than the nmos named next
P_PMOS = [
    ("vdd", "xpa2", [
        ("xpa9", "pp", "bs", "vdd", "0.3u", "0.13u", 1),
        ("xpa14", "pd", "pre", "vdd", "1u", "0.13u", 1),
    ]),
]
# capacitors: name, top plate, bottom plate, side, and the nmos that it starts under
P_MIM = [
    ("xpc3", "py3", "px3", "8.6u"),
    ("xpc4", "py4", "px4", "12u"),
]

# the n side is the p side mirrored, with its own nets
SIDE_NETS = {"gp": "gn", "vip": "vin", "px3": "nx3", "py3": "ny3", "px4": "nx4", "py4": "ny4",
             "pk": "nk", "pp": "np", "pd": "nd"}
SIDE_NETS.update({f"bp_p{bit}": f"bp_n{bit}" for bit in range(6)})

# between the two sides: the drivers of the nets that both bootstraps share
MIDDLE_NMOS = [
    # charging gate driver and its clamps
    ("xc1", "cn", "busy", "vss", "0.3u", "0.13u", 1),
    ("xc2", "cg", "vdd", "cn", "1.2u", "0.13u", 1),
    ("well", "vb", [
        ("xc4", "cg", "vcm", "cp", "0.6u", "0.13u", 1),
        ("xc3", "cp", "cpg", "vb", "0.3u", "0.5u", 1),
    ]),
    ("xc17", "vdd", "vdd", "cp", "0.3u", "0.13u", 1),
    ("xc15", "vdd", "vdd", "cpg", "0.3u", "0.13u", 1),
    # The level shifter's pmos share a well on vb in the nmos row, between its nmos
    # and above its kick capacitors. Every node that swings below vb then stays short,
    # because the charge that its wiring takes on each edge comes out of vb.
    ("well", "vb", [
        ("xc6", "csn", "vcm", "cpg", "0.6u", "0.13u", 1),
        ("xc5", "cpg", "cqg", "vb", "0.3u", "0.13u", 1),
        ("xc9", "cqg", "cpg", "vb", "0.3u", "0.13u", 1),
        ("xc10", "cqn", "vcm", "cqg", "0.6u", "0.13u", 1),
    ]),
    ("xc16", "vdd", "vdd", "cqg", "0.3u", "0.13u", 1),
    ("xc7", "csn", "vdd", "csm", "0.6u", "0.13u", 1),
    ("xc8", "csm", "hold", "vss", "0.6u", "0.13u", 1),
    ("xc11", "cqn", "vdd", "cqm", "0.6u", "0.13u", 1),
    ("xc12", "cqm", "busy", "vss", "0.6u", "0.13u", 1),

    # sequencing, hold and enables
    ("xd1n", "d1", "track", "vss", "0.3u", "0.13u", 1),
    ("xd2n", "t1", "d1", "vss", "0.3u", "0.13u", 1),
    ("xd3n", "d2", "t1", "vss", "0.3u", "0.4u", 1),
    ("xd4n", "t2", "d2", "vss", "0.3u", "0.4u", 1),
    ("xd5n", "d3", "t2", "vss", "0.3u", "0.4u", 1),
    ("xd6n", "t3", "d3", "vss", "0.5u", "0.13u", 1),
    ("xh1n", "hold", "t1", "vss", "0.5u", "0.13u", 1),
    ("xh2n", "hold", "t3", "vss", "0.5u", "0.13u", 1),
    ("xb1n", "busy", "hold", "vss", "0.3u", "0.13u", 1),
    ("xhold_n", "holdb", "hold", "vss", "1u", "0.13u", 1),
    ("xe1n", "bsb", "t1", "em", "1u", "0.13u", 1),
    ("xe2n", "em", "t2", "vss", "1u", "0.13u", 1),
    ("xe3n", "bs", "bsb", "vss", "0.5u", "0.13u", 1),
    ("xf1n", "pre", "t1", "fm", "1u", "0.13u", 1),
    ("xf2n", "fm", "d3", "vss", "1u", "0.13u", 1),
]
MIDDLE_PMOS = [
    ("vdd", "xd1n", [
        ("xd1p", "d1", "track", "vdd", "0.6u", "0.13u", 1),
        ("xd2p", "t1", "d1", "vdd", "0.6u", "0.13u", 1),
        ("xd3p", "d2", "t1", "vdd", "0.6u", "0.4u", 1),
        ("xd4p", "t2", "d2", "vdd", "0.6u", "0.4u", 1),
        ("xd5p", "d3", "t2", "vdd", "0.6u", "0.4u", 1),
        ("xd6p", "t3", "d3", "vdd", "1u", "0.13u", 1),
        ("xh1p", "hm", "t1", "vdd", "1u", "0.13u", 1),
        ("xh2p", "hold", "t3", "hm", "1u", "0.13u", 1),
        ("xb1p", "busy", "hold", "vdd", "0.6u", "0.13u", 1),
        ("xhold_p", "holdb", "hold", "vdd", "2u", "0.13u", 1),
        ("xe1p", "bsb", "t1", "vdd", "0.6u", "0.13u", 1),
        ("xe2p", "bsb", "t2", "vdd", "0.6u", "0.13u", 1),
        ("xe3p", "bs", "bsb", "vdd", "1u", "0.13u", 1),
        ("xf1p", "pre", "t1", "vdd", "0.6u", "0.13u", 1),
        ("xf2p", "pre", "d3", "vdd", "0.6u", "0.13u", 1),
    ]),
]
MIDDLE_MIM = [
    ("xc13", "cpg", "busy", "2u", "xc15"),
    ("xc14", "cqg", "hold", "2u"),
]

# right of the n side: booster, top plate switches and their driver
CORE_NMOS = [
    # clock enable and phases
    ("xen1n", "enb", "boost_en", "vss", "0.3u", "0.13u", 1),
    ("xck0n", "ckb", "enb", "vss", "0.3u", "0.13u", 1),
    ("xck1n", "ckb", "clk", "vss", "1u", "0.13u", 1),
    ("xck4n", "cki", "ckb", "vss", "1u", "0.13u", 1),
    ("xck2n", "cka", "ckb", "cam", "2u", "0.13u", 1),
    ("xck2m", "cam", "ckbb", "vss", "4u", "0.13u", 2),
    ("xck3n", "ckbb", "cka", "cbm", "2u", "0.13u", 1),
    ("xck3m", "cbm", "cki", "vss", "4u", "0.13u", 2),

    # booster restore and precharge
    ("xbda", "vdd", "vdd", "pa", "0.3u", "0.13u", 1),
    ("xbxa", "vdd", "qb", "pa", "1u", "0.13u", 1),
    ("xbna", "pa", "qa", "vb", "1u", "0.13u", 1),
    ("xqda", "vdd", "vdd", "qa", "0.3u", "0.13u", 1),
    ("xqxa", "vdd", "qb", "qa", "0.3u", "0.13u", 1),
    ("xbdv", "vdd", "vdd", "vb", "0.3u", "0.13u", 1),
    ("xqxb", "vdd", "qa", "qb", "0.3u", "0.13u", 1),
    ("xqdb", "vdd", "vdd", "qb", "0.3u", "0.13u", 1),
    ("xbnb", "pb", "qb", "vb", "1u", "0.13u", 1),
    ("xbxb", "vdd", "qa", "pb", "1u", "0.13u", 1),
    ("xbdb", "vdd", "vdd", "pb", "0.3u", "0.13u", 1),

    # top plate and mid switches
    ("xtsp", "top_p", "tg", "vcm", "4u", "0.13u", 4),
    ("xmsp", "mid_p", "tg", "vcm", "0.5u", "0.13u", 1),
    ("xmsn", "mid_n", "tg", "vcm", "0.5u", "0.13u", 1),
    ("xtsn", "top_n", "tg", "vcm", "4u", "0.13u", 4),

    # top gate driver and its clamps
    ("xt2", "tg", "vdd", "tn", "3u", "0.13u", 3),
    ("xt1", "tn", "tsb", "vss", "1u", "0.13u", 1),
    # the pull-up pair follows xt2 and xt1 in a well on vb, so the top gate stays local
    ("well", "vb", [
        ("xt4", "tg", "vcm", "tp", "3u", "0.13u", 3),
        ("xt3", "tp", "tpg", "vb", "1u", "0.13u", 1),
    ]),
    ("xt17", "vdd", "vdd", "tp", "0.3u", "0.13u", 1),
    ("xt15", "vdd", "vdd", "tpg", "0.3u", "0.13u", 1),
    # the level shifter, in a well of its own as in the charging gate driver
    ("well", "vb", [
        ("xt6", "tsn", "vcm", "tpg", "1u", "0.13u", 1),
        ("xt5", "tpg", "tqg", "vb", "0.3u", "0.13u", 1),
        ("xt9", "tqg", "tpg", "vb", "0.3u", "0.13u", 1),
        ("xt10", "tqn", "vcm", "tqg", "1u", "0.13u", 1),
    ]),
    ("xt16", "vdd", "vdd", "tqg", "0.3u", "0.13u", 1),
    ("xt7", "tsn", "vdd", "tsm", "1u", "0.13u", 1),
    ("xt8", "tsm", "ts", "vss", "1u", "0.13u", 1),
    ("xt11", "tqn", "vdd", "tqm", "1u", "0.13u", 1),
    ("xt12", "tqm", "tsb", "vss", "1u", "0.13u", 1),
    ("xs1n", "tsb", "track", "vss", "1u", "0.13u", 1),
    ("xs2n", "tsb", "top_rst", "vss", "1u", "0.13u", 1),
    ("xs3n", "ts", "tsb", "vss", "1u", "0.13u", 1),
]
CORE_PMOS = [
    ("vdd", "xen1n", [
        ("xen1p", "enb", "boost_en", "vdd", "0.6u", "0.13u", 1),
        ("xck0p", "ckm", "enb", "vdd", "4u", "0.13u", 2),
        ("xck1p", "ckb", "clk", "ckm", "2u", "0.13u", 1),
        ("xck4p", "cki", "ckb", "vdd", "2u", "0.13u", 1),
        ("xck2p", "cka", "ckb", "vdd", "4u", "0.13u", 1),
        ("xck2q", "cka", "ckbb", "vdd", "1u", "0.13u", 1),
        ("xck3p", "ckbb", "cka", "vdd", "4u", "0.13u", 1),
        ("xck3q", "ckbb", "cki", "vdd", "4u", "0.13u", 2),
    ]),
    ("vb", "xqxa", [
        ("xbra", "pa", "pb", "vb", "6u", "0.13u", 6),
        ("xbrb", "pb", "pa", "vb", "6u", "0.13u", 6),
    ]),
    ("vdd", "xs1n", [
        ("xs1p", "sm", "track", "vdd", "2u", "0.13u", 2),
        ("xs2p", "tsb", "top_rst", "sm", "2u", "0.13u", 2),
        ("xs3p", "ts", "tsb", "vdd", "2u", "0.13u", 2),
    ]),
]
CORE_MIM = [
    ("xcda", "pa", "vss", "9.7u"),
    ("xcpa", "pa", "cka", "11.9u"),
    ("xcqa", "qa", "cka", "4.5u"),
    ("xcqb", "qb", "ckbb", "4.5u"),
    ("xcpb", "pb", "ckbb", "11.9u"),
    ("xcdb", "pb", "vss", "9.7u"),
    ("xt13", "tpg", "tsb", "4u", "xt15"),
    ("xt14", "tqg", "ts", "2u"),
    ("xt18", "tsn", "tsb", "2u"),
    ("xt19", "tqn", "ts", "2u"),
    ("xcres", "vb", "vss", "17u"),
]

PORTS = ["vip", "vin", "clk", "boost_en", "track", "top_rst", "holdb"] + \
    [f"bp_p{bit}" for bit in range(6)] + [f"bp_n{bit}" for bit in range(6)] + \
    ["top_p", "top_n", "mid_p", "mid_n", "vcm", "vdd", "vss"]

# the boosted gates and the restore pump take the lowest tracks, with the shortest stubs
CRITICAL = ["gp", "gn", "tg", "qa", "qb"]
# so do the level shifters' nodes below vb, because vb recharges every one of them
# after each edge
LOCAL = ["tp", "tpg", "tqg", "tsn", "tqn", "cp", "cpg", "cqg", "csn", "cqn"]

# the input switches with their gate load, and the top and mid switches, share a poly
# gate bar, so that their gate needs a single stub
JOINED_GATES = ["xpb", "xps0", "xps1", "xps2", "xps3", "xps4", "xps5", "xtsp", "xmsp", "xmsn", "xtsn"]

GAP = 0.5          # between the outlines of neighbouring devices in a row
GATE_X = -0.4      # gate contact, left of the first finger
TAP_EVERY = 8.0
WELL_GAP = 3.4
MIM_GAP = 2.0
TRACK_PITCH = 0.8
TRACK_CLEAR = 0.7  # between two nets' ends on one track
SECTION_GAP = 3.0


def um(value):
    return float(value.rstrip("u"))


class Cells:
    def __init__(self, layout):
        self.layout = layout
        self.cache = {}

    def get(self, key, build):
        if key not in self.cache:
            self.cache[key] = build()
        return self.cache[key]

    def via(self, bottom, top):
        return self.get(("via", bottom, top), lambda: kit.via(self.layout, bottom, top))

    def pads(self, cell, top, x, y):
        # the inner pads of a via stack are too small on their own
        inner = {"Metal4": ["metal2", "metal3"], "Metal5": ["metal4"]}.get(top, [])
        for layer in inner:
            kit.box(cell, layer, x - 0.145, y - 0.26, x + 0.145, y + 0.26)

    def transistor(self, kind, w, l, fingers, top=None):
        # pcell plus a poly bar and contact for the gate and a via on every source
        # and drain column; terminals face +y, at 0.2 (gate) and 0.55 above the active.
        # Positions come from the pcell, which draws narrow devices with wider ends.
        def build():
            layout = self.layout
            cell = layout.create_cell(f"{kind}_{w}_{l}_{fingers}_{top}")
            device = kit.device(layout, kind, w=w, l=l, ng=fingers)
            kit.place(cell, device, 0, 0)

            def shapes(layer):
                region = kit.pya.Region(device.begin_shapes_rec(layout.layer(*kit.LAYERS[layer])))
                return [box.to_dtype(layout.dbu) for box in region.merged().each()]

            active = shapes("activ")[0].bbox()
            height = active.top
            gates = sorted(box.bbox().left for box in shapes("gatpoly"))
            poly_right = max(box.bbox().right for box in shapes("gatpoly"))
            columns = sorted(box.bbox().center().x for box in shapes("metal1"))
            kit.box(cell, "gatpoly", GATE_X, height + 0.10, poly_right, height + 0.30)
            kit.place(cell, self.via("GatPoly", "Metal1"), GATE_X, height + 0.2)
            kit.place(cell, self.via("Metal1", top), GATE_X, height + 0.2)
            kit.box(cell, "metal1", GATE_X - 0.145, height + 0.04, GATE_X + 0.145, height + 0.36)
            self.pads(cell, top, GATE_X, height + 0.2)
            terminals = [("g", GATE_X, height + 0.2)]
            for column, x in enumerate(columns):
                kit.box(cell, "metal1", x - 0.08, height - 0.1, x + 0.08, height + 0.6)
                kit.place(cell, self.via("Metal1", top), x, height + 0.55)
                self.pads(cell, top, x, height + 0.55)
                terminals.append(("s" if column % 2 == 0 else "d", x, height + 0.55))
            if len(gates) != fingers or len(columns) != fingers + 1:
                raise RuntimeError(f"unexpected {kind} pcell for w={w} l={l} ng={fingers}")
            return cell, active.right, height, terminals, poly_right
        top = top or ("Metal4" if kind == "pmos" else "Metal2")
        return self.get((kind, w, l, fingers, top), build)

    def tap(self, kind, top=None):
        top = top or ("Metal4" if kind == "ntap1" else "Metal2")

        def build():
            cell = self.layout.create_cell(f"{kind}_{top}")
            kit.place(cell, kit.device(self.layout, kind, w="1u", l="1u"), 0, 0)
            kit.place(cell, self.via("Metal1", top), 0.5, 0.5)
            self.pads(cell, top, 0.5, 0.5)
            return cell, 1.0, 1.0, [("t", 0.5, 0.5)], None
        return self.get((kind, top), build)


class Sampler:
    def __init__(self):
        self.layout, self.top = kit.new_layout("sampler")
        self.pmos = self.layout.create_cell("sampler_pmos")
        self.cells = Cells(self.layout)
        self.nmos_pins = []    # (net, x, y) rising on metal2
        self.pmos_pins = []    # (net, x, y) falling on metal4, y from the pmos row
        self.risers = []       # (net, x) rising on metal5
        self.mims = []
        self.starts = {}
        self.nmos_low = 0.0

    def put(self, target, cell, x, y, flip, axis):
        # axis mirrors the placement about the vertical line x = axis
        if axis is None:
            kit.place(target, cell, x, y, rotation=0, mirror=flip)
            return x
        kit.place(target, cell, 2 * axis - x, y, rotation=180, mirror=not flip)
        return 2 * axis - x

    def pin(self, pins, nets, x, y, terminals, axis, flip=False):
        for role, dx, dy in terminals:
            net = nets if isinstance(nets, str) else nets[role]
            pins.append((net, x - dx if axis is not None else x + dx, y - dy if flip else y + dy))

    # nmos hang from y = 0 with their terminals above it, a substrate tap every few um
    def nmos_row(self, devices, x, nets, axis=None):
        since_tap = TAP_EVERY
        bar_end = None
        for item in devices + [None]:
            joined = item is not None and item[0] in JOINED_GATES
            if (since_tap >= TAP_EVERY and bar_end is None) or item is None:
                cell, width, height, terminals, poly_right = self.cells.tap("ptap1")
                origin = self.put(self.top, cell, x, -height, False, axis)
                self.pin(self.nmos_pins, "vss", origin, -height, terminals, axis)
                x += width + GAP + 0.55
                since_tap = 0.0
            if item is None:
                return x - GAP - 0.55
            if item[0] == "well":
                x = self.well_in_row(item[1], item[2], x, nets, axis)
                since_tap = 0.0
                continue
            name, drain, gate, source, w, l, fingers = item
            self.starts[name] = x
            cell, width, height, terminals, poly_right = self.cells.transistor("nmos", w, l, fingers)
            roles = {"d": nets.get(drain, drain), "g": nets.get(gate, gate), "s": nets.get(source, source)}
            origin = self.put(self.top, cell, x, -height, False, axis)
            if joined and bar_end is not None:
                left, right = bar_end, x + GATE_X - 0.1
                if axis is not None:
                    left, right = 2 * axis - right, 2 * axis - left
                kit.box(self.top, "gatpoly", left, 0.10, right, 0.30)
            following = devices[devices.index(item) + 1:]
            last = joined and (not following or following[0][0] not in JOINED_GATES)
            kept = terminals if not joined or last else [t for t in terminals if t[0] != "g"]
            if kept is not terminals:
                pad = origin + (GATE_X if axis is None else -GATE_X)
                kit.box(self.top, "metal2", pad - 0.145, 0.1, pad + 0.145, 0.62)
            self.pin(self.nmos_pins, roles, origin, -height, kept, axis)
            self.nmos_low = min(self.nmos_low, -height - 0.2)
            bar_end = x + poly_right - 0.05 if joined and not last else None
            x += width + GAP + 0.55
            since_tap += width + GAP + 0.55

    def well_in_row(self, bulk, devices, x, nets, axis):
        bulk = nets.get(bulk, bulk)
        x += 0.5
        start = x
        cell, width, height, terminals, poly_right = self.cells.tap("ntap1", "Metal2")
        origin = self.put(self.top, cell, x, -height, False, axis)
        self.pin(self.nmos_pins, bulk, origin, -height, terminals, axis)
        x += width + GAP + 0.55
        tallest = 1.0
        for name, drain, gate, source, w, l, fingers in devices:
            self.starts[name] = x
            cell, width, height, terminals, poly_right = self.cells.transistor("pmos", w, l, fingers, "Metal2")
            roles = {"d": nets.get(drain, drain), "g": nets.get(gate, gate), "s": nets.get(source, source)}
            origin = self.put(self.top, cell, x, -height, False, axis)
            self.pin(self.nmos_pins, roles, origin, -height, terminals, axis)
            tallest = max(tallest, height)
            x += width + GAP + 0.55
        left, right = start - 0.35 - 0.55, x - GAP - 0.55 + 0.35
        if axis is not None:
            left, right = 2 * axis - right, 2 * axis - left
        kit.box(self.top, "nwell", left, -tallest - 0.35, right, 0.35)
        self.nmos_low = min(self.nmos_low, -tallest - 0.35)
        return x + 0.5

    # pmos stand on y = 0 of their own cell, flipped so that the terminals face down
    def pmos_row(self, groups, x, nets, axis=None):
        for bulk, anchor, devices in groups:
            bulk = nets.get(bulk, bulk)
            if anchor:
                x = max(x, self.starts[anchor])
            start = x
            tallest = 1.0
            since_tap = TAP_EVERY
            for item in devices + [None]:
                if since_tap >= TAP_EVERY or item is None:
                    cell, width, height, terminals, poly_right = self.cells.tap("ntap1")
                    origin = self.put(self.pmos, cell, x, 0, False, axis)
                    self.pin(self.pmos_pins, bulk, origin, 0, terminals, axis)
                    x += width + GAP + 0.55
                    since_tap = 0.0
                if item is None:
                    break
                name, drain, gate, source, w, l, fingers = item
                cell, width, height, terminals, poly_right = self.cells.transistor("pmos", w, l, fingers)
                roles = {"d": nets.get(drain, drain), "g": nets.get(gate, gate), "s": nets.get(source, source)}
                origin = self.put(self.pmos, cell, x, height, True, axis)
                self.pin(self.pmos_pins, roles, origin, height, terminals, axis, flip=True)
                tallest = max(tallest, height)
                x += width + GAP + 0.55
                since_tap += width + GAP + 0.55
            # A well of 3 um or more reaches 1.3 um past every tap, because the deck derives
            # a buried layer 1 um inside such a well and a tap's own nBuLay must lie within it.
            # Narrower wells stay tight, which keeps their junction off the bulk net.
            margin = 1.3 if tallest + 0.7 >= 2.9 else 0.35
            end = x - GAP - 0.55
            left, right = start - margin, end + margin
            if axis is not None:
                left, right = 2 * axis - right, 2 * axis - left
            kit.box(self.pmos, "nwell", left, -margin, right, max(tallest, 1.0) + margin)
            x += WELL_GAP
        return x - WELL_GAP

    # capacitors sit below the nmos row and a channel of their own; each plate
    # rises on metal5 to its net's track there (the top plate through a
    # topmetal1 strap and a via just above the bottom plate)
    def mim_row(self, capacitors, x, nets, axis=None):
        for name, plate, bottom, side, *anchor in capacitors:
            if anchor:
                x = max(x, self.starts[anchor[0]] - 0.6)
            size = um(side)
            left = x + 0.6
            strap, rise = left + size / 2, left + size / 2 + 1.0
            if axis is not None:
                left, strap, rise = 2 * axis - left - size, 2 * axis - strap, 2 * axis - rise
            self.mims.append((left, side, nets.get(plate, plate), nets.get(bottom, bottom), strap, rise))
            self.risers += [(nets.get(plate, plate), strap), (nets.get(bottom, bottom), rise)]
            x += size + 1.2 + MIM_GAP
        return x - MIM_GAP

    def place_all(self):
        # p side, the middle, the p side mirrored about the middle's centre, then the core
        none = {}
        side_end = self.nmos_row(P_NMOS, 0.55, none)
        boot = self.starts["xpa2"]
        side_end = max(side_end, self.pmos_row(P_PMOS, boot, none))
        side_end = max(side_end, self.mim_row(P_MIM, boot - 0.55, none))

        start = side_end + SECTION_GAP
        end = self.nmos_row(MIDDLE_NMOS, start, none)
        end = max(end, self.pmos_row(MIDDLE_PMOS, start, none))
        end = max(end, self.mim_row(MIDDLE_MIM, start - 0.55, none))
        self.axis = (start + end) / 2

        self.nmos_row(P_NMOS, 0.55, SIDE_NETS, self.axis)
        self.pmos_row(P_PMOS, boot, SIDE_NETS, self.axis)
        self.mim_row(P_MIM, boot - 0.55, SIDE_NETS, self.axis)

        start = 2 * self.axis + SECTION_GAP
        self.nmos_row(CORE_NMOS, start, none)
        self.pmos_row(CORE_PMOS, start, none)
        self.mim_row(CORE_MIM, start - 0.55, none)

    @staticmethod
    def assign_tracks(spans, rank=None):
        # left edge within each rank, lowest rank at the bottom, the two sides' nets on one track
        def free(track, low, high):
            return all(high + TRACK_CLEAR <= other_low or low >= other_high + TRACK_CLEAR
                       for other_low, other_high in track)

        tracks, assigned = [], {}
        partners = {**SIDE_NETS, **{n: p for p, n in SIDE_NETS.items()}}
        rank = rank or {}
        for net in sorted(spans, key=lambda net: (rank.get(net, 0), spans[net][0])):
            if net in assigned:
                continue
            group = [net] + ([partners[net]] if partners.get(net) in spans else [])
            index = 0
            while True:
                if index == len(tracks):
                    tracks.append([])
                if all(free(tracks[index], *spans[name]) for name in group):
                    break
                index += 1
            for name in group:
                tracks[index].append(spans[name])
                assigned[name] = index
        return assigned, len(tracks)

    def links(self, spans, lower, track_y, lower_y, stubs, direct):
        # one metal4 link a net from its lower track to its main track, clear of
        # the capacitors' vias and of the pmos stubs that cross its track
        vias = [(x, lower_y[net]) for net, x in self.risers if (net, x) not in direct]
        tops = [(x, track_y[net]) for net, x in direct]
        links = {}
        partners = {**SIDE_NETS, **{n: p for p, n in SIDE_NETS.items()}}

        def clear(net, x):
            return all(abs(x - other) >= 0.6 for other in links.values()) and \
                all(abs(x - stub) >= 0.6 or track_y[net] < low - 0.45 for stub, low in stubs) and \
                all(abs(x - via) >= 0.6 or lower_y[net] > y + 0.75 for via, y in vias) and \
                all(abs(x - top) >= 0.6 or y > track_y[net] + 0.75 for top, y in tops)

        for net in sorted(lower, key=lambda net: spans[net][0]):
            if net in links or net not in track_y:
                continue
            low, high = lower[net]
            middle = (low + high) / 2
            places = sorted((low + step * 0.05 for step in range(int((high - low) / 0.05) + 1)),
                            key=lambda x: abs(x - middle))
            partner = partners.get(net) if partners.get(net) in lower else None
            for x in places:
                if clear(net, x) and (partner is None or clear(partner, 2 * self.axis - x)):
                    break
            else:
                return net
            links[net] = x
            if partner:
                links[partner] = 2 * self.axis - x
        return links

    def route(self):
        spans = {}
        for net, x in [(net, x) for net, x, _ in self.nmos_pins + self.pmos_pins] + self.risers:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net, (low, high) in spans.items():
            if high - low < 1.0:
                spans[net] = ((low + high) / 2 - 0.5, (low + high) / 2 + 0.5)
        lower = {net: spans[net] for net, _ in self.risers}
        wired = {net for net, _, _ in self.nmos_pins + self.pmos_pins}

        # nets of the nmos and the capacitors take the lowest tracks and nets of the pmos
        # the highest, which keeps the stubs short, because neighbouring stubs couple
        below = collections.Counter(net for net, _, _ in self.nmos_pins)
        below.update(net for net, _ in self.risers)
        above = collections.Counter(net for net, _, _ in self.pmos_pins)
        rank = {net: round(4 * above[net] / (above[net] + below[net])) for net in wired}
        rank.update({net: -1 for net in CRITICAL + LOCAL})
        assigned, count = self.assign_tracks({net: spans[net] for net in wired}, rank)
        track_y = {net: 1.2 + index * TRACK_PITCH for net, index in assigned.items()}
        pmos_y = 1.2 + (count - 1) * TRACK_PITCH + 1.2
        kit.place(self.top, self.pmos, 0, pmos_y)

        # a plate rises straight to its main track where no pmos stub is in the way,
        # otherwise to a track of the lower channel and from there on a metal4 link
        stubs = [(x, track_y[net]) for net, x, _ in self.pmos_pins]

        def straight(net, x):
            return all(abs(x - stub) >= 0.6 or track_y[net] < low - 0.45 for stub, low in stubs)

        direct = [(net, x) for net, x in self.risers if straight(net, x)]
        channel_top = min(self.nmos_low, -1.0) - 0.8
        hulls = {}
        for net, x in self.risers:
            if (net, x) not in direct:
                low, high = hulls.get(net, (x, x))
                hulls[net] = (min(low, x), max(high, x))
        wide = set()
        while True:
            lower = {net: (max(low - 6.0, spans[net][0]), min(high + 6.0, spans[net][1]))
                     if net not in wide else spans[net] for net, (low, high) in hulls.items()}
            lower_assigned, lower_count = self.assign_tracks(lower)
            lower_y = {net: channel_top - index * TRACK_PITCH for net, index in lower_assigned.items()}
            links = self.links(spans, lower, track_y, lower_y, stubs, direct)
            if isinstance(links, dict):
                break
            if links in wide:
                raise RuntimeError(f"no place for the link of {links}")
            wide.add(links)
        mim_top = channel_top - max(lower_count - 1, 0) * TRACK_PITCH - 2.0

        for net, x, y in self.nmos_pins:
            kit.box(self.top, "metal2", x - 0.1, y - 0.1, x + 0.1, track_y[net] + 0.1)
            kit.place(self.top, self.cells.via("Metal2", "Metal3"), x, track_y[net])
        for net, x, y in self.pmos_pins:
            kit.box(self.top, "metal4", x - 0.1, track_y[net] - 0.1, x + 0.1, pmos_y + y + 0.1)
            kit.place(self.top, self.cells.via("Metal3", "Metal4"), x, track_y[net])
        for net, (low, high) in spans.items():
            kit.box(self.top, "metal3", low - 0.2, track_y[net] - 0.1, high + 0.2, track_y[net] + 0.1)
        for net, (low, high) in lower.items():
            kit.box(self.top, "metal3", low - 0.2, lower_y[net] - 0.1, high + 0.2, lower_y[net] + 0.1)
        for net, (low, high) in spans.items():
            if net in PORTS:
                kit.label(self.top, "metal3", net, (low + high) / 2, track_y[net])

        for left, side, plate, bottom, strap, rise in self.mims:
            cell = self.cells.get(("cmim", side), lambda: kit.device(self.layout, "cmim", w=side, l=side))
            kit.place(self.top, cell, left, mim_top - 0.6 - um(side))
            island = mim_top + 0.6
            # the kit's top plate of a small capacitor is narrower than TM1.a allows, so the strap covers it
            bottom_y = mim_top - 0.6 - min(um(side), 2.6) + 0.3
            kit.box(self.top, "topmetal1", strap - 0.85, bottom_y, strap + 0.85, island + 0.82)
            kit.place(self.top, self.cells.via("Metal5", "TopMetal1"), strap, island)
            for net, x, y in ((plate, strap, island), (bottom, rise, mim_top - 0.3)):
                end = track_y[net] if (net, x) in direct else lower_y[net]
                kit.box(self.top, "metal5", x - 0.15, y, x + 0.15, end + 0.15)
                kit.place(self.top, self.cells.via("Metal3", "Metal5"), x, end)
                self.cells.pads(self.top, "Metal5", x, end)

        for net, x in links.items():
            kit.box(self.top, "metal4", x - 0.1, lower_y[net] - 0.1, x + 0.1, track_y[net] + 0.1)
            kit.place(self.top, self.cells.via("Metal3", "Metal4"), x, lower_y[net])
            kit.place(self.top, self.cells.via("Metal3", "Metal4"), x, track_y[net])

        missing = set(PORTS) - set(spans)
        if missing:
            raise RuntimeError(f"ports without a net: {sorted(missing)}")
        return count, lower_count


def build(path):
    sampler = Sampler()
    sampler.place_all()
    tracks = sampler.route()
    box = sampler.top.dbbox()
    print(f"{tracks} tracks, {box.width():.1f} x {box.height():.1f} um")
    kit.write(sampler.layout, path)


if __name__ == "__main__":
    build(sys.argv[1])
