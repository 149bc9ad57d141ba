# ==============================================================================
# test_two_temperature.py: hot second trim step on R0
# ==============================================================================
import pytest

from model import nouref, two_temperature

TEMPS = [float(temp) for temp in nouref.TEMPERATURES] + [27.0]
SLOPE = 30e-6                 # per degree, relative


def moves():
    """Each unit of R0 adds SLOPE of relative slope, exactly linear."""
    return {units: {temp: 1.0 + units * SLOPE * (temp - 27.0) for temp in TEMPS}
            for units in two_temperature.STEPS}


def sample(units_of_slope, level=0.600):
    return {temp: level * (1.0 + units_of_slope * SLOPE * (temp - 27.0)) for temp in TEMPS}


@pytest.mark.parametrize("tilt", [2, -2])
def test_step_cancels_a_known_slope_in_both_signs(tilt):
    units, after = two_temperature.step(sample(tilt), 16, moves())
    assert units == -tilt
    # before: 60 ppm/C; the product of the two lines leaves a square term of 0.2 ppm/C
    assert two_temperature.drift(after) < 0.5


def test_step_keeps_a_flat_part():
    units, after = two_temperature.step(sample(0), 16, moves())
    assert units == 0
    assert after[27.0] == pytest.approx(0.600, rel=1e-9)


def test_retrim_recentres_the_moved_curve():
    # R0 changes move the level too; the second trim brings 27 C back within half a step
    scale = {temp: 1.02 for temp in TEMPS}
    after = two_temperature.retrim(sample(0), 16, scale)
    assert abs(after[27.0] / 0.600 - 1.0) <= 0.0025 + 1e-9


def test_curve_without_code_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("drift_ppm = 10\nvref_m40c_mv = 600\nvref_125c_mv = 599\n")
    with pytest.raises(ValueError, match="no trimmed curve"):
        two_temperature.curve(log)


def test_curve_takes_27c_between_its_neighbours(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("code = 15\nvref_20c_mv = 600.0\nvref_35c_mv = 601.5\n")
    points, code = two_temperature.curve(log)
    assert code == 15
    assert points[27.0] == pytest.approx(0.6007)
