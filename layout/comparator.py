import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
import kit  # noqa: E402

WIRE = 0.2
HALF = 0.1
# transistor source and drain bars
SOURCE_BAR = 0.9
DRAIN_BAR = 0.35

ENABLE_Y = 14.5
VSS_PREAMP = 6.95
VDD_PREAMP = 10.75
PRE_Y = 21.3
OUTPUT_X = 24.78
LOAD_LENGTH = 23


class Drawing:
    def __init__(self):
        self.layout, self.top = kit.new_layout("comparator")
        self.vias = {}
        self.devices = {}

    def box(self, layer, x1, y1, x2, y2, cell=None):
        kit.box(cell or self.top, layer, x1, y1, x2, y2)

    def hwire(self, layer, x1, x2, y, width=WIRE):
        left, right = sorted((x1, x2))
        self.box(layer, left - width / 2, y - width / 2, right + width / 2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width=WIRE):
        bottom, top = sorted((y1, y2))
        self.box(layer, x - width / 2, bottom - width / 2, x + width / 2, top + width / 2)

    def via(self, bottom, top, x, y, cell=None):
        key = (bottom, top)
        if key not in self.vias:
            self.vias[key] = kit.via(self.layout, bottom, top)
        kit.place(cell or self.top, self.vias[key], x, y)

    # via stack with the metals between grown to their minimum area
    def stack(self, bottom, top, x, y):
        self.via(bottom, top, x, y)
        metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
        for name in metals[metals.index(bottom) + 1:metals.index(top)]:
            if name in ("Metal2", "Metal3", "Metal4"):
                self.box(name.lower(), x - 0.19, y - 0.19, x + 0.19, y + 0.19)

    def label(self, layer, net, x, y):
        kit.label(self.top, layer, net, x, y)

    def riser(self, x, y1, y2):
        self.vwire("metal3", x, y1, y2)
        self.via("Metal2", "Metal3", x, y1)
        self.via("Metal2", "Metal3", x, y2)

    # transistor with its gates on a poly bar below, contacted at the left end, its sources
    # on a metal2 bar below and its drains on a metal2 bar above
    def transistor(self, kind, w, l, ng, source_bar=SOURCE_BAR, drain_bar=DRAIN_BAR):
        key = (kind, w, l, ng, source_bar, drain_bar)
        if key in self.devices:
            return self.devices[key]
        layout = self.layout
        cell = layout.create_cell(f"{kind}_{len(self.devices)}")
        device = kit.device(layout, kind, w=f"{w}u", l=f"{l}u", ng=ng)
        kit.place(cell, device, 0, 0)
        finger = w / ng
        pitch = 0.38 + l
        columns = [0.15 + k * pitch for k in range(ng + 1)]
        last_gate = columns[ng - 1] + 0.19 + l
        self.box("gatpoly", -0.55, -0.48, last_gate, -0.18, cell)
        self.via("GatPoly", "Metal1", -0.4, -0.33, cell)
        self.via("Metal1", "Metal2", -0.4, -0.33, cell)
        self.box("metal1", -0.545, -0.58, -0.255, -0.2, cell)
        self.box("metal2", -0.545, -0.58, -0.255, 0.0, cell)
        sources = columns[0::2]
        drains = columns[1::2]
        for x in sources:
            self.box("metal1", x - 0.08, -source_bar - 0.105, x + 0.08, 0, cell)
            self.via("Metal1", "Metal2", x, -source_bar, cell)
        for x in drains:
            self.box("metal1", x - 0.08, finger, x + 0.08, finger + drain_bar + 0.105, cell)
            self.via("Metal1", "Metal2", x, finger + drain_bar, cell)
        for columns, y in ((sources, -source_bar), (drains, finger + drain_bar)):
            centre = (columns[0] + columns[-1]) / 2
            reach = max((columns[-1] - columns[0]) / 2 + 0.145, 0.375)
            self.box("metal2", centre - reach, y - HALF, centre + reach, y + HALF, cell)
        ports = {"g": (-0.4, -0.33), "s": (sources[0], sources[-1], -source_bar),
                 "d": (drains[0], drains[-1], finger + drain_bar)}
        self.devices[key] = (cell, ports)
        return cell, ports

    # flip_x mirrors a transistor about its left edge and flip_y about its bottom edge.
    # The ports come back in the top cell's coordinates.
    def place(self, device, x, y, flip_x=False, flip_y=False):
        cell, ports = device
        sx = -1 if flip_x else 1
        sy = -1 if flip_y else 1
        rotation = 180 if flip_x else 0
        mirror = flip_x != flip_y
        kit.place(self.top, cell, x, y, rotation, mirror)
        gx, gy = ports["g"]
        result = {"g": (x + sx * gx, y + sy * gy)}
        for name in ("s", "d"):
            x1, x2, yy = ports[name]
            left, right = sorted((x + sx * x1, x + sx * x2))
            result[name] = (left, right, y + sy * yy)
        return result


def mim(drawing, size, x, y):
    cell = drawing.devices.get(("mim", size))
    if cell is None:
        cell = kit.device(drawing.layout, "cmim", w=f"{size}u", l=f"{size}u")
        drawing.devices[("mim", size)] = cell
    kit.place(drawing.top, cell, x - size / 2, y - size / 2)


def resistor(drawing, kind, width, length, x, y, rotation, mirror=False):
    key = (kind, width, length)
    cell = drawing.devices.get(key)
    if cell is None:
        cell = kit.device(drawing.layout, kind, w=f"{width}u", l=f"{length}u", b=0, ps="0.18u")
        drawing.devices[key] = cell
    kit.place(drawing.top, cell, x, y, rotation, mirror)


def tap(drawing, kind, x, y):
    key = (kind, "tap")
    cell = drawing.devices.get(key)
    if cell is None:
        width = "1u" if kind == "ntap1" else "0.78u"
        cell = kit.device(drawing.layout, kind, w=width, l="0.78u")
        drawing.devices[key] = cell
    box = cell.dbbox_per_layer(drawing.layout.layer(*kit.LAYERS["activ"]))
    kit.place(drawing.top, cell, x - box.center().x, y - box.center().y)
    drawing.via("Metal1", "Metal2", x, y)


# The input pair is one row of 42 fingers of 2 um. Units of two fingers around a drain
# go in the order ABBA, and the dummy finger at each end has its gate on the tail node.
# The inn bar lies 1.8 um below the inp bar that its stubs cross, because the coupling
# between the two inputs counts twice in a differential step.
PAIR_FINGERS = 42
PAIR_PITCH = 0.68
PAIR_LEFT = -0.15 - PAIR_FINGERS * PAIR_PITCH / 2
INP_BAR = -1.0
INN_BAR = -2.8
PRE_X_P_BAR = 2.35
PRE_X_N_BAR = 2.8
TAIL_BAR = 3.25


def pair_column(k):
    return PAIR_LEFT + 0.15 + k * PAIR_PITCH


def draw_pair(drawing):
    pair = kit.device(drawing.layout, "nmos", w=f"{2 * PAIR_FINGERS}u", l="0.3u", ng=PAIR_FINGERS)
    kit.place(drawing.top, pair, PAIR_LEFT, 0)
    units = PAIR_FINGERS // 2 - 1
    first = {}
    last = {}
    for k in range(PAIR_FINGERS + 1):
        x = pair_column(k)
        if k % 2 == 1 or k in (0, PAIR_FINGERS):
            bar = TAIL_BAR
        else:
            unit = k // 2 - 1
            side = "a" if unit % 4 in (0, 3) else "b"
            bar = PRE_X_N_BAR if side == "a" else PRE_X_P_BAR
        drawing.box("metal1", x - 0.08, 2.0, x + 0.08, bar + 0.105)
        drawing.via("Metal1", "Metal2", x, bar)

    # unit gates down to their input bars
    for unit in range(units):
        k = 2 * unit + 2
        x = pair_column(k)
        side = "a" if unit % 4 in (0, 3) else "b"
        bar = INP_BAR if side == "a" else INN_BAR
        drawing.box("gatpoly", pair_column(k - 1) + 0.19, -0.48, pair_column(k + 1) - 0.19, -0.18)
        drawing.via("GatPoly", "Metal1", x, -0.33)
        drawing.box("metal1", x - 0.08, bar, x + 0.08, -0.33)
        drawing.via("Metal1", "Metal2", x, bar)
        first.setdefault(side, x)
        last[side] = x

    # end dummies on the tail node
    for k, near, far in ((0, -0.15, 0.49), (PAIR_FINGERS, -0.49, 0.15)):
        x = pair_column(k)
        drawing.box("gatpoly", x + near, -0.48, x + far, -0.18)
        drawing.via("GatPoly", "Metal1", x, -0.33)
        drawing.box("metal1", x - 0.08, -0.33, x + 0.08, 2.0)

    drawing.hwire("metal2", first["a"], last["a"], INP_BAR)
    drawing.hwire("metal2", first["b"], last["b"], INN_BAR)
    drawing.hwire("metal2", pair_column(0), pair_column(PAIR_FINGERS), TAIL_BAR)
    return first, last


def draw_preamp(drawing):
    first, last = draw_pair(drawing)

    # neutralization capacitors below the pair, their top plates on the inputs
    for sign, net, bar, cross in ((-1, "inp", INP_BAR, -9.2), (1, "inn", INN_BAR, -10.0)):
        x = 6.0 * sign
        mim(drawing, 4.14, x, -6.0)
        drawing.stack("Metal2", "TopMetal1", x, bar)
        drawing.box("topmetal1", x - 0.82, -4.5, x + 0.82, bar)
        drawing.label("topmetal1", net, x, -6.0)
        # bottom plate to the other side's preamplifier output on metal4
        drawing.box("metal5", x - 0.3, cross - 0.3, x + 0.3, -8.5)
        drawing.via("Metal4", "Metal5", x, cross)
        far = -OUTPUT_X * sign
        drawing.hwire("metal4", x, far, cross)
        drawing.via("Metal3", "Metal4", far, cross)

    # The tail is flipped so that its drains face the pair's tail bar. Its via row stays
    # 0.45 um above the pair's, because via1 cuts of the two that overlap break V1.a.
    tail = drawing.place(drawing.transistor("nmos", 40, 1, 20), -13.95, TAIL_BAR + 0.45 + 2.35, flip_y=True)
    drawing.box("metal2", pair_column(0) - 0.145, TAIL_BAR - HALF, pair_column(PAIR_FINGERS) + 0.145,
                TAIL_BAR + 0.45 + HALF)
    diode = drawing.place(drawing.transistor("nmos", 8, 1, 4), -2.91, VSS_PREAMP + SOURCE_BAR)
    bias_y = diode["g"][1]
    drawing.hwire("metal2", -21.9, 21.9, bias_y)
    drawing.riser(tail["g"][0], tail["g"][1], bias_y)
    drawing.riser(-1.38, diode["d"][2], bias_y)

    # cascodes and bleeds on each side
    for sign in (-1, 1):
        flip = sign < 0
        cascode = drawing.place(drawing.transistor("nmos", 4, 0.13, 2), 20.0 * sign, 3.7, flip_x=flip)
        bleed = drawing.place(drawing.transistor("nmos", 0.8, 1, 1), 22.3 * sign, 3.95,
                              flip_x=flip, flip_y=True)
        drawing.riser(bleed["g"][0], bleed["g"][1], bias_y)
        drawing.riser(cascode["g"][0], cascode["g"][1], VDD_PREAMP)
        # bleed source up to the vss rail
        x, y = bleed["s"][0] if sign < 0 else bleed["s"][1], bleed["s"][2]
        drawing.vwire("metal3", x, y, VSS_PREAMP)
        drawing.via("Metal2", "Metal3", x, y)
        drawing.via("Metal3", "Metal4", x, VSS_PREAMP)
        # cascode drain out to the output column
        output = OUTPUT_X * sign
        drain = cascode["d"][0]
        drawing.hwire("metal2", drain, output, cascode["d"][2])
        drawing.via("Metal2", "Metal3", output, cascode["d"][2])
        # tail source bar and taps
        drawing.hwire("metal2", tail["s"][0] if sign < 0 else tail["s"][1], 15.8 * sign, tail["s"][2])
        tap(drawing, "ptap1", 15.8 * sign, tail["s"][2])
        drawing.stack("Metal2", "Metal4", 13.8 * sign, VSS_PREAMP)

    # drain bars out to the cascodes
    drawing.hwire("metal2", -23.83, last["a"], PRE_X_N_BAR)
    drawing.hwire("metal2", first["b"], 18.5, PRE_X_P_BAR)
    drawing.riser(18.5, PRE_X_P_BAR, PRE_X_N_BAR)
    drawing.box("metal3", 18.3, PRE_X_P_BAR - 0.1, 18.7, PRE_X_N_BAR + 0.1)
    drawing.hwire("metal2", 18.5, 23.83, PRE_X_N_BAR)

    drawing.hwire("metal4", -29.3, 29.3, VSS_PREAMP)
    drawing.hwire("metal2", -19.6, 19.6, VDD_PREAMP)

    # loads with vdd at the inner ends
    load_y = 11.5
    resistor(drawing, "rppd", 1, LOAD_LENGTH, -1.5, load_y, 90)
    resistor(drawing, "rppd", 1, LOAD_LENGTH, 1.5, load_y, 90, mirror=True)
    drawing.box("metal1", -1.3, load_y + 0.3, 1.3, load_y + 0.7)
    drawing.stack("Metal1", "Metal3", 0, load_y + 0.5)
    drawing.riser(0, VDD_PREAMP, load_y + 0.5)

    # bias resistor above the loads
    rhigh_y = 13.5
    resistor(drawing, "rhigh", 0.5, 12.5, 6.25, rhigh_y, 90)
    for x in (6.53, -6.53):
        drawing.stack("Metal1", "Metal3", x, rhigh_y + 0.25)
    drawing.riser(-6.53, bias_y, rhigh_y + 0.25)

    # bias switch right of the resistor, in its own well
    switch = drawing.place(drawing.transistor("pmos", 4, 0.13, 4), 9.0, 13.6)
    drawing.hwire("metal2", switch["s"][0], 16.5, switch["s"][2])
    drawing.via("Metal2", "Metal3", 16.5, switch["s"][2])
    tap(drawing, "ntap1", 12.3, 14.1)
    drawing.vwire("metal2", 12.3, switch["s"][2], 14.1)
    drawing.box("nwell", 8.69, 13.29, 13.04, 14.91)
    drawing.riser(6.53, rhigh_y + 0.25, switch["d"][2])
    drawing.hwire("metal2", 6.53, switch["d"][0], switch["d"][2])

    # bias pull-down left of the resistor
    pull = drawing.place(drawing.transistor("nmos", 0.5, 0.13, 1), -9.5, 13.4)
    drawing.hwire("metal2", pull["d"][0], -6.53, pull["d"][2])
    drawing.vwire("metal2", -6.53, rhigh_y + 0.25, pull["d"][2])
    drawing.hwire("metal2", pull["s"][0], -17.3, pull["s"][2])
    drawing.via("Metal2", "Metal3", -17.3, pull["s"][2])

    # en_b from the logic row to both gates
    for x, y in (switch["g"], pull["g"]):
        drawing.stack("Metal2", "Metal4", x, y)
        drawing.vwire("metal4", x, y, ENABLE_Y)

    # output columns from the neutralization capacitors up to the latch
    for sign, cross in ((-1, -10.0), (1, -9.2)):
        x = OUTPUT_X * sign
        end = (1.5 + LOAD_LENGTH + 0.28) * sign
        drawing.via("Metal1", "Metal2", end, load_y + 0.5)
        drawing.hwire("metal2", end, x, load_y + 0.5)
        drawing.box("metal2", x - 0.19, load_y + 0.31, x + 0.19, load_y + 0.69)
        drawing.vwire("metal3", x, cross, PRE_Y)
        drawing.stack("Metal2", "TopMetal1", x, load_y + 0.5)
        pole = 28.0 * sign
        mim(drawing, 2, pole, load_y + 0.5)
        drawing.box("topmetal1", pole + 0.71 * sign, load_y + 0.5 - 0.82, x + 0.82 * sign, load_y + 0.5 + 0.82)
        # pole bottom plate down to the vss rail
        drawing.box("metal5", 29.0 * sign, VSS_PREAMP - 0.3, 29.6 * sign, load_y)
        drawing.via("Metal4", "Metal5", 29.3 * sign, VSS_PREAMP)
        drawing.via("Metal3", "Metal4", x, PRE_Y)
        drawing.hwire("metal4", x, 2.1 * sign, PRE_Y)


# strongarm latch, with pre_p, int_p and set_b on the right half and their mirror on the left
SA_Y = 17.0
SA_PMOS_Y = 21.0
STROBE_Y = 23.6
SHIELD_Y = 24.3
RESET_B_Y = 25.0
SET_B_Y = 25.7
VSS_SA = 16.1
VDD_SA = 22.9


def draw_latch(drawing):
    # the strobe rises to the tail's gate midway between pre_p and pre_n
    tail = drawing.place(drawing.transistor("nmos", 8, 0.13, 4, drain_bar=0.9), -1.17, SA_Y)
    drawing.hwire("metal2", tail["g"][0], 0, tail["g"][1])
    drawing.riser(0, tail["g"][1], STROBE_Y)
    drawing.stack("Metal2", "Metal4", 0, VSS_SA)
    tap(drawing, "ptap1", 0, VSS_SA - 0.9)
    drawing.box("metal2", -0.145, VSS_SA - 0.9, 0.145, VSS_SA)
    drawing.hwire("metal4", -17.3, 17.3, VSS_SA)
    drawing.hwire("metal2", -5.21, 5.21, tail["d"][2])
    drawing.hwire("metal2", -16.5, 16.5, VDD_SA)
    drawing.hwire("metal2", -9.6, 9.6, STROBE_Y)
    drawing.label("metal2", "strobe", -8.0, STROBE_Y)
    # A vss line lies between the strobe and the latch nodes, so that set_b and reset_b see the
    # same neighbours. Left floating, it passed the strobe edge to reset_b alone and the
    # latch then decided wrongly at 1 mV.
    drawing.hwire("metal2", -17.3, 17.3, SHIELD_Y)
    drawing.hwire("metal2", -10.4, 8.96, RESET_B_Y)
    drawing.hwire("metal2", -8.96, 10.4, SET_B_Y)
    tap(drawing, "ntap1", 0, 22.4)
    drawing.box("metal2", -0.145, 22.4, 0.145, VDD_SA)
    drawing.box("nwell", -11.3, 20.4, 11.3, 23.2)

    for sign in (-1, 1):
        flip = sign < 0
        inner = not flip
        pair = drawing.place(drawing.transistor("nmos", 8, 0.26, 4), 2.5 * sign, SA_Y + 2,
                             flip_x=flip, flip_y=True)
        latch = drawing.place(drawing.transistor("nmos", 4, 0.5, 2, source_bar=0.35), 8.56 * sign,
                              SA_Y, flip_x=inner)
        charge_int = drawing.place(drawing.transistor("pmos", 1, 0.13, 1), 5.6 * sign,
                                   SA_PMOS_Y + 1, flip_x=flip, flip_y=True)
        latch_p = drawing.place(drawing.transistor("pmos", 2, 0.13, 2), 7.2 * sign, SA_PMOS_Y + 1,
                                flip_x=flip, flip_y=True)
        charge_out = drawing.place(drawing.transistor("pmos", 1, 0.13, 1), 10.0 * sign,
                                   SA_PMOS_Y + 1, flip_x=flip, flip_y=True)

        # pre_p or pre_n to the latch pair's gate
        gate_x, gate_y = pair["g"]
        drawing.vwire("metal3", gate_x, gate_y, PRE_Y)
        drawing.via("Metal2", "Metal3", gate_x, gate_y)
        drawing.via("Metal3", "Metal4", gate_x, PRE_Y)

        # int_p or int_n to the latch source, the precharge and the capacitor
        integrate = 6.26 * sign
        drawing.hwire("metal2", 3.29 * sign, 6.65 * sign, pair["d"][2])
        drawing.riser(integrate, pair["d"][2], charge_int["d"][2])
        drawing.via("Metal3", "Metal4", integrate, 18.0)
        drawing.hwire("metal4", integrate, 11.5 * sign, 18.0)
        drawing.stack("Metal4", "TopMetal1", 11.5 * sign, 18.0)
        mim(drawing, 3.1, 15.0 * sign, 18.0)
        drawing.box("topmetal1", 10.68 * sign, 17.18, 16.66 * sign, 18.82)
        drawing.box("metal5", 17.0 * sign, 15.8, 17.7 * sign, 16.4)
        drawing.stack("Metal3", "Metal5", 17.3 * sign, VSS_SA)

        # set_b or reset_b across to the other half
        output = 7.53 * sign
        drawing.riser(output, latch["d"][2], latch_p["d"][2])
        drawing.hwire("metal2", output, 10.66 * sign, latch_p["d"][2])
        across = SET_B_Y if sign > 0 else RESET_B_Y
        opposite = RESET_B_Y if sign > 0 else SET_B_Y
        drawing.riser(10.4 * sign, latch_p["d"][2], across)
        drawing.riser(latch["g"][0], latch["g"][1], opposite)
        drawing.riser(latch_p["g"][0], latch_p["g"][1], opposite)

        # inner nets that the testbenches probe, labelled so that they keep their names
        drawing.label("metal2", "int_p" if sign > 0 else "int_n", 5.0 * sign, pair["d"][2])
        drawing.label("metal2", "set_b" if sign > 0 else "reset_b", 9.0 * sign, latch_p["d"][2])
        drawing.label("metal3", "pre_p" if sign > 0 else "pre_n", OUTPUT_X * sign, 15.0)

        # precharge gates on the strobe
        drawing.riser(charge_int["g"][0], charge_int["g"][1], STROBE_Y)
        drawing.riser(charge_out["g"][0], charge_out["g"][1], STROBE_Y)


# clock buffer, latch buffers and sr latch, with each pmos flipped above its nmos
LOGIC_N = 27.3
LOGIC_P = 32.0
LINK_Y = 31.1
VSS_LOGIC = 26.4
VDD_LOGIC = 36.5
JOG_Y = 36.9
OUTN_Y = 37.9
OUTP_Y = 38.6
MIM_Y = 39.8


def inverter(drawing, x, flip, n_size, p_size):
    n_width, n_length, n_fingers = n_size
    p_width, p_length, p_fingers = p_size
    nmos = drawing.place(drawing.transistor("nmos", n_width, n_length, n_fingers), x, LOGIC_N, flip_x=flip)
    p_finger = p_width / p_fingers
    pmos = drawing.place(drawing.transistor("pmos", p_width, p_length, p_fingers), x,
                         LOGIC_P + p_finger, flip_x=flip, flip_y=True)
    return nmos, pmos


def supplies(drawing, nmos, pmos, pmos_source=True):
    if pmos_source:
        for x in sorted({pmos["s"][0], pmos["s"][1]}):
            drawing.riser(x, pmos["s"][2], VDD_LOGIC)
    drawing.hwire("metal2", nmos["s"][0], nmos["s"][1], VSS_LOGIC)


def draw_logic(drawing):
    drawing.hwire("metal2", -17.3, 17.3, VSS_LOGIC)
    drawing.hwire("metal2", -16.5, 16.5, VDD_LOGIC)
    drawing.box("nwell", -15.5, LOGIC_P - 0.5, 15.5, LOGIC_P + 3.6)

    # clock buffer
    sizes = [((0.5, 0.13, 1), (2, 0.13, 1)), ((0.5, 0.5, 1), (1, 0.5, 1)), ((0.5, 0.5, 1), (1, 0.5, 1)),
             ((1, 0.13, 1), (2, 0.13, 1)), ((3, 0.13, 1), (6, 0.13, 2))]
    outputs = []
    previous = None
    for stage, (n_size, p_size) in enumerate(sizes):
        x = -7.46 + 3.0 * stage
        nmos, pmos = inverter(drawing, x, False, n_size, p_size)
        supplies(drawing, nmos, pmos, pmos_source=stage > 0)
        gate = nmos["g"][0]
        drawing.riser(gate, nmos["g"][1], pmos["g"][1])
        out = nmos["d"][0]
        drawing.riser(out, nmos["d"][2], pmos["d"][2])
        if previous is not None:
            drawing.hwire("metal2", previous, gate, LINK_Y)
            drawing.via("Metal2", "Metal3", previous, LINK_Y)
            drawing.via("Metal2", "Metal3", gate, LINK_Y)
        else:
            drawing.label("metal3", "clk", gate, 29.0)
        previous = out
        outputs.append((out, pmos["d"][2]))
        if stage == 0:
            first_stage = nmos, pmos

    # loads on clk1 to clk3
    for (out, top), centre in zip(outputs[:3], (-6.9, -2.3, 2.3)):
        drawing.vwire("metal3", out, top, JOG_Y)
        drawing.via("Metal3", "Metal4", out, JOG_Y)
        drawing.hwire("metal4", out, centre, JOG_Y)
        drawing.stack("Metal4", "TopMetal1", centre, JOG_Y)
        drawing.box("metal4", centre - 0.19, JOG_Y - 0.19, centre + 0.19, JOG_Y + 0.19)
        drawing.box("topmetal1", centre - 0.82, JOG_Y, centre + 0.82, MIM_Y - 1.0)
        mim(drawing, 3.1, centre, MIM_Y)
    drawing.box("metal5", -17.6, MIM_Y - 0.5, 17.6, MIM_Y + 0.5)

    # The first stage is a nor. Its en_b devices and the enable inverter sit left of the row.
    drawing.hwire("metal2", -23.7, -17.3, VSS_LOGIC)
    drawing.hwire("metal2", -23.7, -16.5, VDD_LOGIC)
    drawing.box("nwell", -24.6, LOGIC_P - 0.5, -18.6, LOGIC_P + 3.6)
    tap(drawing, "ptap1", -23.6, VSS_LOGIC)
    tap(drawing, "ntap1", -23.6, LOGIC_P + 2.2)
    drawing.box("metal2", -23.6 - 0.145, LOGIC_P + 2.2, -23.6 + 0.145, VDD_LOGIC)
    enable_n, enable_p = inverter(drawing, -19.8, False, (0.5, 0.13, 1), (1, 0.13, 1))
    supplies(drawing, enable_n, enable_p)
    drawing.riser(enable_n["g"][0], enable_n["g"][1], enable_p["g"][1])
    drawing.label("metal3", "en", enable_n["g"][0], 29.0)
    enable_b = enable_n["d"][0]
    drawing.riser(enable_b, enable_n["d"][2], enable_p["d"][2])
    drawing.vwire("metal3", enable_b, ENABLE_Y, enable_n["d"][2])
    drawing.via("Metal3", "Metal4", enable_b, ENABLE_Y)
    drawing.hwire("metal4", enable_b, 8.6, ENABLE_Y)

    off_n, enable_stack = inverter(drawing, -22.0, False, (0.5, 0.13, 1), (2.5, 0.13, 1))
    supplies(drawing, off_n, enable_stack)
    gate = off_n["g"][0]
    drawing.riser(gate, off_n["g"][1], enable_stack["g"][1])
    drawing.hwire("metal2", gate, enable_b, LINK_Y)
    drawing.via("Metal2", "Metal3", gate, LINK_Y)
    drawing.via("Metal2", "Metal3", enable_b, LINK_Y)

    # clk1 and the stack node across to the first stage on metal4
    nmos, pmos = first_stage
    drain = off_n["d"][0]
    drawing.stack("Metal2", "Metal4", drain, off_n["d"][2])
    drawing.hwire("metal4", drain, nmos["d"][0], off_n["d"][2])
    drawing.via("Metal3", "Metal4", nmos["d"][0], nmos["d"][2])
    drain = enable_stack["d"][0]
    source = pmos["s"][0]
    drawing.stack("Metal2", "Metal4", drain, enable_stack["d"][2])
    drawing.vwire("metal4", drain, enable_stack["d"][2], pmos["s"][2])
    drawing.hwire("metal4", drain, source, pmos["s"][2])
    drawing.stack("Metal2", "Metal4", source, pmos["s"][2])

    # strobe down to the latch
    strobe = outputs[-1][0]
    drawing.riser(strobe, STROBE_Y, LOGIC_N + 3 + DRAIN_BAR)

    for sign in (-1, 1):
        flip = sign < 0
        tap(drawing, "ptap1", 8.73 * sign, VSS_LOGIC)
        tap(drawing, "ntap1", 8.73 * sign, LOGIC_P + 2.2)
        drawing.box("metal2", 8.73 * sign - 0.145, LOGIC_P + 2.2, 8.73 * sign + 0.145, VDD_LOGIC)

        # latch buffer from set_b or reset_b
        source = SET_B_Y if sign > 0 else RESET_B_Y
        nmos, pmos = inverter(drawing, 10.0 * sign, flip, (0.5, 0.13, 1), (1, 0.13, 1))
        supplies(drawing, nmos, pmos)
        drawing.riser(nmos["g"][0], source, pmos["g"][1])
        drawing.via("Metal2", "Metal3", nmos["g"][0], nmos["g"][1])
        buffered = nmos["d"][0]
        drawing.riser(buffered, nmos["d"][2], pmos["d"][2])

        # nor gate, its first pair on set or reset and its second on the other output
        first_n, first_p = inverter(drawing, 12.0 * sign, flip, (1, 0.13, 1), (2, 0.13, 1))
        second_n, second_p = inverter(drawing, 14.0 * sign, flip, (1, 0.13, 1), (2, 0.13, 1))
        supplies(drawing, first_n, first_p)
        supplies(drawing, second_n, second_p, pmos_source=False)
        drawing.riser(first_n["g"][0], first_n["g"][1], first_p["g"][1])
        drawing.hwire("metal2", buffered, first_n["g"][0], LINK_Y)
        drawing.via("Metal2", "Metal3", buffered, LINK_Y)
        drawing.via("Metal2", "Metal3", first_n["g"][0], LINK_Y)

        output = second_n["d"][0]
        drawing.hwire("metal2", first_n["d"][0], output, first_n["d"][2])
        own = OUTN_Y if sign > 0 else OUTP_Y
        other = OUTP_Y if sign > 0 else OUTN_Y
        drawing.vwire("metal3", output, first_n["d"][2], own)
        drawing.via("Metal3", "Metal4", output, own)
        drawing.via("Metal2", "Metal3", output, first_n["d"][2])
        drawing.via("Metal2", "Metal3", output, second_p["d"][2])
        drawing.label("metal3", "outn" if sign > 0 else "outp", output, 29.5)
        gate = second_n["g"][0]
        drawing.vwire("metal3", gate, second_n["g"][1], other)
        drawing.via("Metal3", "Metal4", gate, other)
        drawing.via("Metal2", "Metal3", gate, second_n["g"][1])
        drawing.via("Metal2", "Metal3", gate, second_p["g"][1])

        # stack node to its capacitor
        stack = first_p["d"][0]
        drawing.vwire("metal3", stack, first_p["d"][2], JOG_Y + 0.3)
        drawing.via("Metal2", "Metal3", stack, first_p["d"][2])
        link = second_p["s"][2] + 0.7
        drawing.via("Metal2", "Metal3", stack, link)
        stack_source = second_p["s"][0]
        drawing.hwire("metal2", stack, stack_source, link)
        drawing.vwire("metal2", stack_source, second_p["s"][2], link)
        centre = 12.0 * sign
        drawing.hwire("metal3", stack, centre, JOG_Y + 0.3)
        drawing.stack("Metal3", "TopMetal1", centre, JOG_Y + 0.3)
        mim(drawing, 2.6, centre, MIM_Y)
        drawing.box("topmetal1", centre - 0.82, JOG_Y + 0.3, centre + 0.82, MIM_Y - 1.0)

        # supply columns
        drawing.riser(16.5 * sign, VDD_PREAMP, VDD_LOGIC)
        drawing.via("Metal2", "Metal3", 16.5 * sign, VDD_SA)
        drawing.vwire("metal3", 17.3 * sign, VSS_PREAMP, MIM_Y)
        drawing.via("Metal3", "Metal4", 17.3 * sign, VSS_PREAMP)
        drawing.via("Metal2", "Metal3", 17.3 * sign, VSS_LOGIC)
        drawing.via("Metal2", "Metal3", 17.3 * sign, SHIELD_Y)
        drawing.stack("Metal3", "Metal5", 17.3 * sign, MIM_Y)

    drawing.hwire("metal4", -14.66, 13.6, OUTP_Y)
    drawing.hwire("metal4", -13.6, 14.66, OUTN_Y)
    drawing.label("metal2", "vdd", 0, VDD_LOGIC)
    drawing.label("metal2", "vss", 0, VSS_LOGIC)


def build(path):
    drawing = Drawing()
    draw_preamp(drawing)
    draw_latch(drawing)
    draw_logic(drawing)
    kit.write(drawing.layout, path)


if __name__ == "__main__":
    build(sys.argv[1])
