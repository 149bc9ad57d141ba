# ==============================================================================
# two_temperature.py: study of a hot second trim step on R0
# ==============================================================================
"""What a second production measurement at a hot temperature and a slope trim
of R0 in whole units would give. The circuit for that trim is not built.

Each sample's VREF(T) after the 27 C trim comes from the drift runs over
mismatch (make drift-mismatch). The model of the same corner gives how VREF(T)
moves when R0 gains or loses whole units. The step measures VREF at 27 C and
at HOT, picks the number of units whose predicted slope change best cancels
the measured slope, and trims the code again at 27 C.

    python3 -m model.two_temperature [drift runs] [model runs]
"""

import dataclasses
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402
from model import budget, nouref, trim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DRIFT_RUN = ROOT / "build" / "signoff" / "drift_mismatch" / "spec"
MODEL_RUN = ROOT / "build" / "signoff" / "nouref" / "spec"
HOT = 110.0
STEPS = range(-3, 4)          # whole units of R0 the slope trim may add or take away


def curve(log):
    """({temp: volts} after trim, code) of one drift run."""
    values = budget.figures(log)
    points = {}
    for name, value in values.items():
        found = re.fullmatch(r"vref_(m?)(\d+)c_mv", name)
        if found:
            points[(-1 if found[1] else 1) * float(found[2])] = value / 1e3
    if len(points) < 2 or "code" not in values:
        raise budget.BudgetError(f"{log} holds no trimmed curve")

    # the drift runs skip 27 C, where the trim measures: taken between its neighbours
    temps = sorted(points)
    points[nouref.TRIM_TEMP] = float(np.interp(nouref.TRIM_TEMP, temps, [points[temp] for temp in temps]))
    return points, int(values["code"])


def shifts(parameters, temps):
    """{units: {temp: VREF with R0 changed by units over VREF as built}} from the model at code 16."""
    built = {temp: nouref.vref(parameters, temp) for temp in temps}
    result = {}
    for units in STEPS:
        changed = dataclasses.replace(parameters, r0_units=parameters.r0_units + units)
        result[units] = {temp: nouref.vref(changed, temp) / built[temp] for temp in temps}
    return result


def retrim(points, code, scale):
    """The curve scaled by the model's change, then trimmed again at 27 C by the production search."""
    changed = {temp: volts * scale[temp] for temp, volts in points.items()}
    at_trim = changed[nouref.TRIM_TEMP]
    result = trim.search(lambda new: at_trim * trim.factor(new) / trim.factor(code))
    return {temp: volts * trim.factor(result.code) / trim.factor(code) for temp, volts in changed.items()}


def step(points, code, moves, hot=HOT):
    """(units, curve after the step): the R0 change whose predicted slope best cancels the measured one."""
    if hot not in points or nouref.TRIM_TEMP not in points:
        raise budget.BudgetError(f"the curve lacks {nouref.TRIM_TEMP:g} or {hot:g} C")
    measured = points[hot] / points[nouref.TRIM_TEMP] - 1.0

    def left(units):
        scale = moves[units]
        return abs(measured + scale[hot] / scale[nouref.TRIM_TEMP] - 1.0)

    units = min(moves, key=left)
    return units, retrim(points, code, {temp: moves[units][temp] / moves[units][nouref.TRIM_TEMP]
                                        for temp in points})


def drift(points):
    temps = sorted(points)
    return measure.box_drift_ppm(temps, [points[temp] for temp in temps])


def study(drift_run=DRIFT_RUN, model_run=MODEL_RUN):
    """{corner: [(sample, drift before, units, drift after)]}."""
    result = {}
    temps = tuple(float(temp) for temp in nouref.TEMPERATURES) + (nouref.TRIM_TEMP,)
    for corner in budget.CORNERS:
        parameters = nouref.fit(nouref.load_corner(Path(model_run, "model", corner)))
        moves = shifts(parameters, temps)
        rows = []
        for folder in budget.sample_folders(drift_run, "drift", corner):
            points, code = curve(folder / "command.log")
            units, after = step(points, code, moves)
            rows.append((folder.name, drift(points), units, drift(after)))
        result[corner] = rows
    return result


def main(argv):
    try:
        result = study(*(Path(arg) for arg in argv))
    except (budget.BudgetError, nouref.ModelError, trim.TrimError, measure.MeasureError, OSError) as error:
        print(f"two_temperature: {error}", file=sys.stderr)
        return 1
    print(f"sample                   drift before  R0 units  drift after (ppm/C), second measurement at {HOT:g} C")
    for corner, rows in result.items():
        for sample, before, units, after in rows:
            print(f"{sample:24s} {before:12.2f}  {units:+8d}  {after:11.2f}")
        befores = [row[1] for row in rows]
        afters = [row[3] for row in rows]
        print(f"{corner:24s} worst {max(befores):6.2f}  {'':8s}  worst {max(afters):5.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
