# ==============================================================================
# trim.py: production trim at 27 C on the transistors
# ==============================================================================
"""Prints error_pct after the model's trim search and spread_pct before it.

Each measurement is an operating point of the whole circuit at 27 C, at the
corner's process and supply and the sample's mismatch, with the trim pins at
the code that the search asks for.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import runner  # noqa: E402
from model import trim  # noqa: E402

TRIM_TEMP = 27.0
DECK = runner.ROOT / "benches" / "vref.sp"


def vref_at(run, code, temp=TRIM_TEMP, name="vref"):
    """VREF in volts at a code, from an operating point checked for a false solution."""
    body = re.sub(r"(?m)^\.param code\s*=.*$", f".param code   = {code}", runner.deck_body(DECK))
    figures = run.simulate(run.deck(body, f"{name}_c{code:02d}_t{temp:g}", temp))
    if figures["kick_mv"] > 100:
        raise runner.BenchError(f"the start-up is still active at code {code}, {temp:g} C: a false operating point")
    if not 300 < figures["core_mv"] < 1000:
        raise runner.BenchError(f"VA is {figures['core_mv']:.1f} mV at code {code}, {temp:g} C: a false operating point")
    return figures["vref_mv"] / 1000.0


def trimmed(run):
    return trim.search(lambda code: vref_at(run, code))


def main():
    try:
        result = trimmed(runner.Run())
    except (runner.BenchError, trim.TrimError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"error_pct = {result.error_pct:.5f}")
    print(f"spread_pct = {result.spread_pct:.5f}")
    print(f"code = {result.code}")
    print(f"measurements = {len(result.visited)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
