# ==============================================================================
# drift.py: box-method drift after trim, -40 to 125 C
# ==============================================================================
"""Trims at 27 C, then measures VREF at twelve temperatures with that code.

Every temperature is its own run, so each gets its own res_xhigh_po body
length.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure, spice  # noqa: E402
from benches.solver import TRIM_TEMP, Solver  # noqa: E402
from model import trim  # noqa: E402


def temperatures(step):
    if step <= 0 or 165 % step:
        raise ValueError(f"a step of {step} C does not divide -40 to 125 C")
    return [-40 + step * index for index in range(165 // step + 1)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Box-method drift after trim at 27 C.")
    parser.add_argument("--step", type=int, default=15, help="temperature step in C")
    parser.add_argument("--slope", type=int, default=0, help="slope code, -16 to 15")
    args = parser.parse_args(argv)
    try:
        solver = Solver(spice.Run())
        result = trim.search(lambda code: solver.vref(code, slope=args.slope))
        points = temperatures(args.step)

        # outward from the trim temperature, each point from its nearest neighbour
        volts = {}
        for temp in sorted(points, key=lambda point: abs(point - TRIM_TEMP)):
            volts[temp] = solver.vref(result.code, temp, "drift", args.slope)
        values = [volts[temp] for temp in points]
        drift = measure.box_drift_ppm(points, values)
    except (spice.BenchError, trim.TrimError, measure.MeasureError, ValueError, OSError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    print(f"drift_ppm = {drift:.4f}")
    print(f"code = {result.code}")
    print(f"slope_code = {args.slope}")
    for temp, volts in zip(points, values):
        print(f"vref_{'m' if temp < 0 else ''}{abs(temp)}c_mv = {volts * 1000:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
