# ==============================================================================
# model.py: block runs, the model's fit, and the model against transistors
# ==============================================================================
"""Prints error_mv, the largest |model - transistors| on VREF at code 16
over the twelve temperatures from -40 to 125 C, and at codes 0, 15, 17 and
31 at 20 C, which set every trim bit both ways. Prints slope_error_mv, the
largest |model - transistors| on VREF(110 C) - VREF(27 C) at code 16 and
slope codes -16, 0 and +15, the two ends and the middle of the slope trim.

Each block deck runs at every temperature with the corner's process, supply
and resistor card: the pnp pair, one res_xhigh_po unit, the trim ladder, the
core (extracted where it is drawn) into its ladder, and the buffer. The model
is fitted from those runs alone. The whole reference then runs at the same
temperatures and is compared with the model.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import spice  # noqa: E402
from benches.solver import Solver  # noqa: E402
from model import nouref, two_temperature  # noqa: E402

BENCHES = spice.ROOT / "benches"
CODE = nouref.MODEL_CODE
CODES = (0, 15, 17, 31)
CODE_TEMP = 20
SLOPE_CODES = (-16, 0, 15)
RISE_TEMPS = (nouref.TRIM_TEMP, two_temperature.HOT)


def outward(temps):
    """Temperatures from the trim temperature outward, so that each point starts from its neighbour."""
    return sorted(temps, key=lambda temp: abs(temp - nouref.TRIM_TEMP))


def block_runs(run, temps, whole):
    """Every block deck at every temperature; results stay in the run folder for nouref.load_corner.

    The core's first point starts from the whole reference's solver, whole.
    """
    for block in ("pnp", "unit", "ladder", "buffer"):
        body = spice.deck_body(BENCHES / f"model_{block}.sp")
        for temp in temps:
            run.simulate(run.deck(body, f"model_{block}_t{temp:g}", temp), reference=block == "buffer")
            if block == "pnp":
                (run.folder / "model_pnp.wave").replace(run.folder / f"model_pnp_t{temp:g}.wave")
    core = Solver(run, BENCHES / "model_core.sp", whole)
    for temp in outward(temps):
        core.point(CODE, temp, "model_core")


def transistors(whole, temps):
    """{(temp, code): VREF} of the whole reference at code 16, then at the other codes."""
    result = {(temp, CODE): whole.vref(CODE, temp, "model_whole") for temp in outward(temps)}
    for code in CODES:
        result[(CODE_TEMP, code)] = whole.vref(code, CODE_TEMP, "model_whole")
    return result


def rises(vref):
    """{slope code: VREF(110 C) - VREF(27 C)} at code 16, with vref(temp, slope) in volts."""
    cold, hot = RISE_TEMPS
    return {slope: vref(hot, slope) - vref(cold, slope) for slope in SLOPE_CODES}


def label(slope):
    return f"s{'m' if slope < 0 else ''}{abs(slope)}"


def main():
    temps = nouref.TEMPERATURES
    try:
        run = spice.Run()
        whole = Solver(run)
        block_runs(run, temps, whole)
        parameters = nouref.fit(nouref.load_corner(run.folder, temps))
        measured = transistors(whole, temps)
        model = {(temp, code): nouref.vref(parameters, temp, code) for temp, code in measured}
        (worst, code), difference = nouref.worst_difference(model, measured)
        # the three slope codes at each of the two temperatures in one ngspice run
        codes = sorted(SLOPE_CODES, key=abs)
        swept = {temp: whole.sweep(CODE, temp, codes, "model_whole") for temp in RISE_TEMPS}
        rise_transistors = rises(lambda temp, slope: swept[temp][slope])
        rise_model = rises(lambda temp, slope: nouref.vref(nouref.with_slope(parameters, slope), temp, CODE))
        slope_worst, slope_difference = nouref.worst_difference(rise_model, rise_transistors)
        current = nouref.output(parameters, nouref.TRIM_TEMP)[0]
        buffer = nouref.buffer_offset(parameters, nouref.TRIM_TEMP, nouref.PB_SHARE * current)
    except (spice.BenchError, nouref.ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"error_mv = {abs(difference) * 1e3:.4f}")
    print(f"worst_temp_c = {worst:g}")
    print(f"worst_code = {code}")
    print(f"slope_error_mv = {abs(slope_difference) * 1e3:.4f}")
    print(f"slope_worst_code = {slope_worst}")
    print(f"mirror_ratio = {parameters.mirror:.6f}")
    print(f"mirror_lambda_27c_per_v = {nouref.mirror_lambda(parameters, 27.0):.5f}")
    print(f"ea_offset_27c_uv = {nouref.evaluate(parameters.ea_offset, 27.0) * 1e6:.3f}")
    print(f"buffer_offset_27c_uv = {buffer * 1e6:.3f}")
    print(f"ladder_ratio_error_ppm = {parameters.ratio_error * 1e6:.3f}")
    print(f"ladder_leak_125c_na = {nouref.leakage(parameters, 125.0) * 1e9:.5f}")
    print(f"zero_tc_r1_units = {nouref.zero_tc_r1_units(parameters):.2f}")
    for (temp, code), volts in measured.items():
        name = f"{'m' if temp < 0 else ''}{abs(temp)}c" + ("" if code == CODE else f"_code{code:02d}")
        print(f"model_{name}_mv = {model[(temp, code)] * 1e3:.4f}")
        print(f"transistors_{name}_mv = {volts * 1e3:.4f}")
    for slope in SLOPE_CODES:
        print(f"model_rise_{label(slope)}_mv = {rise_model[slope] * 1e3:.4f}")
        print(f"transistors_rise_{label(slope)}_mv = {rise_transistors[slope] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
