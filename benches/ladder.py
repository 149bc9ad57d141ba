# ==============================================================================
# ladder.py: the model's trim ladder against the ladder's transistors
# ==============================================================================
"""Prints error_mv, the largest |model - transistors| on TOP of the trim
ladder fed alone with its run's current, over the twelve temperatures from
-40 to 125 C.

The ladder and one res_xhigh_po unit run at every temperature with the
corner's process, supply and resistor card, as in the model bench. The model
takes the ladder as its design units of that unit, so a drawn string of
another length shows here in seconds where the model bench takes minutes.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import spice  # noqa: E402
from model import nouref  # noqa: E402

BENCHES = spice.ROOT / "benches"
BLOCKS = ("unit", "ladder")


def main():
    temps = nouref.TEMPERATURES
    try:
        run = spice.Run()
        for block in BLOCKS:
            body = spice.deck_body(BENCHES / f"model_{block}.sp")
            for temp in temps:
                run.simulate(run.deck(body, f"model_{block}_t{temp:g}", temp), reference=False)
        blocks = nouref.load_corner(run.folder, temps, BLOCKS)
        worst, difference = nouref.ladder_error(blocks)
    except (spice.BenchError, nouref.ModelError, OSError) as error:
        print(f"ladder: {error}", file=sys.stderr)
        return 1
    print(f"error_mv = {abs(difference) * 1e3:.4f}")
    print(f"worst_temp_c = {worst:g}")
    for temp in temps:
        print(f"top_{'m' if temp < 0 else ''}{abs(temp)}c_mv = {blocks['ladder'][temp]['top_mv']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
