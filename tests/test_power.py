import pytest

from eskar import power


def test_analog_power_is_idle_plus_energy_times_rate():
    assert power.analog_uw(0, 20.0, 24.0) == pytest.approx(20.0)
    assert power.analog_uw(1e6, 20.0, 24.0) == pytest.approx(44.0)
    assert power.analog_uw(10e6, 20.0, 24.0) == pytest.approx(260.0)


def test_controller_power_reaches_continuous_at_full_rate():
    assert power.controller_uw(0, 30.0, 530.0) == pytest.approx(30.0)
    assert power.controller_uw(5e6, 30.0, 530.0) == pytest.approx(280.0)
    assert power.controller_uw(10e6, 30.0, 530.0) == pytest.approx(530.0)


def test_figures_are_read_once(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("idle_power_uw = 12.5\nframe_energy_pj = 21\nother = 3\n")
    assert power.read_figures(log, ["idle_power_uw", "frame_energy_pj"]) == {
        "idle_power_uw": 12.5, "frame_energy_pj": 21.0}


def test_a_missing_or_repeated_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("idle_power_uw = 12.5\nidle_power_uw = 13\n")
    with pytest.raises(ValueError):
        power.read_figures(log, ["idle_power_uw"])
    with pytest.raises(ValueError):
        power.read_figures(log, ["frame_energy_pj"])


def test_a_figure_that_is_not_a_number_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("frame_energy_pj = nan\n")
    with pytest.raises(ValueError):
        power.read_figures(log, ["frame_energy_pj"])
