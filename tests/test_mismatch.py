import numpy as np
import pytest

from eskar.mismatch import draw_array, draw_units, spice_number, unit_lines

ARRAY = "\n".join(
    [".subckt cdac top bot vss"]
    + [f"xc_u{k} top bot cap_cmim w=2.6u l=2.6u" for k in range(400)]
    + ["xw top vss cparasitic c=15f", ".ends cdac"]
)


def areas(text):
    return np.array([w * l for _, _, _, _, w, l in unit_lines(text)])


def test_spice_numbers():
    assert spice_number("2.6u") == pytest.approx(2.6e-6)
    assert spice_number("2.6e-06") == pytest.approx(2.6e-6)
    assert spice_number("15f") == pytest.approx(15e-15)
    with pytest.raises(ValueError):
        spice_number("2.6x")


def test_each_area_follows_its_draw():
    text, draws = draw_units(ARRAY, 0.01, seed=7)
    ratio = areas(text) / (2.6e-6) ** 2
    assert np.allclose(ratio, 1 + np.array(list(draws.values())), rtol=1e-5)


def test_sigma_is_one_percent_not_two():
    _, draws = draw_units(ARRAY, 0.01, seed=3)
    spread = np.std(list(draws.values()))
    assert 0.0085 < spread < 0.0115


def test_same_seed_same_array_other_seed_other_array():
    first, _ = draw_units(ARRAY, 0.01, seed=1)
    again, _ = draw_units(ARRAY, 0.01, seed=1)
    other, _ = draw_units(ARRAY, 0.01, seed=2)
    assert first == again
    assert first != other


def test_zero_sigma_leaves_every_unit():
    text, draws = draw_units(ARRAY, 0.0, seed=1)
    assert set(draws.values()) == {0.0}
    assert np.allclose(areas(text), (2.6e-6) ** 2)


def test_other_lines_are_kept():
    text, _ = draw_units(ARRAY, 0.01, seed=1)
    assert "xw top vss cparasitic c=15f" in text
    assert text.splitlines()[0] == ".subckt cdac top bot vss"


@pytest.mark.parametrize(
    "netlist",
    ["", "xw top vss cparasitic c=15f\n", "xc_u1 top bot cap_cmim w=2.6u\n", "xc_u1 top bot cap_cmim w=2.6q l=2.6u\n"],
)
def test_missing_or_garbled_units_fail(netlist):
    with pytest.raises(ValueError):
        draw_units(netlist, 0.01, seed=1)


def test_only_the_array_is_drawn():
    other = ".subckt comparator a b vss\nxpole a vss cap_cmim w=2u l=2u\n.ends comparator\n"
    text, draws = draw_array(other + ARRAY + "\n" + other, 0.01, seed=7)
    assert text.count("xpole a vss cap_cmim w=2u l=2u") == 2
    alone, alone_draws = draw_units(ARRAY, 0.01, seed=7)
    assert draws == alone_draws
    assert alone.strip() in text


def test_a_netlist_without_the_array_fails():
    with pytest.raises(ValueError):
        draw_array(".subckt comparator a vss\nxpole a vss cap_cmim w=2u l=2u\n.ends\n", 0.01, seed=1)
