# ==============================================================================
# test_measure.py: waveform and sweep figures
# ==============================================================================
import math

import pytest

from benches import measure


def exponential(tau=1e-6, final=0.6, points=4001, stop=10e-6):
    times = [stop * index / (points - 1) for index in range(points)]
    return times, [final * (1 - math.exp(-time / tau)) for time in times]


def piecewise(corners, points=8001):
    """A waveform through (time, value) corners, linear between them."""
    stop = corners[-1][0]
    times = [stop * index / (points - 1) for index in range(points)]
    values = [next(v0 + (v1 - v0) * (time - t0) / (t1 - t0)
                   for (t0, v0), (t1, v1) in zip(corners, corners[1:]) if t0 <= time <= t1)
              for time in times]
    return times, values


def test_settle_of_exponential():
    times, values = exponential()
    # within 1 % of 0.6: tau * ln(100)
    assert measure.settle_time(times, values, 0.6, 0.006, 0.0) == pytest.approx(4.605e-6, abs=5e-9)


def test_settle_counts_a_late_excursion():
    times, values = exponential()
    values = [value + (0.01 if 7e-6 <= time <= 7.2e-6 else 0) for time, value in zip(times, values)]
    assert measure.settle_time(times, values, 0.6, 0.006, 0.0) == pytest.approx(7.2e-6, abs=5e-9)


def test_settle_fails_when_the_end_is_outside():
    times, values = exponential(tau=5e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, values, 0.6, 0.006, 0.0)


def test_average_and_peak():
    times = [0, 1, 2, 3, 4]
    values = [0.0, 1.0, 1.0, -2.0, 0.0]
    assert measure.average(times, values, 1, 2) == pytest.approx(1.0)
    assert measure.peak_deviation(times, values, 0.5, 0, 4) == pytest.approx(2.5)


def test_time_that_does_not_rise_fails():
    with pytest.raises(measure.MeasureError):
        measure.peak_deviation([0, 2, 1], [0, 0, 0], 0, 0, 2)


def write_wave(path, times, values):
    path.write_text("\n".join(f" {time:.9e}  {value:.9e} " for time, value in zip(times, values)) + "\n")


def write_columns(path, times, *columns):
    """A wave file as wrdata writes it, the scale ahead of every vector."""
    path.write_text("\n".join(" ".join(f"{time:.9e} {value:.9e}" for value in row)
                               for time, *row in zip(times, *columns)) + "\n")


def write_startup(path, times, values, ready_at=60e-6, supply=1.8):
    """startup.wave: VREF, READY rising at ready_at, and a supply ramp of 10 us."""
    ramp = [supply * min(time / 10e-6, 1.0) for time in times]
    ready = [rail if time >= ready_at else 0.0 for time, rail in zip(times, ramp)]
    write_columns(path / "startup.wave", times, values, ready, ramp)


def step_wave(first_peak, second_peak):
    times = [index * 10e-9 for index in range(10001)]
    values = []
    for time in times:
        value = 0.6
        if 60e-6 <= time < 80e-6:
            value += first_peak * math.exp(-(time - 60e-6) / 0.5e-6)
        elif time >= 80e-6:
            value += second_peak * math.exp(-(time - 80e-6) / 0.5e-6)
        values.append(value)
    return times, values


@pytest.mark.parametrize("first, second", [(0.004, -0.002), (-0.002, 0.004)])
def test_step_takes_the_worse_edge_in_both_orders(tmp_path, first, second):
    write_wave(tmp_path / "step.wave", *step_wave(first, second))
    found = measure.step_figures(tmp_path, {"edge1_us": 60.0, "edge2_us": 80.0})
    assert found["peak_mv"] == pytest.approx(4.0, rel=1e-3)
    # 4 mV decaying to 1 mV: 0.5 us * ln 4
    assert found["settle_us"] == pytest.approx(0.5 * math.log(4), abs=0.02)


def test_startup_settle(tmp_path):
    times, values = exponential(tau=2e-6, stop=80e-6, points=8001)
    write_startup(tmp_path, times, values)
    found = measure.startup_figures(tmp_path, {"ramp_us": 10})
    assert found["settle_us"] == pytest.approx(2 * math.log(200), abs=0.02)


def test_startup_shape_of_a_clean_rise(tmp_path):
    times, values = exponential(tau=2e-6, stop=80e-6, points=8001)
    write_startup(tmp_path, times, values)
    found = measure.startup_figures(tmp_path, {"ramp_us": 10})
    assert found["ramp_fall_mv"] == pytest.approx(0.0, abs=1e-9)
    assert found["overshoot_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["fall_mv"] == pytest.approx(0.0, abs=1e-9)


def test_startup_shape_of_a_bump_and_an_overshoot(tmp_path):
    # up to 0.4 V, back to 0.25 V, up to 0.63 V, down to 0.6 V: after a 1 us ramp, a fall of
    # 150 mV and 30 mV over
    corners = [(0, 0.0), (2e-6, 0.4), (3e-6, 0.25), (20e-6, 0.63), (30e-6, 0.6), (80e-6, 0.6)]
    write_startup(tmp_path, *piecewise(corners))
    found = measure.startup_figures(tmp_path, {"ramp_us": 1})
    assert found["ramp_fall_mv"] == pytest.approx(0.0, abs=1e-9)
    assert found["overshoot_mv"] == pytest.approx(30.0, abs=0.01)
    assert found["fall_mv"] == pytest.approx(150.0, abs=0.01)


def test_a_fall_during_the_ramp_is_counted_apart(tmp_path):
    corners = [(0, 0.0), (2e-6, 0.09), (4e-6, 0.0), (10e-6, 0.0), (20e-6, 0.6), (80e-6, 0.6)]
    write_startup(tmp_path, *piecewise(corners))
    found = measure.startup_figures(tmp_path, {"ramp_us": 10})
    assert found["ramp_fall_mv"] == pytest.approx(90.0, abs=0.01)
    assert found["fall_mv"] == pytest.approx(0.0, abs=1e-9)


def test_startup_without_its_ramp_fails(tmp_path):
    times, values = exponential(tau=2e-6, stop=80e-6, points=8001)
    write_startup(tmp_path, times, values)
    with pytest.raises(measure.MeasureError):
        measure.startup_figures(tmp_path, {})


def test_fall_and_overshoot_in_both_orders():
    times = [0, 1, 2, 3, 4, 5]
    assert measure.largest_fall(times, [0, 0.5, 0.3, 0.6, 0.55, 0.6]) == pytest.approx(0.2)
    assert measure.largest_fall(times, [0, 0.5, 0.45, 0.6, 0.4, 0.6]) == pytest.approx(0.2)
    assert measure.overshoot(times, [0, 0.7, 0.6, 0.6, 0.6, 0.6], 0.6) == pytest.approx(0.1)
    assert measure.overshoot(times, [0, 0.5, 0.6, 0.6, 0.6, 0.6], 0.6) == 0.0


def test_garbled_wave_fails(tmp_path):
    (tmp_path / "step.wave").write_text("0 0.6\n1e-6 garbled\n")
    with pytest.raises(measure.MeasureError):
        measure.step_figures(tmp_path, {"edge1_us": 0.5})


def test_missing_wave_fails(tmp_path):
    with pytest.raises(OSError):
        measure.startup_figures(tmp_path, {"ramp_us": 10})


def test_startup_that_never_starts_fails(tmp_path):
    times, values = exponential(final=0.002, stop=80e-6, points=801)
    write_startup(tmp_path, times, values)
    with pytest.raises(measure.MeasureError, match="did not start"):
        measure.startup_figures(tmp_path, {"ramp_us": 10})


def test_step_on_a_dead_reference_fails(tmp_path):
    times, values = step_wave(0.004, -0.002)
    write_wave(tmp_path / "step.wave", times, [value - 0.6 for value in values])
    with pytest.raises(measure.MeasureError):
        measure.step_figures(tmp_path, {"edge1_us": 60.0, "edge2_us": 80.0})


TRAIN = {"train_start_us": 3, "train_pulses": 10, "train_period_us": 1, "train_width_us": 0.2}


def train_wave(walk, tau=4e-6, stop=30e-6, points=30001):
    """0.6 V that walks by walk during the 10 us train from 3 us and recovers with tau after it."""
    times = [stop * k / (points - 1) for k in range(points)]
    end = 12.2e-6

    def value(time):
        if time < 3e-6:
            return 0.6
        if time < end:
            return 0.6 + walk * (time - 3e-6) / (end - 3e-6)
        return 0.6 + walk * math.exp(-(time - end) / tau)
    return times, [value(time) for time in times]


@pytest.mark.parametrize("walk", [-0.0007, 0.0007])
def test_train_walk_is_the_last_period_in_both_signs(tmp_path, walk):
    write_wave(tmp_path / "train.wave", *train_wave(walk))
    found = measure.train_figures(tmp_path, TRAIN)
    # last period, 12 to 13 us: the ramp's end up to 12.2 us, then 0.8 us of recovery
    wanted = 0.7 * (0.2 * 9.1 / 9.2 + 4 * (1 - math.exp(-0.8 / 4)))
    assert found["walk_mv"] == pytest.approx(wanted, rel=1e-3)
    # the period from 11 to 12 us sits higher, at the ramp's value at 11.5 us
    assert found["period_shift_mv"] == pytest.approx(0.7 * 8.5 / 9.2, rel=1e-3)
    assert math.copysign(1, found["mean_shift_mv"]) == math.copysign(1, walk)
    assert found["peak_mv"] == pytest.approx(0.7, rel=1e-3)
    assert found["settle_us"] == 0


def test_train_settle_after_the_last_pulse(tmp_path):
    write_wave(tmp_path / "train.wave", *train_wave(-0.004, tau=1e-6))
    found = measure.train_figures(tmp_path, TRAIN)
    # 4 mV decaying to 1 mV: 1 us * ln 4
    assert found["settle_us"] == pytest.approx(math.log(4), abs=0.01)


def test_train_without_its_timing_fails(tmp_path):
    write_wave(tmp_path / "train.wave", *train_wave(-0.0007))
    with pytest.raises(measure.MeasureError, match="train_width_us"):
        measure.train_figures(tmp_path, {name: value for name, value in TRAIN.items() if name != "train_width_us"})


def test_train_on_a_dead_reference_fails(tmp_path):
    times, values = train_wave(-0.0007)
    write_wave(tmp_path / "train.wave", times, [value - 0.6 for value in values])
    with pytest.raises(measure.MeasureError, match="did not start"):
        measure.train_figures(tmp_path, TRAIN)


def test_startup_ready_rise_against_the_settle(tmp_path):
    times, values = exponential(tau=2e-6, stop=80e-6, points=8001)
    write_startup(tmp_path, times, values, ready_at=13e-6)
    found = measure.startup_figures(tmp_path, {"ramp_us": 10})
    assert found["ready_rise_us"] == pytest.approx(13 - 2 * math.log(200), abs=0.02)


def test_startup_without_ready_fails(tmp_path):
    times, values = exponential(tau=2e-6, stop=80e-6, points=8001)
    write_startup(tmp_path, times, values, ready_at=1.0)
    with pytest.raises(measure.MeasureError, match="READY"):
        measure.startup_figures(tmp_path, {"ramp_us": 10})


# ------------------------------------------------------------------------------
# Power-down and READY
# ------------------------------------------------------------------------------

def test_crossings_interpolate_both_edges():
    rising, falling = measure.crossings([0, 1, 2, 3], [0.0, 1.0, 1.0, 0.0], 0.25)
    assert rising == pytest.approx([0.25])
    assert falling == pytest.approx([2.75])


def test_a_pin_high_from_the_start_opens_its_interval():
    times = [0, 1, 2, 3, 4, 5]
    intervals = measure.high_intervals(times, [1.8, 1.8, 0, 0, 1.8, 1.8])
    assert [value for interval in intervals for value in interval] == pytest.approx([0, 1.5, 3.5, 5])


def test_a_pin_that_never_switches_fails():
    with pytest.raises(measure.MeasureError, match="never switches"):
        measure.high_intervals([0, 1, 2], [0.0, 0.1, 0.0])


def mode_run(pulses, recover, ready_delay, fall_delay=0.1e-6, stop=200e-6, step=20e-9, target=0.6):
    """VDD, PD, VREF and READY of a run from the operating point with PD pulses.

    pulses are (rise, release) in s. VREF drops to 0 in PD and recovers as
    target (1 - exp(-(t - release) / tau)) with tau from recover, one per
    pulse; READY falls fall_delay after PD rises and rises ready_delay after
    VREF enters 0.5 %.
    """
    times = [k * step for k in range(int(stop / step) + 1)]
    supply = [1.8] * len(times)
    pin = [1.8 if any(rise <= time < release for rise, release in pulses) else 0.0 for time in times]
    entries = [release + tau * math.log(200) for (_, release), tau in zip(pulses, recover)]
    vref, ready = [], []
    for time in times:
        value, high = target, True
        for (rise, release), tau, entry in zip(pulses, recover, entries):
            if rise <= time < release:
                value = 0.0
            elif release <= time:
                value = target * (1 - math.exp(-(time - release) / tau))
            if rise + fall_delay <= time < entry + ready_delay:
                high = False
        vref.append(value)
        ready.append(1.8 if high else 0.0)
    return times, supply, pin, vref, ready, entries


@pytest.mark.parametrize("recover", [(2e-6, 4e-6), (4e-6, 2e-6)])
def test_modes_take_the_slower_release_in_both_orders(recover):
    times, supply, pin, vref, ready, entries = mode_run([(2e-6, 22e-6), (80e-6, 81e-6)], recover, 3e-6)
    found = measure.mode_figures(times, supply, pin, vref, ready, 0.6)
    assert found["releases"] == 2
    assert found["settle_us"] == pytest.approx(4 * math.log(200), abs=0.05)
    assert found["ready_rise_min_us"] == pytest.approx(3.0, abs=0.05)
    assert found["ready_rise_max_us"] == pytest.approx(3.0, abs=0.05)
    assert found["ready_fall_us"] == pytest.approx(0.1, abs=0.025)
    assert found["ready_pd_mv"] == 0.0


def test_ready_that_rises_early_gives_a_negative_lead():
    times, supply, pin, vref, ready, entries = mode_run([(2e-6, 22e-6)], (4e-6,), -5e-6)
    found = measure.mode_figures(times, supply, pin, vref, ready, 0.6)
    assert found["ready_rise_min_us"] == pytest.approx(-5.0, abs=0.05)


def test_ready_that_stays_high_in_power_down():
    times, supply, pin, vref, ready, _ = mode_run([(2e-6, 22e-6)], (4e-6,), 3e-6, fall_delay=30e-6)
    found = measure.mode_figures(times, supply, pin, vref, ready, 0.6)
    assert found["ready_fall_us"] == pytest.approx(20.0, abs=0.05)
    assert found["ready_pd_mv"] == pytest.approx(1800.0)


def test_a_release_that_never_settles_counts_twice_its_window():
    times, supply, pin, vref, ready, _ = mode_run([(2e-6, 22e-6), (60e-6, 61e-6)], (30e-6, 2e-6), 3e-6)
    found = measure.mode_figures(times, supply, pin, vref, ready, 0.6)
    assert found["settle_us"] == pytest.approx(2 * 38.0, abs=0.05)


def test_ready_missing_after_the_last_release_fails():
    times, supply, pin, vref, ready, _ = mode_run([(2e-6, 22e-6)], (4e-6,), 500e-6)
    with pytest.raises(measure.MeasureError, match="READY never rose"):
        measure.mode_figures(times, supply, pin, vref, ready, 0.6)


def test_wakeup_figures_from_a_wave_file(tmp_path):
    times, supply, pin, vref, ready, _ = mode_run([(2e-6, 22e-6)], (4e-6,), 3e-6)
    write_columns(tmp_path / "wakeup.wave", times, supply, pin, vref, ready)
    found = measure.wakeup_figures(tmp_path, {})
    assert found["vref_mv"] == pytest.approx(600.0)
    assert found["settle_us"] == pytest.approx(4 * math.log(200), abs=0.05)


def test_wakeup_on_a_dead_reference_fails(tmp_path):
    times, supply, pin, vref, ready, _ = mode_run([(2e-6, 22e-6)], (4e-6,), 3e-6, target=0.002)
    write_columns(tmp_path / "wakeup.wave", times, supply, pin, vref, ready)
    with pytest.raises(measure.MeasureError, match="did not start"):
        measure.wakeup_figures(tmp_path, {})


def powerdown_run(tmp_path, leak=20e-9, stop=23e-6, ready_fall=0.07e-6):
    times = [k * 20e-9 for k in range(int(stop / 20e-9) + 1)]
    pin = [1.8 if time >= 1e-6 else 0.0 for time in times]
    vref = [0.6 if time < 1e-6 else 0.6 * math.exp(-(time - 1e-6) / 4e-6) for time in times]
    ready = [1.8 if time < 1e-6 + ready_fall else 0.0 for time in times]
    current = [38e-6 if time < 1e-6 else leak + 38e-6 * math.exp(-(time - 1e-6) / 1e-6) for time in times]
    write_columns(tmp_path / "powerdown.wave", times, [1.8] * len(times), pin, vref, ready, current)


def test_powerdown_current_and_levels(tmp_path):
    powerdown_run(tmp_path)
    found = measure.powerdown_figures(tmp_path, {})
    assert found["idd_pd_ua"] == pytest.approx(0.020, rel=1e-3)
    assert found["vref_pd_mv"] == pytest.approx(600 * math.exp(-5), rel=1e-3)
    assert found["ready_fall_us"] == pytest.approx(0.07, abs=0.025)
    assert found["vref_mv"] == pytest.approx(600.0)


def test_powerdown_held_too_briefly_fails(tmp_path):
    powerdown_run(tmp_path, stop=15e-6)
    with pytest.raises(measure.MeasureError, match="less than 20 us"):
        measure.powerdown_figures(tmp_path, {})


def test_powerdown_garbled_wave_fails(tmp_path):
    (tmp_path / "powerdown.wave").write_text("0 1.8 0 0 0 0.6 0 1.8\n")
    with pytest.raises(measure.MeasureError):
        measure.powerdown_figures(tmp_path, {})


def test_entry_is_interpolated_between_coarse_samples():
    # a straight fall of 10 mV a us from 0.7 V, sampled every 1 us: 0.603 V at 9.7 us
    times = [k * 1e-6 for k in range(21)]
    values = [max(0.6, 0.7 - 0.01 * k) for k in range(21)]
    assert measure.entry_time(times, values, 0.6, 0.003, 0.0, 20e-6) == pytest.approx(9.7e-6, abs=1e-12)
    rising = [0.6 - (value - 0.6) for value in values]
    assert measure.entry_time(times, rising, 0.6, 0.003, 0.0, 20e-6) == pytest.approx(9.7e-6, abs=1e-12)


def test_state_of_a_released_start_up_passes():
    measure.check_state({"kick_mv": 0.04, "core_mv": 744.0, "kick_high_mv": 0.1, "core_high_mv": 700.0}, "deck")


@pytest.mark.parametrize("figures, found", [
    ({"kick_mv": 612.0, "core_mv": 744.0}, "still active"),
    ({"kick_mv": 0.0, "core_mv": 265.0}, "false operating point"),
    ({"kick_mv": 0.0, "core_mv": 744.0, "kick_high_mv": 0.0, "core_high_mv": 2040.0}, "false operating point"),
    ({"kick_mv": 0.0}, "printed no")])
def test_state_of_a_false_solution_fails(figures, found):
    with pytest.raises(measure.MeasureError, match=found):
        measure.check_state(figures, "deck")


def dip_run(tmp_path, rearm=True, ready_lag=0.1e-6):
    """dip.wave: 1.8 V dipping to 0.8 V from 2 to 9 us; VREF back within 0.5 % at 20 us; READY up at 25 us."""
    times = [k * 20e-9 for k in range(int(40e-6 / 20e-9) + 1)]
    supply = [0.8 if 3e-6 <= time < 8e-6 else 1.8 - (time - 2e-6) * 1e6 if 2e-6 <= time < 3e-6
              else 0.8 + (time - 8e-6) * 1e6 if 8e-6 <= time < 9e-6 else 1.8 for time in times]
    resume = [0.0 if rearm and 3.5e-6 <= time < 12e-6 else rail for time, rail in zip(times, supply)]
    vref = [0.6 if time < 3e-6 else 0.45 if time < 9e-6 else 0.6 - 0.15 * (20e-6 - time) / 11e-6 if time < 20e-6
            else 0.6 for time in times]
    low = (3.5e-6 + ready_lag, 25e-6) if rearm else (40e-6, 40e-6)
    ready = [0.0 if low[0] <= time < low[1] else rail for time, rail in zip(times, supply)]
    write_columns(tmp_path / "dip.wave", times, supply, resume, vref, ready)
    return {"dip_start_us": 2.0, "dip_end_us": 9.0}


def test_dip_times_ready_against_the_rearm_and_the_entry(tmp_path):
    found = measure.dip_figures(tmp_path, dip_run(tmp_path))
    assert found["rearmed"] == 1.0
    assert found["ready_fall_us"] == pytest.approx(0.1, abs=0.03)
    assert found["settle_us"] == pytest.approx(11.0 - 11.0 * 0.003 / 0.15, abs=0.05)
    assert found["ready_rise_us"] == pytest.approx(25.0 - 9.0 - found["settle_us"], abs=0.05)


def test_dip_without_a_rearm_counts_ready_high_from_the_return(tmp_path):
    found = measure.dip_figures(tmp_path, dip_run(tmp_path, rearm=False))
    assert found["rearmed"] == 0.0
    assert "ready_fall_us" not in found
    assert found["ready_rise_us"] == pytest.approx(-found["settle_us"], abs=1e-9)


def test_dip_without_its_timing_fails(tmp_path):
    dip_run(tmp_path)
    with pytest.raises(measure.MeasureError, match="dip_end_us"):
        measure.dip_figures(tmp_path, {"dip_start_us": 2.0})
