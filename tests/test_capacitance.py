import pytest

from eskar.capacitance import (
    array_capacitors,
    bit_weights,
    expected_dmis,
    net_capacitances,
    printed_values,
)

UNIT = 10.6e-15
UNITS = {"m0": 1, "m1": 1, "m2": 2, "m3": 4, "m4": 8, "m5": 16, "l1": 1, "l2": 2, "l3": 4, "l4": 8, "l5": 16}


def side(suffix):
    capacitors = []
    for bit, count in UNITS.items():
        top = "top" if bit[0] == "m" else "mid"
        net = ("bp" if bit[0] == "m" else "bl") + f"_{suffix}{bit[1:]}"
        capacitors += [(f"{bit}_{suffix}_{k}", f"{top}_{suffix}", net, UNIT) for k in range(count)]
    capacitors.append((f"bridge_{suffix}", f"mid_{suffix}", f"top_{suffix}", UNIT))
    # comparator and switches: held nets, so they must drop out of the codes
    capacitors.append((f"load_{suffix}", f"top_{suffix}", "vss", 60e-15))
    return capacitors


def codes(capacitors):
    probes = [(name, plus, minus) for name, plus, minus, _ in capacitors]
    values = {name: value for name, _, _, value in capacitors}
    return expected_dmis(bit_weights(net_capacitances(probes, values)))


def scaled(capacitors, name, factor):
    return [(n, p, m, v * factor if n == name else v) for n, p, m, v in capacitors]


def test_nominal_array_gives_zero_codes():
    for value in codes(side("p") + side("n")).values():
        assert value == pytest.approx(0.0, abs=1e-9)


# one side alone moves the differential code by half as much
def test_one_percent_on_one_side_of_m5():
    array = side("p") + side("n")
    for k in range(16):
        array = scaled(array, f"m5_p_{k}", 1.01)
    result = codes(array)
    assert result["m5"] == pytest.approx(0.16 * 32 / 2, rel=0.01)
    assert result["m4"] == pytest.approx(0.0, abs=1e-9)


def test_a_lower_capacitor_enters_with_minus_sign():
    array = scaled(side("p") + side("n"), "m0_n_0", 1.1)
    result = codes(array)
    for name in ("m5", "m4", "m3", "m2"):
        assert result[name] == pytest.approx(-0.1 * 32 / 2, rel=0.01)


def test_coupling_to_own_and_other_side_plates():
    array = side("p") + side("n")
    own = codes(array + [("stray", "top_p", "bp_p5", 0.33e-15)])
    other = codes(array + [("stray", "top_p", "bp_n5", 0.33e-15)])
    assert own["m5"] == pytest.approx(0.498, abs=0.005)
    assert other["m5"] == pytest.approx(-0.498, abs=0.005)


def test_mid_stray_to_ground_shrinks_every_code_unit():
    array = side("p") + side("n")
    for k in range(16):
        array = scaled(array, f"m5_p_{k}", 1.01)
    heavier = codes(array + [("stray", "mid_p", "vss", 5e-15), ("stray_n", "mid_n", "vss", 5e-15)])
    assert heavier["m5"] > codes(array)["m5"]


NETLIST = """* array
.subckt cdac top_p mid_p top_n mid_n bp_p5 bp_n5
+ vss
xcp_m5_0 top_p bp_p5 cap_cmim w=2.6u l=2.6u
C7 top_p vss 0.3f
Rsubstrate untied_substrate 0 1m
xw_top_n top_n vss cparasitic c=15f
.ends cdac
.subckt other a b
xq a b cap_cmim w=2.6u l=2.6u
.ends
"""


def test_capacitors_and_their_probes():
    assert array_capacitors(NETLIST) == [
        ("@c.xdut.xarray.xcp_m5_0.c1[capacitance]", "top_p", "bp_p5"),
        ("@c.xdut.xarray.c7[capacitance]", "top_p", "vss"),
        ("@c.xdut.xarray.xw_top_n.c1[capacitance]", "top_n", "vss"),
    ]


@pytest.mark.parametrize(
    "text",
    [
        "",
        ".subckt cdac a b\nxq a b cap_cmim w=1u l=1u\n",
        ".subckt cdac top_p b\nr1 top_p b 1k\nc1 top_p b 1f\n.ends\n",
        ".subckt cdac a b\nxm a b a b sg13_lv_nmos w=1u l=0.13u\n.ends\n",
        ".subckt cdac a b\n.ends\n",
    ],
)
def test_garbled_netlists_fail(text):
    with pytest.raises(ValueError):
        array_capacitors(text)


def test_printed_values_are_read_and_must_all_be_there():
    probes = ["@c.xdut.xarray.c7[capacitance]", "@c.xdut.xarray.c8[capacitance]"]
    log = "@c.xdut.xarray.c7[capacitance] = 3.000000e-16\n@c.xdut.xarray.c8[capacitance] = 1.0e-15\n"
    assert printed_values(log, probes) == {probes[0]: 3e-16, probes[1]: 1e-15}
    with pytest.raises(ValueError):
        printed_values(log.splitlines()[0], probes)
    with pytest.raises(ValueError):
        printed_values(log.replace("3.000000e-16", "-3e-16"), probes)
