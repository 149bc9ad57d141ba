# ==============================================================================
# model.py: block runs, the model's fit, and the model against transistors
# ==============================================================================
"""Prints error_mv, the largest |model - transistors| on VREF at code 16
over the twelve temperatures from -40 to 125 C.

Each block deck runs at every temperature with the corner's process, supply
and resistor card: the pnp pair, one res_xhigh_po unit, the trim ladder, the
core (extracted where it is drawn) into its ladder, and the buffer. The model
is fitted from those runs alone. The whole reference then runs at the same
temperatures and is compared with the model.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import runner  # noqa: E402
from benches.trim import Solver  # noqa: E402
from model import nouref  # noqa: E402

BENCHES = runner.ROOT / "benches"
CODE = nouref.MODEL_CODE


def outward(temps):
    """Temperatures from the trim temperature outward, so that each point starts from its neighbour."""
    return sorted(temps, key=lambda temp: abs(temp - nouref.TRIM_TEMP))


def block_runs(run, temps):
    """Every block deck at every temperature; results stay in the run folder for nouref.load_corner."""
    for block in ("pnp", "unit", "ladder", "buffer"):
        body = runner.deck_body(BENCHES / f"model_{block}.sp")
        for temp in temps:
            run.simulate(run.deck(body, f"model_{block}_t{temp:g}", temp), reference=block == "buffer")
            if block == "pnp":
                (run.folder / "model_pnp.wave").replace(run.folder / f"model_pnp_t{temp:g}.wave")
    core = Solver(run, BENCHES / "model_core.sp")
    for temp in outward(temps):
        core.point(CODE, temp, "model_core")


def transistors(run, temps):
    """{temp: VREF} of the whole reference at code 16."""
    whole = Solver(run)
    return {temp: whole.vref(CODE, temp, "model_whole") for temp in outward(temps)}


def main():
    temps = nouref.TEMPERATURES
    try:
        run = runner.Run()
        block_runs(run, temps)
        parameters = nouref.fit(nouref.load_corner(run.folder, temps))
        model = {temp: nouref.vref(parameters, temp) for temp in temps}
        measured = transistors(run, temps)
        worst, difference = nouref.worst_difference(model, measured)
    except (runner.BenchError, nouref.ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"error_mv = {abs(difference) * 1e3:.4f}")
    print(f"worst_temp_c = {worst:g}")
    print(f"mirror_ratio = {parameters.mirror:.6f}")
    print(f"mirror_slope_per_v = {parameters.mirror_slope:.6f}")
    print(f"ea_offset_27c_uv = {nouref.evaluate(parameters.ea_offset, 27.0) * 1e6:.3f}")
    print(f"buffer_offset_27c_uv = {nouref.evaluate(parameters.buffer_offset, 27.0) * 1e6:.3f}")
    print(f"ladder_ratio_error_ppm = {parameters.ratio_error * 1e6:.3f}")
    print(f"ladder_leak_125c_na = {nouref.leakage(parameters, 125.0) * 1e9:.5f}")
    for temp in temps:
        label = f"{'m' if temp < 0 else ''}{abs(temp)}c"
        print(f"model_{label}_mv = {model[temp] * 1e3:.4f}")
        print(f"transistors_{label}_mv = {measured[temp] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
