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


def check_state(figures, where):
    """Every solution a deck printed has the start-up released and VA in a diode's range.

    A deck prints kick_mv and core_mv for its operating point, and
    kick_NAME_mv and core_NAME_mv for each further one.
    """
    kicks = {name: value for name, value in figures.items() if re.fullmatch(r"kick(_\w+)?_mv", name)}
    cores = {name: value for name, value in figures.items() if re.fullmatch(r"core(_\w+)?_mv", name)}
    if not kicks or not cores:
        raise MeasureError(f"the deck printed no kick_mv or no core_mv; see {where}")
    for name, value in kicks.items():
        if value > 100:
            raise MeasureError(f"{name} is {value:.1f} mV: the start-up is still active; see {where}")
    for name, value in cores.items():
        if not 300 < value < 1000:
            raise MeasureError(f"{name} is {value:.1f} mV: a false operating point; see {where}")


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
    READY's first rise less that time, and the shape of the rise: how far VREF passes its end
    value, and its largest fall while the supply ramps and once it is up."""
    if "ramp_us" not in figures:
        raise MeasureError("the startup deck printed no ramp_us")
    ramp = figures["ramp_us"] * 1e-6
    times, vref, ready, supply = read_columns(folder / "startup.wave", 3)
    final = average(times, vref, times[-1] - 10e-6, times[-1])
    check_vref({"vref_mv": final * 1e3}, folder / "startup.wave")
    settle = settle_time(times, vref, final, 0.005 * final, 0.0)
    ratio = ready_ratio(ready, supply)
    rises = crossings(times, ratio, 0.5)[0]
    if not rises:
        raise MeasureError("READY never rose after the supply ramp")
    during = [(time, value) for time, value in zip(times, vref) if time <= ramp]
    after = [(time, value) for time, value in zip(times, vref) if time >= ramp]
    if len(during) < 2 or len(after) < 2:
        raise MeasureError(f"the startup wave does not span the {figures['ramp_us']:g} us ramp and the time after it")
    return {"settle_us": settle * 1e6, "vref_mv": final * 1e3, "ready_rise_us": (rises[0] - settle) * 1e6,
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


# ------------------------------------------------------------------------------
# Power-down and READY
# ------------------------------------------------------------------------------

# READY may take this long to fall after PD rises, and is judged low only after it
READY_FALL_ALLOWED = 0.5e-6

# Below this supply the CMOS output's level means nothing, and READY counts as low
LOGIC_FLOOR = 0.5


def ready_ratio(ready, supply):
    """READY over its supply, zero where the supply is below LOGIC_FLOOR; READY is high above 0.5."""
    return [r / s if s > LOGIC_FLOOR else 0.0 for r, s in zip(ready, supply)]


def crossings(times, values, level):
    """(rising, falling): interpolated times at which the waveform crosses level."""
    _check(times, values)
    rising, falling = [], []
    for (t1, v1), (t2, v2) in zip(zip(times, values), zip(times[1:], values[1:])):
        if (v1 < level) != (v2 < level):
            crossing = t1 + (level - v1) * (t2 - t1) / (v2 - v1)
            (rising if v2 >= level else falling).append(crossing)
    return rising, falling


def high_intervals(times, pin):
    """[(start, end)] in which the logic pin is above half its swing; a pin high at the start opens at times[0]."""
    level = (max(pin) + min(pin)) / 2
    if max(pin) - min(pin) < 0.5:
        raise MeasureError("the PD pin never switches")
    rising, falling = crossings(times, pin, level)
    if pin[0] >= level:
        rising = [times[0]] + rising
    if len(falling) < len(rising):
        falling = falling + [times[-1]]
    if len(rising) != len(falling) or any(end <= start for start, end in zip(rising, falling)):
        raise MeasureError("the PD pin's edges do not pair up")
    return list(zip(rising, falling))


def entry_time(times, values, target, band, start, stop):
    """Time after which the waveform stays within band of target until stop, or None if it ends outside.

    The entry is interpolated between the last sample outside the band and
    the next, so that a coarse time step does not move it by a whole step.
    """
    inside = [(time, value) for time, value in zip(times, values) if start <= time <= stop]
    if len(inside) < 2:
        raise MeasureError("fewer than two samples after a release")
    if abs(inside[-1][1] - target) > band:
        return None
    last = max((index for index, (_, value) in enumerate(inside) if abs(value - target) > band), default=None)
    if last is None:
        return start
    (t1, v1), (t2, v2) = inside[last], inside[last + 1]
    edge = target + band if v1 > target else target - band
    return t1 + (edge - v1) * (t2 - t1) / (v2 - v1)


def first_between(events, start, stop):
    """The first of the event times in [start, stop], or None."""
    return next((time for time in events if start <= time <= stop), None)


def mode_figures(times, supply, pin, vref, ready, target):
    """Wake-up, settling and READY figures of a run in which PD goes high and low.

    Each release (PD falling) is judged up to the next PD rise or the end of
    the run: settle_us is the longest time from a release until VREF stays
    within 0.5 % of target, and a release after which VREF is still outside
    when PD rises again counts twice its window, so that it fails. READY is
    high above half the supply. ready_rise_min_us and ready_rise_max_us give
    READY's first rise after each release less the time VREF entered the band
    (negative if READY rose first). ready_fall_us is the longest time from a
    PD rise until READY falls, the whole pulse if it never does, and
    ready_pd_mv the highest READY once that allowance has passed.
    """
    for values in (supply, pin, vref, ready):
        _check(times, values)
    intervals = high_intervals(times, pin)
    band = 0.005 * target
    ratio = ready_ratio(ready, supply)
    ready_up, ready_down = crossings(times, ratio, 0.5)
    settles, rises, falls, low = [], [], [], 0.0
    for index, (rise, release) in enumerate(intervals):
        before = [value for time, value in zip(times, ratio) if time <= rise]
        if before and before[-1] > 0.5:
            fall = first_between(ready_down, rise, release)
            falls.append((fall if fall is not None else release) - rise)
        held = [r for time, r in zip(times, ready) if rise + READY_FALL_ALLOWED <= time <= release]
        if held:
            low = max(low, max(held))
        if release >= times[-1]:
            continue
        stop = intervals[index + 1][0] if index + 1 < len(intervals) else times[-1]
        entry = entry_time(times, vref, target, band, release, stop)
        settles.append(2 * (stop - release) if entry is None else entry - release)
        up = first_between(ready_up, release, stop)
        if up is not None:
            rises.append(up - (stop if entry is None else entry))
        elif index + 1 == len(intervals):
            raise MeasureError(f"READY never rose after the last release at {release * 1e6:.3g} us")
    if not settles:
        raise MeasureError("PD is never released inside the run")
    if not falls:
        raise MeasureError("READY is never high when PD rises")
    return {"settle_us": max(settles) * 1e6, "releases": len(settles),
            "ready_rise_min_us": min(rises) * 1e6, "ready_rise_max_us": max(rises) * 1e6,
            "ready_fall_us": max(falls) * 1e6, "ready_pd_mv": low * 1e3}


def mode_wave(folder, name, count=4):
    """(times, VDD, PD, VREF, READY, ...) of a power-down deck's wave file."""
    return read_columns(folder / f"{name}.wave", count)


def wakeup_figures(folder, figures):
    """Mode figures of a run that starts from the operating point, against VREF before the first PD rise."""
    times, supply, pin, vref, ready = mode_wave(folder, "wakeup")
    first = high_intervals(times, pin)[0][0]
    if first - times[0] < 0.5e-6:
        raise MeasureError("the wakeup deck raises PD before 0.5 us of the operating point")
    target = average(times, vref, times[0], first)
    check_vref({"vref_mv": target * 1e3}, folder / "wakeup.wave")
    return mode_figures(times, supply, pin, vref, ready, target) | {"vref_mv": target * 1e3}


def toggle_figures(folder, figures):
    """Mode figures of a run that starts from a supply ramp, against VREF's mean over its last 5 us."""
    times, supply, pin, vref, ready = mode_wave(folder, "toggle")
    target = average(times, vref, times[-1] - 5e-6, times[-1])
    check_vref({"vref_mv": target * 1e3}, folder / "toggle.wave")
    return mode_figures(times, supply, pin, vref, ready, target) | {"vref_mv": target * 1e3}


def powerdown_figures(folder, figures):
    """Supply current, VREF and READY while PD is held, from a run that starts at the operating point.

    idd_pd_ua and vref_pd_mv are taken over the last 2 us of the hold, which
    the deck makes at least 20 us long.
    """
    times, supply, pin, vref, ready, current = mode_wave(folder, "powerdown", 5)
    intervals = high_intervals(times, pin)
    if len(intervals) != 1 or intervals[0][1] < times[-1]:
        raise MeasureError("the powerdown deck must raise PD once and hold it to the end")
    rise = intervals[0][0]
    if times[-1] - rise < 20e-6:
        raise MeasureError(f"PD is held {(times[-1] - rise) * 1e6:.3g} us, less than 20 us")
    before = average(times, vref, times[0], rise)
    check_vref({"vref_mv": before * 1e3}, folder / "powerdown.wave")
    if ready_ratio(ready, supply)[0] < 0.5:
        raise MeasureError("READY is low at the operating point before PD rises")
    fall = first_between(crossings(times, ready_ratio(ready, supply), 0.5)[1], rise, times[-1])
    held = [r for time, r in zip(times, ready) if time >= rise + READY_FALL_ALLOWED]
    drawn = average(times, current, times[-1] - 2e-6, times[-1])
    return {"vref_mv": before * 1e3,
            "idd_pd_ua": abs(drawn) * 1e6,
            "vref_pd_mv": max(abs(value) for time, value in zip(times, vref) if time >= times[-1] - 2e-6) * 1e3,
            "ready_fall_us": ((fall if fall is not None else times[-1]) - rise) * 1e6,
            "ready_pd_mv": max(held) * 1e3}


def dip_figures(folder, figures):
    """READY and VREF through a supply dip, from the operating point.

    rearmed is 1 if RESUME fell below half the supply in the dip, and then
    ready_fall_us runs from that fall to READY's, zero if READY fell first.
    settle_us runs from the supply's return until VREF stays within 0.5 % of
    its value before the dip. ready_rise_us is the time from which READY
    stays high to the end, less that entry; a READY that never fell in the
    dip counts as high from the supply's return, so it comes out negative.
    """
    missing = [name for name in ("dip_start_us", "dip_end_us") if name not in figures]
    if missing:
        raise MeasureError(f"the dip deck printed no {', '.join(missing)}")
    start, end = figures["dip_start_us"] * 1e-6, figures["dip_end_us"] * 1e-6
    times, supply, resume, vref, ready = read_columns(folder / "dip.wave", 4)
    before = average(times, vref, times[0], start)
    check_vref({"vref_mv": before * 1e3}, folder / "dip.wave")
    entry = entry_time(times, vref, before, 0.005 * before, end, times[-1])
    if entry is None:
        raise MeasureError("VREF did not come back within 0.5 % after the dip")
    ratio = ready_ratio(ready, supply)
    if ratio[-1] < 0.5:
        raise MeasureError("READY is low at the end of the dip run")
    up, down = crossings(times, ratio, 0.5)
    fell = first_between(down, start, times[-1])
    high = max([end] + [time for time in up if time >= start]) if fell is not None else end
    found = {"settle_us": (entry - end) * 1e6, "ready_rise_us": (high - entry) * 1e6}
    rearm = first_between(crossings(times, ready_ratio(resume, supply), 0.5)[1], start, end)
    found["rearmed"] = 0.0 if rearm is None else 1.0
    if rearm is not None:
        found["ready_fall_us"] = max(0.0, (fell if fell is not None else times[-1]) - rearm) * 1e6
    return found
