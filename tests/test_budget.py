# ==============================================================================
# test_budget.py: error carried to the varactor and to phase
# ==============================================================================
import pytest

from model import budget


def test_phase_of_a_control_voltage_error():
    # 1.5 degrees per 100 mV: 6.67 mV is the 0.1 degree limit
    assert budget.to_phase(0.1 / 15) == pytest.approx(0.1)
    assert budget.to_phase(-0.002) == pytest.approx(-0.03)


def test_full_scale_passes_vref_error_one_to_one():
    assert budget.to_control(0.0015) == pytest.approx(0.0015)


def test_pickup_of_a_known_rejection():
    assert budget.pickup(0.020, 40.0) == pytest.approx(0.2e-3)
    assert budget.pickup(0.020, 20.0) == pytest.approx(2e-3)


@pytest.mark.parametrize("values, wanted", [({"tt": 1.0, "ss_cold": 3.0}, ("ss_cold", 3.0)),
                                            ({"tt": 3.0, "ss_cold": 1.0}, ("tt", 3.0))])
def test_worst_in_both_orders(values, wanted):
    assert budget.worst(values) == wanted


def write_log(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text(text)


def test_drift_range(tmp_path):
    write_log(tmp_path / "drift" / "tt", "drift_ppm = 10\ncode = 16\nvref_m40c_mv = 600.5\n"
                                         "vref_27c_mv = 600.0\nvref_125c_mv = 599.2\n")
    assert budget.drift_range(tmp_path / "drift" / "tt") == pytest.approx(1.3e-3)


def test_mismatch_after_trim_takes_the_largest_magnitude(tmp_path):
    for index, error in enumerate([0.1, -0.24, 0.2], 1):
        write_log(tmp_path / "trim" / f"tt_sample_{index}", f"error_pct = {error}\nspread_pct = 1\n")
    assert budget.mismatch_after_trim(tmp_path, "tt") == pytest.approx(0.0024 * 0.6)


def test_missing_run_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="missing"):
        budget.drift_range(tmp_path / "drift" / "ss_cold")
    with pytest.raises(budget.BudgetError, match="no mismatch samples"):
        budget.mismatch_after_trim(tmp_path, "ss_cold")


def test_garbled_figure_fails(tmp_path):
    write_log(tmp_path / "noise" / "tt", "vn_uv = lots\n")
    with pytest.raises(budget.BudgetError, match="not a number"):
        budget.figure(tmp_path / "noise" / "tt" / "command.log", "vn_uv")
    write_log(tmp_path / "noise" / "tt", "vref_mv = 600\n")
    with pytest.raises(budget.BudgetError, match="no vn_uv"):
        budget.figure(tmp_path / "noise" / "tt" / "command.log", "vn_uv")


def test_drift_range_takes_the_curve_named(tmp_path):
    write_log(tmp_path, "drift_ppm = 5\nvref_m40c_mv = 600.2\nvref_125c_mv = 599.9\n"
                        "before_vref_m40c_mv = 603.0\nbefore_vref_125c_mv = 597.0\n")
    assert budget.drift_range(tmp_path) == pytest.approx(0.3e-3)
    assert budget.drift_range(tmp_path, "before_") == pytest.approx(6.0e-3)


def both(trim, step):
    return {"trim": trim, "step": step}


def test_table_sums_each_mode_between_calibrations_and_shows_the_residue_apart():
    rows = [("drift", both(("tt", 2e-3), ("ss_cold", 0.5e-3)), "extracted", "between"),
            ("pickup", both(("ss_cold", 1e-3), ("ss_cold", 1e-3)), "extracted", "between"),
            ("after trim", both(("ff_hot", 1.5e-3), ("ff_hot", 1.5e-3)), "extracted", "static"),
            ("residue", both(("tt", 1.4e-3), ("tt", 1.4e-3)), "model", "shown")]
    lines = budget.table(rows).split("\n")
    between = lines.index("   * - between calibrations, sum of drift, pickups, shift and noise")
    assert lines[between + 1:between + 5] == ["     - 3.000", "     - 0.0450", "     - 1.500", "     - 0.0225"]
    absolute = lines.index("   * - absolute, with the error after trim")
    assert lines[absolute + 1] == "     - 4.500"
    assert lines[absolute + 3] == "     - 3.000"
    assert "   * - drift (worst: tt / ss_cold)" in lines
    assert "   * - pickup (worst: ss_cold)" in lines
