# ==============================================================================
# two_temperature.py: two-temperature production step, level and slope
# ==============================================================================
"""The slope code comes from the model of the part's corner, corrected by
the part's own readings at 27 and 110 C, never from a slope read between
those two points alone: VREF(T) is curved, and its least box drift over -40
to 125 C does not lie where VREF(110 C) equals VREF(27 C).

    python3 -m model.two_temperature BLOCK_RUNS CODE VREF_27C_MV VREF_110C_MV

BLOCK_RUNS is one corner's run folder of the model or two_temperature bench.
"""

import dataclasses
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import nouref, trim  # noqa: E402

HOT = 110.0
DRIFT_TEMPS = tuple(float(temp) for temp in nouref.TEMPERATURES)


def reading(volts, where):
    """A measured VREF in volts; a missing or nonsense reading stops the step."""
    if volts is None or not isinstance(volts, (int, float)) or not math.isfinite(volts) or not volts > 0:
        raise nouref.ModelError(f"no usable VREF reading at {where}: {volts!r}")
    return float(volts)


def least(values):
    """Key of the smallest value, {key: value}; equal values go to the key nearest zero."""
    if not values:
        raise nouref.ModelError("nothing to choose from")
    return min(values, key=lambda key: (values[key], abs(key), key))


# ------------------------------------------------------------------------------
# The part against the model
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Deviation:
    """The part's VREF over the model's, 1 + offset + tilt (T - 27 C)."""
    offset: float
    tilt: float

    def factor(self, temp):
        return 1.0 + self.offset + self.tilt * (temp - nouref.TRIM_TEMP)


def deviation(parameters, code, cold, hot, hot_temp=HOT):
    """The deviation fixed by the two readings at the first code and slope code 0.

    It is taken as a relative error, straight in T and the same at every
    slope code. Mismatch of the pnp pair, of R0 and of the EA mostly errs
    the PTAT current, which the slope code leaves alone, and the mirror and
    the ladder err as a gain, so the error moves little with the code. Its
    curvature is not known from two readings and is taken as none.
    """
    cold = reading(cold, f"{nouref.TRIM_TEMP:g} C")
    hot = reading(hot, f"{hot_temp:g} C")
    built = nouref.with_slope(parameters, 0)
    cold_error = cold / nouref.vref(built, nouref.TRIM_TEMP, code) - 1.0
    hot_error = hot / nouref.vref(built, hot_temp, code) - 1.0
    return Deviation(cold_error, (hot_error - cold_error) / (hot_temp - nouref.TRIM_TEMP))


def curve(parameters, part, code, slope, temps=DRIFT_TEMPS):
    """{temp: VREF} that the part is predicted to give at a code and slope code."""
    sloped = nouref.with_slope(parameters, slope)
    return {temp: nouref.vref(sloped, temp, code) * part.factor(temp) for temp in temps}


def drift(points):
    temps = sorted(points)
    return nouref.box_drift_ppm(temps, [points[temp] for temp in temps])


# ------------------------------------------------------------------------------
# The step
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Step:
    code_first: int           # level code of insertion 1
    cold: float               # VREF at 27 C, code_first, slope code 0
    hot: float                # VREF at 110 C, the same codes
    slope: int                # slope code picked
    code: int                 # level code picked
    drifts: dict              # {slope code: predicted box drift in ppm/C} at code_first
    predicted: dict           # {temp: predicted VREF} at code and slope, with 27 C

    @property
    def drift_ppm(self):
        return drift({temp: volts for temp, volts in self.predicted.items() if temp in DRIFT_TEMPS})

    @property
    def error_pct(self):
        return trim.error_pct(self.predicted[nouref.TRIM_TEMP])


def pick(parameters, code_first, cold, hot):
    """The slope and level codes from the two readings at code_first and slope code 0."""
    cold = reading(cold, f"{nouref.TRIM_TEMP:g} C")
    hot = reading(hot, f"{HOT:g} C")
    part = deviation(parameters, code_first, cold, hot)
    drifts = {slope: drift(curve(parameters, part, code_first, slope)) for slope in nouref.SLOPES}
    slope = least(drifts)

    # the level search of insertion 1, run again on predicted values at 27 C
    sloped = nouref.with_slope(parameters, slope)
    level = trim.search(lambda code: nouref.vref(sloped, nouref.TRIM_TEMP, code) * part.factor(nouref.TRIM_TEMP))
    predicted = curve(parameters, part, level.code, slope, DRIFT_TEMPS + (nouref.TRIM_TEMP,))
    return Step(code_first, cold, hot, slope, level.code, drifts, predicted)


def production(parameters, cold, hot):
    """The whole step, with cold(code) and hot(code) reading VREF in volts at 27 and 110 C, slope code 0."""
    first = trim.search(cold)
    return pick(parameters, first.code, first.volts, hot(first.code))


def corner_parameters(folder):
    """The model fitted from one corner's block runs (benches/model.py fills the folder)."""
    return nouref.fit(nouref.load_corner(folder))


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m model.two_temperature BLOCK_RUNS CODE VREF_27C_MV VREF_110C_MV", file=sys.stderr)
        return 2
    try:
        parameters = corner_parameters(Path(argv[0]))
        step = pick(parameters, int(argv[1]), float(argv[2]) / 1e3, float(argv[3]) / 1e3)
    except (nouref.ModelError, trim.TrimError, ValueError, OSError) as error:
        print(f"two_temperature: {error}", file=sys.stderr)
        return 1
    print(f"slope_code = {step.slope}")
    print(f"code = {step.code}")
    print(f"predicted_drift_ppm = {step.drift_ppm:.4f}")
    print(f"predicted_error_pct = {step.error_pct:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
