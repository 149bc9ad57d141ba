# ==============================================================================
# runner.py: runs a plain bench deck with res_xhigh_po coefficients restored
# ==============================================================================
"""Runs one bench deck under signoff's command benches, through benches/spice.py."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure, solver, spice  # noqa: E402

MEASURES = {"startup": measure.startup_figures, "step": measure.step_figures, "train": measure.train_figures,
            "powerdown": measure.powerdown_figures, "wakeup": measure.wakeup_figures, "toggle": measure.toggle_figures,
            "dip": measure.dip_figures}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a bench deck with res_xhigh_po coefficients restored.")
    parser.add_argument("deck")
    parser.add_argument("--temp", type=float, help="run at this temperature in place of the corner's")
    parser.add_argument("--measure", choices=sorted(MEASURES), help="figures taken from the deck's waveform")
    parser.add_argument("--body-noise", action="store_true", help="add the thermal noise of res_xhigh_po bodies")
    parser.add_argument("--ea-offset", type=float, help="skew the EA pair by this many mV, VB side up")
    parser.add_argument("--operating-point", action="store_true",
                        help="a deck that runs an operating point alone: leave the netlist's capacitors out")
    parser.add_argument("--seed", action="store_true",
                        help="start the deck's operating point from the schematic core's at this corner")
    args = parser.parse_args(argv)
    try:
        run = spice.Run()
        name = Path(args.deck).stem
        body = spice.deck_body(spice.ROOT / args.deck)
        if args.seed:
            body = spice.with_nodesets(body, solver.seed_nodes(run))
        figures = run.simulate(run.deck(body, name, args.temp, body_noise=args.body_noise,
                                        ea_offset=args.ea_offset, operating_point=args.operating_point))
        if args.operating_point:
            measure.check_state(figures, run.folder / f"{name}.log")
        if args.measure:
            figures |= MEASURES[args.measure](run.folder, figures)
    except (spice.BenchError, measure.MeasureError, OSError) as error:
        print(f"runner: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
