# ==============================================================================
# trim.py: production trim at 27 C on the transistors
# ==============================================================================
"""Prints error_pct after the model's trim search and spread_pct before it.

Each measurement is an operating point of the whole circuit at 27 C, at the
corner's process and supply and the sample's mismatch, with the trim pins at
the code that the search asks for and the slope code at 0.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import spice  # noqa: E402
from benches.solver import TRIM_TEMP, Solver  # noqa: E402
from model import trim  # noqa: E402

CODES = trim.CODES


def trimmed(solver):
    """The production search on the transistors.

    After the first reading at code 16, each code that the search asks for is
    solved with its two neighbours in one ngspice run (Solver.batch), since the
    search's next step asks for a neighbour: that spares a reading of the
    extracted netlist, about 10 s, for each further code. The neighbours
    solved and not asked for are not measurements of the search.
    """
    known = {}

    def measure(code):
        if code not in known:
            if known:
                pairs = [(near, 0) for near in (code, code - 1, code + 1) if 0 <= near < CODES and near not in known]
                known.update({near: volts for (near, _), volts in solver.batch(pairs, TRIM_TEMP, "vref").items()})
            else:
                known[code] = solver.vref(code)
        return known[code]

    return trim.search(measure)


def main():
    try:
        result = trimmed(Solver(spice.Run()))
    except (spice.BenchError, trim.TrimError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"error_pct = {result.error_pct:.5f}")
    print(f"spread_pct = {result.spread_pct:.5f}")
    print(f"code = {result.code}")
    print(f"measurements = {len(result.visited)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
