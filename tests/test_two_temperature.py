# ==============================================================================
# test_two_temperature.py: two-temperature production step
# ==============================================================================
import functools
import math

import numpy as np
import pytest

from blockfiles import write_corner
from model import nouref, trim, two_temperature

TEMPS = nouref.TEMPERATURES
LN8 = math.log(8)
UNIT = 2000.0                 # ohm, flat over temperature
GAP = 1.17                    # V, VBE extrapolated to 0 K
VBE_27C = 0.815               # V; with GAP, the least drift lies near R1 = 203 units
ORDER = 3.0                   # VBE's curvature, as (GAP - VBE) T / T0 - ORDER VT ln(T / T0)
MIRROR = 0.482                # puts VREF near 0.600 V at code 16


# ------------------------------------------------------------------------------
# Synthetic blocks
# ------------------------------------------------------------------------------

def vbe(temp, curved):
    """VBE falling from GAP with the curvature of a pnp (order 3), or along its tangent at 27 C."""
    kelvin, nominal = temp + nouref.KELVIN, 27.0 + nouref.KELVIN
    if curved:
        return GAP - (GAP - VBE_27C) * kelvin / nominal - ORDER * nouref.thermal_voltage(temp) * math.log(kelvin / nominal)
    tangent = (GAP - VBE_27C) / nominal + ORDER * nouref.BOLTZMANN / nouref.CHARGE
    return VBE_27C - tangent * (temp - 27.0)


def blocks(curved):
    """Block results of a core built exactly as the model's equations, flat in current."""
    result = {name: {} for name in nouref.FILES}
    for temp in TEMPS:
        currents = np.linspace(0.2e-6, 4e-6, 39)
        vbe1 = np.full(len(currents), vbe(temp, curved))
        result["pnp"][temp] = (currents, vbe1, vbe1 - nouref.thermal_voltage(temp) * LN8)
        result["unit"][temp] = {"unit_kohm": UNIT / 1e3, "unit_top_kohm": UNIT / 1e3}
        diode = nouref.thermal_voltage(temp) * LN8 / (nouref.R0_UNITS * UNIT)
        current = MIRROR * (vbe(temp, curved) / (nouref.R1_UNITS * UNIT) + diode)
        top = current * nouref.LADDER_UNITS * UNIT
        result["core"][temp] = {"iout_ua": current * 1e6, "core_mv": vbe(temp, curved) * 1e3,
                                "vb_mv": vbe(temp, curved) * 1e3, "top_mv": top * 1e3, "iout_drop_pa": 0.0,
                                "lift_mv": 10.0}
        result["ladder"][temp] = {"tap_ratio": nouref.tap_ratio(16), "top_mv": 1.4e-6 * nouref.LADDER_UNITS * UNIT * 1e3,
                                  "base_mv": 1.4e-6 * 184 * UNIT * 1e3, "base_string_mv": 1.4e-6 * 16 * UNIT * 1e3,
                                  "feed_ua": 1.4}
        result["buffer"][temp] = {name: 0.0 for name in nouref.NEEDED["buffer"]}
    return result


@pytest.fixture(scope="module")
def straight():
    return nouref.fit(blocks(curved=False))


@pytest.fixture(scope="module")
def curved():
    return nouref.fit(blocks(curved=True))


def relative_slope(parameters, slope, code=16):
    """d ln VREF / dT of the model at a slope code, which is exact for straight blocks."""
    sloped = nouref.with_slope(parameters, slope)
    return (nouref.vref(sloped, 125.0, code) / nouref.vref(sloped, -40.0, code) - 1.0) / 165.0


def part(parameters, gain, tilt):
    """A part that reads the model times gain, tilted by tilt per degree from 27 C, at any codes."""
    def vref(temp, code, slope):
        return nouref.vref(nouref.with_slope(parameters, slope), temp, code) * gain * (1.0 + tilt * (temp - 27.0))
    return vref


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_the_synthetic_model_has_the_core_s_slope_per_code(straight):
    # one code moves the box drift by about 6.7 ppm/C in the core; here by 5 to 7
    steps = [relative_slope(straight, slope + 1) - relative_slope(straight, slope) for slope in (-16, 0, 14)]
    assert all(5e-6 < step < 7e-6 for step in steps)
    assert -2 < nouref.zero_tc_r1_units(straight) - 203 < 2


@functools.cache
def known_tilt(wanted):
    """(step, part) for a part whose tilt cancels the straight model's slope at code wanted."""
    parameters = nouref.fit(blocks(curved=False))
    reads = part(parameters, 1.01, -relative_slope(parameters, wanted))
    return two_temperature.pick(parameters, 18, reads(27.0, 18, 0), reads(110.0, 18, 0)), reads


@pytest.mark.parametrize("wanted", [-9, 12])
def test_a_known_tilt_picks_the_code_that_cancels_it(wanted):
    # Only code wanted is flat. The model alone is flattest near code 3, so a swapped sign
    # would pick about 6 - wanted and a doubled slope about 2 * wanted - 3.
    step, _ = known_tilt(wanted)
    assert step.slope == wanted
    assert step.drift_ppm < 1.0
    assert step.drifts[wanted + 1] > 4 and step.drifts[wanted - 1] > 4


@pytest.mark.parametrize("wanted", [-9, 12])
def test_the_level_code_holds_27c_after_the_slope_code(wanted):
    step, reads = known_tilt(wanted)
    best = min(range(trim.CODES), key=lambda code: abs(reads(27.0, code, wanted) - trim.CENTRE))
    assert step.code == best
    assert step.predicted[27.0] == pytest.approx(reads(27.0, best, wanted), rel=1e-9)
    # a lower R1 raises the level by about 0.3 % a code, so the level code moves the other way
    assert (step.code - 18) * wanted > 0


def test_a_curved_part_is_not_judged_by_its_two_point_slope(curved):
    tilt = -relative_slope(curved, -5) + 3e-6
    reads = part(curved, 0.99, tilt)
    temps = [float(temp) for temp in TEMPS]

    def box(slope):
        return nouref.box_drift_ppm(temps, [reads(temp, 20, slope) for temp in temps])

    least = min(nouref.SLOPES, key=box)
    flat_chord = min(nouref.SLOPES, key=lambda slope: abs(reads(110.0, 20, slope) - reads(27.0, 20, slope)))
    assert least != flat_chord
    step = two_temperature.pick(curved, 20, reads(27.0, 20, 0), reads(110.0, 20, 0))
    assert step.slope == least
    assert step.drift_ppm == pytest.approx(box(least), rel=1e-6)


def test_production_measures_hot_once_and_never_again_at_27c(straight):
    reads = part(straight, 1.02, 5e-6)
    cold_codes, hot_codes = [], []

    def cold(code):
        cold_codes.append(code)
        return reads(27.0, code, 0)

    def hot(code):
        hot_codes.append(code)
        return reads(110.0, code, 0)

    step = two_temperature.production(straight, cold, hot)
    first = trim.search(lambda code: reads(27.0, code, 0))
    assert cold_codes == [code for code, _ in first.visited]
    assert hot_codes == [first.code] == [step.code_first]
    assert abs(step.error_pct) <= 0.25 + 1e-9


@pytest.mark.parametrize("values, wanted", [({-3: 8.0, 4: 2.5, 0: 6.0}, 4), ({0: 6.0, 4: 2.5, -3: 8.0}, 4),
                                            ({-3: 1.5, 4: 2.5}, -3), ({4: 2.5, -3: 1.5}, -3)])
def test_least_in_both_orders(values, wanted):
    assert two_temperature.least(values) == wanted


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("hot", [None, float("nan"), 0.0, -0.6, "0.6"])
def test_a_missing_hot_reading_fails(straight, hot):
    with pytest.raises(nouref.ModelError, match="110 C"):
        two_temperature.pick(straight, 16, 0.600, hot)


def test_a_hot_insertion_that_reads_nothing_fails(straight):
    reads = part(straight, 1.0, 0.0)
    with pytest.raises(nouref.ModelError):
        two_temperature.production(straight, lambda code: reads(27.0, code, 0), lambda code: None)


def test_a_missing_corner_fails(tmp_path):
    with pytest.raises(nouref.ModelError, match="no run folder"):
        two_temperature.corner_parameters(tmp_path / "tt")


@pytest.mark.parametrize("block, temp, text", [("core", "50", "figure iout_ua = 1.4\n"),
                                               ("core", "50", "figure iout_ua = 1.4.2\nfigure core_mv = 750\n"),
                                               ("unit", "-40", "figure unit_kohm = nan\nfigure unit_top_kohm = 2\n")])
def test_a_garbled_block_result_fails(tmp_path, block, temp, text):
    write_corner(tmp_path, blocks(curved=True))
    assert two_temperature.corner_parameters(tmp_path).r1_units == nouref.R1_UNITS
    (tmp_path / nouref.FILES[block].format(temp=temp)).write_text(text)
    with pytest.raises(nouref.ModelError):
        two_temperature.corner_parameters(tmp_path)


def test_a_missing_block_result_fails(tmp_path):
    write_corner(tmp_path, blocks(curved=True))
    (tmp_path / nouref.FILES["pnp"].format(temp="110")).unlink()
    with pytest.raises(nouref.ModelError, match="missing"):
        two_temperature.corner_parameters(tmp_path)


def test_a_slope_code_outside_the_pins_fails(straight):
    for slope in (-17, 16):
        with pytest.raises(nouref.ModelError):
            nouref.with_slope(straight, slope)
