# ==============================================================================
# test_model.py: the VREF model against known answers
# ==============================================================================
import math

import numpy as np
import pytest

from blockfiles import write_corner
from model import nouref

TEMPS = nouref.TEMPERATURES
LN8 = math.log(8)
CTAT_SLOPE = 2e-3             # V per degree
UNIT = 2000.0                 # ohm, flat over temperature


# ------------------------------------------------------------------------------
# Synthetic blocks
# ------------------------------------------------------------------------------

def linear_vbe(temp):
    """A CTAT VBE that does not move with current, falling exactly 2 mV per degree."""
    return 0.75 - CTAT_SLOPE * (temp - 27.0)


def diode_sweep(temp, ideal=False):
    """(currents, VBE1, VBE8): VBE8 sits VT ln 8 below VBE1, so their difference is an exact PTAT."""
    currents = np.linspace(0.2e-6, 4e-6, 39)
    if ideal:
        vbe1 = nouref.thermal_voltage(temp) * np.log(currents / 1e-16)
    else:
        vbe1 = np.full(len(currents), linear_vbe(temp))
    return currents, vbe1, vbe1 - nouref.thermal_voltage(temp) * LN8


def blocks(mirror=0.5, ea_offset=0.0, buffer_offset=0.0, leak=0.0, ratio_error=0.0, ideal=False, conductance=0.0,
           tilt=0.0):
    """Block results of a core built exactly as the model's equations, with its design units of R0 and R1.

    conductance is the mirror's lambda; tilt makes the core's output current
    err by that fraction per degree from 27 C, as a core that is not the
    design would.
    """
    result = {name: {} for name in nouref.FILES}
    for temp in TEMPS:
        result["pnp"][temp] = diode_sweep(temp, ideal)
        result["unit"][temp] = {"unit_kohm": UNIT / 1e3, "unit_top_kohm": UNIT / 1e3}
        r0, r1 = nouref.R0_UNITS * UNIT, nouref.R1_UNITS * UNIT
        # VA + V_ea = VBE8 + I_d2 R0 with equal branch currents, so I_d1 = I_d2 + V_ea / R1
        diode = (nouref.thermal_voltage(temp) * LN8 + ea_offset) / r0 + ea_offset / r1
        if ideal:
            va = nouref.thermal_voltage(temp) * math.log(diode / 1e-16)
        else:
            va = linear_vbe(temp)
        branch = va / r1 + diode
        top = 0.645
        for _ in range(50):
            current = mirror * (1 + conductance * (va - top)) * branch * (1 + tilt * (temp - 27.0))
            top = (current - leak) * nouref.LADDER_UNITS * UNIT
        drop = current * conductance * 0.01
        result["core"][temp] = {"iout_ua": current * 1e6, "core_mv": va * 1e3, "vb_mv": (va + ea_offset) * 1e3,
                                "top_mv": top * 1e3, "iout_drop_pa": drop * 1e12, "lift_mv": 10.0}
        feed = 1.4e-6
        result["ladder"][temp] = {"tap_ratio": nouref.tap_ratio(16) * (1 + ratio_error),
                                  "top_mv": (feed - leak) * nouref.LADDER_UNITS * UNIT * 1e3,
                                  "base_mv": (feed - leak) * 184 * UNIT * 1e3,
                                  "base_string_mv": (feed - leak) * 16 * UNIT * 1e3, "feed_ua": feed * 1e6}
        result["buffer"][temp] = {name: buffer_offset * 1e6 for name in nouref.NEEDED["buffer"]}
    return result


def expected_vref(temp, mirror=0.5):
    r0, r1 = nouref.R0_UNITS * UNIT, nouref.R1_UNITS * UNIT
    branch = linear_vbe(temp) / r1 + nouref.thermal_voltage(temp) * LN8 / r0
    return nouref.tap_ratio(16) * mirror * branch * nouref.LADDER_UNITS * UNIT


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_zero_tc_ratio_of_a_linear_ctat_and_ptat_sum():
    # d/dT (VBE/R1 + VT ln 8/R0) = 0 where R1/R0 = 2e-3 / (k/q ln 8) = 11.16
    parameters = nouref.fit(blocks())
    wanted = CTAT_SLOPE / (nouref.BOLTZMANN / nouref.CHARGE * LN8) * nouref.R0_UNITS
    assert nouref.zero_tc_r1_units(parameters) == pytest.approx(wanted, rel=1e-3)


def test_vref_is_the_sum_scaled_by_mirror_and_ladder():
    parameters = nouref.fit(blocks())
    for temp in (-40, 27, 125):
        assert nouref.vref(parameters, temp) == pytest.approx(expected_vref(temp), rel=1e-6)


def test_slope_sign_follows_r1():
    # R1 = 199 units is shorter than the 282 units of zero TC, so the CTAT term leads and VREF falls
    parameters = nouref.fit(blocks())
    assert nouref.slope(parameters) < 0


def test_mirror_ratio_found_and_not_doubled():
    parameters = nouref.fit(blocks(mirror=0.45))
    assert parameters.mirror == pytest.approx(0.45, rel=1e-6)
    assert nouref.vref(parameters, 27.0) == pytest.approx(expected_vref(27.0, 0.45), rel=1e-6)


def test_output_conductance_read_and_followed():
    parameters = nouref.fit(blocks(conductance=0.02))
    assert float(np.interp(80.0, *parameters.conductance)) == pytest.approx(0.02, rel=1e-6)
    assert parameters.mirror == pytest.approx(0.5, rel=1e-6)
    assert nouref.vref(parameters, -40.0) != pytest.approx(expected_vref(-40.0), rel=1e-4)


@pytest.mark.parametrize("tilt", [2e-5, -2e-5])
def test_a_core_error_with_temperature_is_not_fitted_away(tilt):
    # a core whose output current errs by 2e-5 per degree reads 0.2 % off at 125 C, and
    # the model, which takes only m0 at 27 C from it, must stay on the design and show the gap
    parameters = nouref.fit(blocks(tilt=tilt))
    transistors = expected_vref(125.0) * (1 + tilt * 98.0)
    assert nouref.vref(parameters, 125.0) == pytest.approx(expected_vref(125.0), rel=1e-6)
    gap = abs(nouref.vref(parameters, 125.0) / transistors - 1.0)
    assert gap == pytest.approx(abs(tilt) * 98.0, rel=0.05)


def test_a_lifted_run_in_the_zero_current_state_fails():
    runs = blocks(conductance=0.02)
    runs["core"][20]["iout_drop_pa"] = runs["core"][20]["iout_ua"] * 1e6 * 0.9999
    with pytest.raises(nouref.ModelError, match="left the working state"):
        nouref.fit(runs)


def test_ideal_diodes_give_the_textbook_ptat_current():
    parameters = nouref.fit(blocks(ideal=True))
    for temp in (-40, 27, 125):
        diode = nouref.solve_core(parameters.q1, parameters.q2, UNIT, 0.0, temp)[2]
        assert diode * nouref.R0_UNITS * UNIT == pytest.approx(nouref.thermal_voltage(temp) * LN8, rel=1e-4)


@pytest.mark.parametrize("offset", [2e-3, -2e-3])
def test_ea_offset_adds_to_dvbe_with_its_sign(offset):
    # VB - VA = V_ea raises the branch current by V_ea / R0 + V_ea / R2
    clean = nouref.fit(blocks())
    skewed = nouref.fit(blocks(ea_offset=offset))
    gain = nouref.tap_ratio(16) * 0.5 * nouref.LADDER_UNITS * (1 / nouref.R0_UNITS + 1 / nouref.R1_UNITS)
    shift = nouref.vref(skewed, 27.0) - nouref.vref(clean, 27.0)
    assert shift == pytest.approx(gain * offset, rel=0.02)


@pytest.mark.parametrize("offset", [150e-6, -150e-6])
def test_buffer_offset_adds_once(offset):
    clean = nouref.fit(blocks())
    shifted = nouref.fit(blocks(buffer_offset=offset))
    assert nouref.vref(shifted, 80.0) - nouref.vref(clean, 80.0) == pytest.approx(offset, abs=1e-9)


def test_leakage_lowers_top():
    clean = nouref.fit(blocks())
    leaky = nouref.fit(blocks(leak=1e-9))
    assert nouref.leakage(leaky, 125.0) == pytest.approx(1e-9, rel=1e-6)
    drop = nouref.tap_ratio(16) * 1e-9 * nouref.LADDER_UNITS * UNIT
    assert nouref.vref(clean, 125.0) - nouref.vref(leaky, 125.0) == pytest.approx(drop, rel=1e-3)


def test_design_units_are_kept_when_the_ladder_disagrees():
    # a measured tap ratio 0.1 % low moves VREF by 0.1 %, and nothing else absorbs it
    parameters = nouref.fit(blocks(ratio_error=-1e-3))
    assert nouref.vref(parameters, 27.0) == pytest.approx(expected_vref(27.0) * (1 - 1e-3), rel=1e-6)


def test_tap_ratio_at_the_ends():
    assert nouref.tap_ratio(0) == pytest.approx(184.5 / 215.5)
    assert nouref.tap_ratio(31) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        nouref.tap_ratio(32)


# ------------------------------------------------------------------------------
# Worst point
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(0.6012, 0.5990), (0.5990, 0.6012)])
def test_worst_difference_in_both_orders(first, second):
    model = {-40: 0.600, 27: 0.600, 125: 0.600}
    transistors = {-40: first, 27: 0.6001, 125: second}
    temp, difference = nouref.worst_difference(model, transistors)
    assert temp == (-40 if first == 0.6012 else 125)
    assert difference == pytest.approx(-1.2e-3)


def test_worst_difference_needs_the_same_temperatures():
    with pytest.raises(nouref.ModelError):
        nouref.worst_difference({27: 0.6}, {27: 0.6, 125: 0.6})


# ------------------------------------------------------------------------------
# Block results on disk
# ------------------------------------------------------------------------------

def test_corner_folder_round_trip(tmp_path):
    write_corner(tmp_path, blocks())
    parameters = nouref.fit(nouref.load_corner(tmp_path))
    assert nouref.vref(parameters, 27.0) == pytest.approx(expected_vref(27.0), rel=1e-6)


def test_missing_corner_folder_fails(tmp_path):
    with pytest.raises(nouref.ModelError, match="no run folder"):
        nouref.load_corner(tmp_path / "ss_cold")


def test_missing_block_file_fails(tmp_path):
    write_corner(tmp_path, blocks())
    (tmp_path / nouref.FILES["buffer"].format(temp="125")).unlink()
    with pytest.raises(nouref.ModelError, match="missing"):
        nouref.load_corner(tmp_path)


@pytest.mark.parametrize("text, match", [("figure unit_kohm = abc\nfigure unit_top_kohm = 2\n", "not a number"),
                                         ("figure unit_kohm = nan\nfigure unit_top_kohm = 2\n", "not finite"),
                                         ("figure unit_top_kohm = 2\n", "no unit_kohm")])
def test_garbled_block_result_fails(tmp_path, text, match):
    write_corner(tmp_path, blocks())
    (tmp_path / nouref.FILES["unit"].format(temp="20")).write_text(text)
    with pytest.raises(nouref.ModelError, match=match):
        nouref.load_corner(tmp_path)


def test_garbled_pnp_sweep_fails(tmp_path):
    write_corner(tmp_path, blocks())
    (tmp_path / nouref.FILES["pnp"].format(temp="-40")).write_text("1e-6 0.8 1e-6\n2e-6 0.81 2e-6\n")
    with pytest.raises(nouref.ModelError, match="expected current"):
        nouref.load_corner(tmp_path)


def test_ladder_at_a_false_solution_fails(tmp_path):
    # the kit's resistor also solves at hundreds of volts under a current feed
    result = blocks()
    result["ladder"][35].update(tap_ratio=0.0558, top_mv=875870.0)
    write_corner(tmp_path, result)
    with pytest.raises(nouref.ModelError, match="no working ladder"):
        nouref.load_corner(tmp_path)


def test_core_left_off_fails(tmp_path):
    result = blocks()
    result["core"][20].update(core_mv=0.0094, iout_ua=1.3e-5)
    write_corner(tmp_path, result)
    with pytest.raises(nouref.ModelError, match="the core is off"):
        nouref.load_corner(tmp_path)


def test_box_drift():
    # 1 mV over 165 C on a 0.6 V mean is 10.1 ppm per degree
    assert nouref.box_drift_ppm([-40, 42.5, 125], [0.5995, 0.6, 0.6005]) == pytest.approx(1e-3 / 0.6 / 165 * 1e6)
    with pytest.raises(nouref.ModelError):
        nouref.box_drift_ppm([-40, 125], [0.6, float("nan")])


# ------------------------------------------------------------------------------
# The ladder alone
# ------------------------------------------------------------------------------

def ladder_blocks(units=nouref.LADDER_UNITS, leak=0.0):
    """Unit and ladder runs of a ladder that holds units of the unit, fed 1.4 uA, leak lost at its top."""
    result = blocks(leak=leak)
    for temp in TEMPS:
        result["ladder"][temp]["top_mv"] = (1.4e-6 - leak) * units * UNIT * 1e3
    return {"unit": result["unit"], "ladder": result["ladder"]}


def test_ladder_of_its_design_units_agrees():
    temp, difference = nouref.ladder_error(ladder_blocks(leak=1e-9))
    assert abs(difference) < 1e-9


@pytest.mark.parametrize("units", [nouref.LADDER_UNITS - 1, nouref.LADDER_UNITS + 1])
def test_ladder_one_unit_off_shows_in_both_signs(units):
    # one unit of 2 kohm at 1.4 uA is 2.8 mV at TOP, the model high when a unit is missing
    temp, difference = nouref.ladder_error(ladder_blocks(units))
    assert difference == pytest.approx((nouref.LADDER_UNITS - units) * 1.4e-6 * UNIT, rel=1e-6)


def test_ladder_error_takes_the_worst_temperature():
    runs = ladder_blocks()
    runs["ladder"][80]["top_mv"] -= 0.5
    runs["ladder"][-25]["top_mv"] += 0.2
    assert nouref.ladder_error(runs) == (80, pytest.approx(0.5e-3))
    runs["ladder"][-25]["top_mv"] += 0.6
    assert nouref.ladder_error(runs) == (-25, pytest.approx(-0.8e-3))


def test_ladder_error_needs_both_runs_at_the_same_temperatures():
    runs = ladder_blocks()
    del runs["unit"][110]
    with pytest.raises(nouref.ModelError):
        nouref.ladder_error(runs)


def test_load_corner_refuses_an_unknown_block(tmp_path):
    with pytest.raises(nouref.ModelError):
        nouref.load_corner(tmp_path, TEMPS, ("unit", "mirror"))
