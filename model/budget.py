# ==============================================================================
# budget.py: error and noise carried to the varactor and LNA phase
# ==============================================================================
"""The DAC string passes VREF to the varactor control voltage Vc as a
fraction of itself, so at full scale an error at VREF reaches Vc one to one.
The LNA's phase moves by 1.5 degrees per 100 mV of Vc (the receiver-array
calibration thesis, chapter 3, section 2.5.3), and long-range radar asks for
0.1 degree (chapter 1, section 1.5).

Drift, supply pickup, a slow supply shift and noise change VREF between two
calibrations of the array and count against that limit. Pickup comes in two
entries: the linear response to ripple, and the walk that a train of logic
supply pulses leaves on VREF, a rectified shift far above what the PSRR at DC
predicts from the train's mean. The error left after
trim is static, so the array's phase calibration removes it; it is listed
with the absolute error. The trim residue of the model is part of that error
and is shown, not added.

Noise is taken over the specification's band, 10 Hz to 10 kHz, and above it
up to 1 MHz, the band of the supply pickup, because the path to Vc is not
filtered below 1 MHz here.

Drift enters in two modes: after the 27 C level trim alone, and after the
two-temperature step that also sets the slope code. Every other entry is the
same in both.

    python3 -m model.budget [sign-off run] [two-temperature mismatch run]
"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import nouref, trim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "nouref" / "spec"
STEP_RUN = ROOT / "build" / "signoff" / "two_temperature_mismatch" / "spec"
CORNERS = ("tt", "ss_cold", "ff_hot")
MODES = ("trim", "step")

PHASE_PER_VOLT = 1.5 / 0.100  # degrees per volt of Vc
PHASE_LIMIT = 0.1             # degrees
DAC_FULL_SCALE = 1.0          # Vc over VREF at the top of the DAC string
CHIRP_RIPPLE = 0.020          # V peak on VDD from the chirp logic, 10 kHz to 1 MHz (stated)
SUPPLY_SHIFT = 1.98 - 1.62    # V, the whole supply range, as a slow drift between calibrations
NOISE_PEAKS = 3.0             # peak over rms for noise


class BudgetError(ValueError):
    """A run result the budget can't read."""


# ------------------------------------------------------------------------------
# Carrying an error
# ------------------------------------------------------------------------------

def to_control(volts):
    """Error at Vc for an error at VREF, at the DAC's full scale."""
    return volts * DAC_FULL_SCALE


def to_phase(volts):
    """LNA phase error in degrees for an error at VREF."""
    return to_control(volts) * PHASE_PER_VOLT


def pickup(ripple, rejection_db):
    """Ripple at VREF for a supply ripple and a rejection in dB."""
    return ripple * 10 ** (-rejection_db / 20)


def worst(values):
    """(key, value) of the largest value; values is {key: number}."""
    if not values:
        raise BudgetError("nothing to take the worst of")
    key = max(values, key=lambda known: values[known])
    return key, values[key]


# ------------------------------------------------------------------------------
# Run results
# ------------------------------------------------------------------------------
LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$", re.M)


def figures(path):
    """{name: value} of a bench command's 'name = value' lines."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path} is missing")
    found = {}
    for name, value in LINE.findall(path.read_text()):
        try:
            found[name] = float(value)
        except ValueError:
            raise BudgetError(f"{path}: {name} = {value} is not a number") from None
        if not math.isfinite(found[name]):
            raise BudgetError(f"{path}: {name} = {value} is not finite")
    if not found:
        raise BudgetError(f"{path} holds no figure")
    return found


def figure(path, name):
    values = figures(path)
    if name not in values:
        raise BudgetError(f"{path}: no {name}")
    return values[name]


def sample_folders(run, bench, corner):
    folders = sorted(Path(run, bench).glob(f"{corner}_sample_*"))
    if not folders:
        raise BudgetError(f"no mismatch samples of {bench} at {corner} in {run}")
    return folders


def drift_range(folder, prefix=""):
    """Largest minus least VREF over a drift run's temperatures, in volts; prefix names another curve."""
    values = [value for name, value in figures(Path(folder, "command.log")).items()
              if re.fullmatch(rf"{prefix}vref_m?\d+c_mv", name)]
    if len(values) < 2:
        raise BudgetError(f"the drift run in {folder} holds fewer than two temperatures")
    return (max(values) - min(values)) / 1e3


def trim_residue(model_run, corner):
    """|error| in volts that the production search leaves on the model of this corner, no mismatch."""
    parameters = nouref.fit(nouref.load_corner(Path(model_run, "model", corner)))
    result = trim.search(lambda code: nouref.vref(parameters, nouref.TRIM_TEMP, code))
    return abs(result.volts - trim.CENTRE)


def mismatch_after_trim(run, corner):
    """Largest |error| in volts after the production trim over the trim bench's samples."""
    errors = [abs(figure(folder / "command.log", "error_pct")) for folder in sample_folders(run, "trim", corner)]
    return max(errors) / 100 * trim.CENTRE


def psrr_folders(run, corner):
    """The psrr runs of a corner: its nominal run and any mismatch samples."""
    return [Path(run, "psrr", corner)] + sorted(Path(run, "psrr").glob(f"{corner}_sample_*"))


def budget(run=RUN, step_run=STEP_RUN):
    """Rows of (entry, {mode: (corner, volts at VREF)}, source, kind), kind between, static or shown.

    The modes are "trim", the 27 C level trim alone, and "step", the
    two-temperature step. The same parts give both drift curves.
    """
    samples = [folder for corner in CORNERS for folder in sample_folders(step_run, "two_temperature_before", corner)]
    drift = {mode: worst({folder.name: drift_range(folder, prefix) for folder in samples})
             for mode, prefix in (("trim", "before_"), ("step", ""))}
    residue = worst({corner: trim_residue(run, corner) for corner in CORNERS})
    mismatch = worst({corner: mismatch_after_trim(run, corner) for corner in CORNERS})
    walk = worst({corner: figure(Path(run, "train", corner, "command.log"), "walk_mv") * 1e-3
                  for corner in CORNERS})
    ripple = worst({corner: pickup(CHIRP_RIPPLE, figure(Path(run, "psrr", corner, "command.log"),
                                                       "worst_10khz_1mhz_db")) for corner in CORNERS})
    shift = worst({folder.name: pickup(SUPPLY_SHIFT, figure(folder / "command.log", "dc_db"))
                   for corner in CORNERS for folder in psrr_folders(run, corner)})
    noise = {name: worst({corner: figure(Path(run, "noise", corner, "command.log"), name) * 1e-6 * NOISE_PEAKS
                          for corner in CORNERS}) for name in ("vn_uv", "vn_10khz_1mhz_uv")}

    def both(value):
        return {mode: value for mode in MODES}

    return [
        (f"drift, -40 to 125 C, largest minus least, {len(samples)} mismatch samples", drift,
         "extracted core, make two-temperature-mismatch", "between"),
        (f"supply pickup, {CHIRP_RIPPLE * 1e3:g} mV ripple at the worst PSRR from 10 kHz to 1 MHz", both(ripple),
         "extracted core, psrr bench", "between"),
        ("rectified pickup, walk under a train of ten 100 mV supply pulses", both(walk),
         "extracted core, train bench", "between"),
        (f"supply shift of {SUPPLY_SHIFT:.2f} V at the worst PSRR at DC, mismatch included", both(shift),
         "extracted core, psrr bench", "between"),
        (f"noise 10 Hz to 10 kHz, {NOISE_PEAKS:g} x rms", both(noise["vn_uv"]), "extracted core, noise bench",
         "between"),
        (f"noise 10 kHz to 1 MHz, {NOISE_PEAKS:g} x rms", both(noise["vn_10khz_1mhz_uv"]),
         "extracted core, noise bench", "between"),
        ("error after trim at 27 C, 30 mismatch samples per corner", both(mismatch), "extracted core, trim bench",
         "static"),
        ("of which trim residue without mismatch", both(residue), "model, production search", "shown"),
    ]


def total(rows, mode, kinds):
    return sum(values[mode][1] for _, values, _, kind in rows if kind in kinds)


def table(rows):
    """The budget of both modes as an RST list-table, in mV at VREF and degrees of LNA phase."""
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 36 10 10 10 10 24", "",
             "   * - Entry", "     - 27 C trim (mV)", "     - 27 C trim (deg)", "     - Step (mV)",
             "     - Step (deg)", "     - Source"]

    def row(entry, volts, source):
        cells = [f"   * - {entry}"]
        for mode in MODES:
            cells += [f"     - {volts[mode] * 1e3:.3f}", f"     - {to_phase(volts[mode]):.4f}"]
        return cells + [f"     - {source}"]

    for entry, values, source, _ in rows:
        where = " / ".join(dict.fromkeys(values[mode][0] for mode in MODES))
        lines += row(f"{entry} (worst: {where})", {mode: values[mode][1] for mode in MODES}, source)
    between = {mode: total(rows, mode, ("between",)) for mode in MODES}
    lines += row("between calibrations, sum of drift, pickups, shift and noise", between, f"limit {PHASE_LIMIT:g} deg")
    lines += row("absolute, with the error after trim", {mode: total(rows, mode, ("between", "static"))
                                                          for mode in MODES}, "sum")
    return "\n".join(lines)


def main(argv):
    folders = [Path(arg) for arg in argv] + [RUN, STEP_RUN][len(argv):]
    try:
        rows = budget(*folders[:2])
    except (BudgetError, nouref.ModelError, trim.TrimError, OSError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    print(f".. generated by python3 -m model.budget from {', '.join(str(folder) for folder in folders[:2])}")
    print()
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
