# ==============================================================================
# measure.py: waveform and sweep figures for the benches
# ==============================================================================

import math
import re
from pathlib import Path

from model.nouref import box_drift_ppm  # noqa: F401


class MeasureError(ValueError):
    """A waveform or sweep that can't give the figure asked for."""


# Every bench prints vref_mv. Outside this window the reference never
# started or sits at a false operating point, and no figure of the run holds.
VREF_WINDOW_MV = (450.0, 750.0)


def check_vref(figures, where):
    if "vref_mv" not in figures:
        raise MeasureError(f"the deck printed no vref_mv, so a run that never started can't be told apart; see {where}")
    low, high = VREF_WINDOW_MV
    if not low < figures["vref_mv"] < high:
        raise MeasureError(f"VREF is {figures['vref_mv']:.1f} mV, outside {low:g} to {high:g} mV: "
                           f"the reference did not start or sits at a false operating point; see {where}")


def read_columns(path, count):
    """Columns of an ngspice wrdata file: time (or sweep) and count values."""
    rows = []
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number row") from None
        # wrdata repeats the scale before every vector
        if len(values) != 2 * count:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {2 * count}")
        rows.append([values[0]] + values[1::2])
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two rows")
    return [list(column) for column in zip(*rows)]


def _check(times, values):
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("time and value lists differ in length or are too short")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("time does not rise")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("the waveform holds a value that is not finite")


def average(times, values, start, stop):
    """Time average over [start, stop], by trapezoids on the samples inside."""
    _check(times, values)
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the run")
    points = [(time, value) for time, value in zip(times, values) if start <= time <= stop]
    if len(points) < 2:
        raise MeasureError("fewer than two samples in the window")
    area = sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(points, points[1:]))
    return area / (points[-1][0] - points[0][0])


def settle_time(times, values, target, band, start, stop=None):
    """Time from start until the waveform stays within band of target, up to stop."""
    _check(times, values)
    stop = times[-1] if stop is None else stop
    inside = [(time, value) for time, value in zip(times, values) if start <= time <= stop]
    if len(inside) < 2:
        raise MeasureError("fewer than two samples after start")
    if abs(inside[-1][1] - target) > band:
        raise MeasureError(f"the waveform ends {inside[-1][1] - target:+.4g} from its target, outside the band")
    last_out = start
    for time, value in inside:
        if abs(value - target) > band:
            last_out = time
    return last_out - start


def peak_deviation(times, values, reference, start, stop):
    """Largest |value - reference| in [start, stop]."""
    _check(times, values)
    inside = [value for time, value in zip(times, values) if start <= time <= stop]
    if not inside:
        raise MeasureError("no sample in the window")
    return max(abs(value - reference) for value in inside)


def overshoot(times, values, target):
    """How far the waveform rises above target at most; zero if it never does."""
    _check(times, values)
    return max(0.0, max(values) - target)


def largest_fall(times, values):
    """Largest drop below the highest value seen so far: zero for a waveform that only rises."""
    _check(times, values)
    highest, fall = values[0], 0.0
    for value in values:
        highest = max(highest, value)
        fall = max(fall, highest - value)
    return fall


# ------------------------------------------------------------------------------
# Waveform figures
# ------------------------------------------------------------------------------

def startup_figures(folder, figures):
    """Time from the start of the supply ramp until VREF stays within 0.5 % of its end value,
    and the shape of the rise: how far VREF passes its end value, and its largest fall while the
    supply ramps and once it is up."""
    if "ramp_us" not in figures:
        raise MeasureError("the startup deck printed no ramp_us")
    ramp = figures["ramp_us"] * 1e-6
    times, vref = read_columns(folder / "startup.wave", 1)
    final = average(times, vref, times[-1] - 10e-6, times[-1])
    check_vref({"vref_mv": final * 1e3}, folder / "startup.wave")
    settle = settle_time(times, vref, final, 0.005 * final, 0.0)
    during = [(time, value) for time, value in zip(times, vref) if time <= ramp]
    after = [(time, value) for time, value in zip(times, vref) if time >= ramp]
    if len(during) < 2 or len(after) < 2:
        raise MeasureError(f"the startup wave does not span the {figures['ramp_us']:g} us ramp and the time after it")
    return {"settle_us": settle * 1e6, "vref_mv": final * 1e3,
            "ramp_fall_mv": largest_fall(*zip(*during)) * 1e3,
            "overshoot_mv": overshoot(times, vref, final) * 1e3,
            "fall_mv": largest_fall(*zip(*after)) * 1e3}


def step_figures(folder, figures):
    """Peak deviation and settling to 1 mV after each supply edge, each against its own pre-edge value."""
    times, vref = read_columns(folder / "step.wave", 1)
    edges = sorted(figures[name] * 1e-6 for name in figures if re.fullmatch(r"edge\d+_us", name))
    if not edges:
        raise MeasureError("the step deck printed no edge times")
    peaks, settles = [], []
    for edge, stop in zip(edges, edges[1:] + [times[-1]]):
        before = average(times, vref, edge - 2e-6, edge)
        check_vref({"vref_mv": before * 1e3}, folder / "step.wave")
        peaks.append(peak_deviation(times, vref, before, edge, stop))
        settles.append(settle_time(times, vref, before, 1e-3, edge, stop))
    return {"peak_mv": max(peaks) * 1e3, "settle_us": max(settles) * 1e6}


def train_figures(folder, figures):
    """VREF under a supply pulse train, each figure against VREF's mean before the train.

    walk_mv is the size of the walk the train leaves: VREF's mean over its
    last period. period_shift_mv is the largest mean over any one period,
    which also holds the linear response to the train's mean supply step, and
    mean_shift_mv, the mean over the whole train, keeps the sign. settle_us
    runs from the last pulse's fall until VREF stays within 1 mV.
    """
    names = ("train_start_us", "train_pulses", "train_period_us", "train_width_us")
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"the train deck printed no {', '.join(missing)}")
    start, period, width = (figures[name] * 1e-6 for name in ("train_start_us", "train_period_us", "train_width_us"))
    pulses = int(figures["train_pulses"])
    if pulses < 1 or period <= width:
        raise MeasureError(f"a train of {pulses} pulses of {width * 1e6:g} us every {period * 1e6:g} us")
    times, vref = read_columns(folder / "train.wave", 1)
    before = average(times, vref, start - 2e-6, start)
    check_vref({"vref_mv": before * 1e3}, folder / "train.wave")
    shifts = [average(times, vref, start + k * period, start + (k + 1) * period) - before for k in range(pulses)]
    end = start + (pulses - 1) * period + width
    return {"walk_mv": abs(shifts[-1]) * 1e3,
            "period_shift_mv": max(abs(shift) for shift in shifts) * 1e3,
            "mean_shift_mv": (average(times, vref, start, start + pulses * period) - before) * 1e3,
            "peak_mv": peak_deviation(times, vref, before, start, times[-1]) * 1e3,
            "settle_us": settle_time(times, vref, before, 1e-3, end) * 1e6}
