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
    write_wave(tmp_path / "startup.wave", times, values)
    found = measure.startup_figures(tmp_path, {"ramp_us": 10})
    assert found["settle_us"] == pytest.approx(2 * math.log(200), abs=0.02)


def test_startup_shape_of_a_clean_rise(tmp_path):
    times, values = exponential(tau=2e-6, stop=80e-6, points=8001)
    write_wave(tmp_path / "startup.wave", times, values)
    found = measure.startup_figures(tmp_path, {"ramp_us": 10})
    assert found["ramp_fall_mv"] == pytest.approx(0.0, abs=1e-9)
    assert found["overshoot_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["fall_mv"] == pytest.approx(0.0, abs=1e-9)


def test_startup_shape_of_a_bump_and_an_overshoot(tmp_path):
    # up to 0.4 V, back to 0.25 V, up to 0.63 V, down to 0.6 V: after a 1 us ramp, a fall of
    # 150 mV and 30 mV over
    corners = [(0, 0.0), (2e-6, 0.4), (3e-6, 0.25), (20e-6, 0.63), (30e-6, 0.6), (80e-6, 0.6)]
    write_wave(tmp_path / "startup.wave", *piecewise(corners))
    found = measure.startup_figures(tmp_path, {"ramp_us": 1})
    assert found["ramp_fall_mv"] == pytest.approx(0.0, abs=1e-9)
    assert found["overshoot_mv"] == pytest.approx(30.0, abs=0.01)
    assert found["fall_mv"] == pytest.approx(150.0, abs=0.01)


def test_a_fall_during_the_ramp_is_counted_apart(tmp_path):
    corners = [(0, 0.0), (2e-6, 0.09), (4e-6, 0.0), (10e-6, 0.0), (20e-6, 0.6), (80e-6, 0.6)]
    write_wave(tmp_path / "startup.wave", *piecewise(corners))
    found = measure.startup_figures(tmp_path, {"ramp_us": 10})
    assert found["ramp_fall_mv"] == pytest.approx(90.0, abs=0.01)
    assert found["fall_mv"] == pytest.approx(0.0, abs=1e-9)


def test_startup_without_its_ramp_fails(tmp_path):
    times, values = exponential(tau=2e-6, stop=80e-6, points=8001)
    write_wave(tmp_path / "startup.wave", times, values)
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
    write_wave(tmp_path / "startup.wave", times, values)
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
