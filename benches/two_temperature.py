# ==============================================================================
# two_temperature.py: two-temperature production step on the transistors
# ==============================================================================
"""Prints drift_ppm and error_pct after the step of model/two_temperature.py.

The model is fitted from this run's own block runs at the corner, without
the sample's mismatch, as production takes it from characterisation: a part
tells the step only what its two readings say. Both insertions and every
check after them are operating points of the whole reference at the
corner's process and supply and the sample's mismatch.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import spice  # noqa: E402
from benches.model import block_runs, label  # noqa: E402
from benches.solver import SLOPES, TRIM_TEMP, Solver  # noqa: E402
from model import nouref, trim, two_temperature  # noqa: E402

TEMPS = nouref.TEMPERATURES


def outward(temps):
    return sorted(temps, key=lambda temp: abs(temp - TRIM_TEMP))


def curve(solver, code, slope, name):
    """{temp: VREF} at the twelve drift temperatures, outward from 27 C."""
    return {temp: solver.vref(code, temp, name, slope) for temp in outward(TEMPS)}


def drift(points):
    return nouref.box_drift_ppm(list(points), list(points.values()))


def print_curve(prefix, points):
    for temp in TEMPS:
        print(f"{prefix}vref_{'m' if temp < 0 else ''}{abs(temp)}c_mv = {points[temp] * 1000:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Two-temperature production step on the transistors.")
    parser.add_argument("--before", action="store_true", help="also the drift after the 27 C trim alone")
    parser.add_argument("--sweep", action="store_true", help="also the drift at every slope code, level code of 27 C")
    args = parser.parse_args(argv)
    try:
        run = spice.Run()
        solver = Solver(run)
        block_runs(run.nominal(), TEMPS, solver)
        parameters = nouref.fit(nouref.load_corner(run.folder, TEMPS))

        # insertions 1 and 2, then the model's pick
        step = two_temperature.production(parameters,
                                          lambda code: solver.vref(code, TRIM_TEMP, "insertion1"),
                                          lambda code: solver.vref(code, two_temperature.HOT, "insertion2"))

        # the part after both steps
        error = trim.error_pct(solver.vref(step.code, TRIM_TEMP, "after", step.slope))
        after = curve(solver, step.code, step.slope, "after")
        before = curve(solver, step.code_first, 0, "before") if args.before else None
        sweep = {}
        if args.sweep:
            # every slope code at each temperature in one ngspice run, outward from 27 C
            codes = sorted(SLOPES, key=abs)
            points = {temp: solver.sweep(step.code_first, temp, codes) for temp in outward(TEMPS)}
            sweep = {slope: drift({temp: points[temp][slope] for temp in TEMPS}) for slope in SLOPES}
    except (spice.BenchError, nouref.ModelError, trim.TrimError, OSError) as error:
        print(f"two_temperature: {error}", file=sys.stderr)
        return 1

    print(f"drift_ppm = {drift(after):.4f}")
    print(f"error_pct = {error:.5f}")
    print(f"slope_code = {step.slope}")
    print(f"code_first = {step.code_first}")
    print(f"code = {step.code}")
    print(f"vref_first_mv = {step.cold * 1000:.4f}")
    print(f"vref_hot_mv = {step.hot * 1000:.4f}")
    print(f"predicted_drift_ppm = {step.drift_ppm:.4f}")
    print(f"predicted_error_pct = {step.error_pct:.5f}")
    print_curve("", after)
    if before is not None:
        print(f"drift_before_ppm = {drift(before):.4f}")
        print_curve("before_", before)
    if sweep:
        best = two_temperature.least(sweep)
        print(f"best_slope_code = {best}")
        print(f"best_drift_ppm = {sweep[best]:.4f}")
        for slope in SLOPES:
            print(f"drift_{label(slope)}_ppm = {sweep[slope]:.4f}")
            print(f"model_drift_{label(slope)}_ppm = {step.drifts[slope]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
