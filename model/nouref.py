# ==============================================================================
# nouref.py: VREF against temperature from block characterisations
# ==============================================================================
"""VREF(T, code) = ratio(code) * V_TOP + V_buf

    V_TOP  = (m * I_core - I_leak) * 215.5 R_unit
    I_core = (VBE1(T) + V_ea(T)) / R1 + (dVBE(T) + V_ea(T)) / R0
    m      = m0 * (1 + lambda * (VA - V_TOP))
    V_buf  = V_buf(T, I_PB),  I_PB = m * I_core / 3

where VBE1 is Q1's VBE at the diode current the core runs, dVBE the
difference to Q2's eight units at that current, V_ea the error amplifier's
offset (VB - VA), m the mirror ratio, which moves with the difference of the
drain voltages of the branch devices (VA) and the output device (V_TOP),
I_leak the current that the taps and wells of the ladder lose before the
base string (taken as lost at TOP), ratio(code) the tap's share of the
215.5-unit ladder and V_buf the buffer's offset at its bias, which the PB
unit takes from the core as a third of one mirror finger. R0, R1 and the ladder are
whole numbers of one res_xhigh_po unit, R_unit(T), so they enter by their
design units. The kit gives the unit a substrate voltage coefficient, so the
ladder takes the unit at its mean potential.

Every parameter is fitted from the block runs of one corner, read from the
run folder that benches/model.py fills.
"""

import dataclasses
import math
import re
from pathlib import Path

import numpy as np

from model import trim

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# ------------------------------------------------------------------------------
# Design units
# ------------------------------------------------------------------------------
R0_UNITS = 25.25
R1_UNITS = 199.0            # R1 = R2 at slope code 0
LADDER_UNITS = 215.5          # TOP to VSS; tap c sits 184.5 + c units above VSS
TAP_UNITS = 184.5
BASE_UNITS = 16               # top of the base string read by the ladder run
MODEL_CODE = 16               # code of the ladder and core runs
SLOPES = range(-16, 16)       # slope code s, R1 = R2 = R1_UNITS + s
TEMPERATURES = tuple(range(-40, 126, 15))
UNIT_TOP_VOLTS = 0.645        # potential of the second unit run, near the ladder's top
TRIM_TEMP = 27.0


class ModelError(ValueError):
    """Block results that are missing, garbled or can't be fitted."""


def thermal_voltage(temp):
    return BOLTZMANN * (temp + KELVIN) / CHARGE


def tap_ratio(code):
    """Design share of the ladder at a tap."""
    trim.factor(code)
    return (TAP_UNITS + code) / LADDER_UNITS


# ------------------------------------------------------------------------------
# Block results
# ------------------------------------------------------------------------------
FIGURE = re.compile(r"^figure\s+([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)
FILES = {
    "pnp":    "model_pnp_t{temp}.wave",
    "unit":   "model_unit_t{temp}.log",
    "ladder": "model_ladder_t{temp}.log",
    "core":   "model_core_c16_t{temp}.log",
    "buffer": "model_buffer_t{temp}.log",
}
NEEDED = {
    "unit":   ("unit_kohm", "unit_top_kohm"),
    "ladder": ("tap_ratio", "top_mv", "base_mv", "base_string_mv", "feed_ua"),
    "core":   ("iout_ua", "core_mv", "vb_mv", "top_mv", "iout_drop_pa", "lift_mv"),
    "buffer": ("offset_0p25_uv", "offset_0p40_uv", "offset_0p55_uv", "offset_0p70_uv", "offset_0p85_uv"),
}
BIASES = (0.25e-6, 0.40e-6, 0.55e-6, 0.70e-6, 0.85e-6)   # PB currents of the buffer run
PB_SHARE = 1 / 3              # NB is three mirror fingers' worth, so the PB unit carries a third of one


def read_figures(path, names):
    """{name: value} of the 'figure NAME = VALUE' lines a block run printed; every name must be there once."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    found = {}
    for name, value in FIGURE.findall(path.read_text()):
        try:
            number = float(value)
        except ValueError:
            raise ModelError(f"{path}: {name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise ModelError(f"{path}: {name} = {value} is not finite")
        if name in found:
            raise ModelError(f"{path}: {name} printed twice")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    return found


def read_sweep(path):
    """(currents, vbe1, vbe8) of the pnp run: wrdata columns of v(e1) and v(e8) against the swept current."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number row") from None
        if len(values) != 4 or values[0] != values[2]:
            raise ModelError(f"{path}:{number}: expected current, v(e1), current, v(e8)")
        rows.append((values[0], values[1], values[3]))
    if len(rows) < 3:
        raise ModelError(f"{path} holds fewer than three currents")
    currents, vbe1, vbe8 = (np.array(column) for column in zip(*rows))
    if np.any(currents <= 0) or np.any(np.diff(currents) <= 0):
        raise ModelError(f"{path}: the currents do not rise from above zero")
    return currents, vbe1, vbe8


def check_levels(blocks):
    """Block results far from any working level are a run gone wrong, not a figure."""
    for temp, figures in blocks["ladder"].items():
        if abs(figures["tap_ratio"] / tap_ratio(MODEL_CODE) - 1.0) > 0.01 or not 0.2 < figures["top_mv"] / 1e3 < 1.2:
            raise ModelError(f"the ladder run at {temp:g} C reads TOP = {figures['top_mv']:g} mV and a tap ratio of "
                             f"{figures['tap_ratio']:g}: no working ladder")
    for temp, figures in blocks["core"].items():
        if not 0.3 < figures["core_mv"] / 1e3 < 1.0 or not 0.1 < figures["iout_ua"] < 10:
            raise ModelError(f"the core run at {temp:g} C reads VA = {figures['core_mv']:g} mV and "
                             f"{figures['iout_ua']:g} uA: the core is off")
    for temp, figures in blocks["unit"].items():
        if not 0.5 < figures["unit_kohm"] < 10 or not 0.5 < figures["unit_top_kohm"] < 10:
            raise ModelError(f"the unit run at {temp:g} C reads {figures['unit_kohm']:g} kohm: no unit")
    for temp, figures in blocks["buffer"].items():
        if any(abs(figures[name]) > 20e3 for name in NEEDED["buffer"]):
            raise ModelError(f"the buffer run at {temp:g} C reads an offset above 20 mV: the buffer does not follow")


def load_corner(folder, temps=TEMPERATURES, names=tuple(FILES)):
    """The block results of one corner's run folder, by block and temperature; every block unless named."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ModelError(f"no run folder {folder}")
    unknown = set(names) - set(FILES)
    if unknown:
        raise ModelError(f"no block {', '.join(sorted(unknown))}")
    blocks = {block: {} for block in FILES}
    for temp in temps:
        label = f"{temp:g}"
        for block in names:
            path = folder / FILES[block].format(temp=label)
            blocks[block][temp] = read_sweep(path) if block == "pnp" else read_figures(path, NEEDED[block])
    check_levels(blocks)
    return blocks


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def polynomial(temps, values, degree):
    """Coefficients of a least-squares polynomial in (T - 27 C), lowest first."""
    temps = np.asarray(temps, dtype=float)
    if len(temps) <= degree:
        raise ModelError(f"{len(temps)} temperatures can't fit a polynomial of degree {degree}")
    return np.polynomial.polynomial.polyfit(temps - TRIM_TEMP, np.asarray(values, dtype=float), degree)


def evaluate(coefficients, temp):
    return float(np.polynomial.polynomial.polyval(temp - TRIM_TEMP, coefficients))


@dataclasses.dataclass
class Diode:
    """VBE(T, I) from the swept currents at each characterised temperature.

    Between two swept currents VBE follows the diode law with the ideality of
    that interval, that is, it runs straight in ln I. A quadratic in ln I over
    the whole sweep missed VBE by up to 0.14 mV at the core's current.
    """
    temps: np.ndarray
    currents: np.ndarray      # one row of swept currents per temperature
    volts: np.ndarray         # one row of VBE per temperature

    def __post_init__(self):
        self.logs = np.log(self.currents)

    def at(self, index, current):
        logs = self.logs[index]
        if not logs[0] <= math.log(current) <= logs[-1]:
            raise ModelError(f"diode current {current!r} A lies outside the swept "
                             f"{self.currents[index][0]:g} to {self.currents[index][-1]:g} A")
        return float(np.interp(math.log(current), logs, self.volts[index]))

    def vbe(self, temp, current):
        """VBE on the parabola through the three runs nearest in temperature.

        Straight lines between runs left out VBE's own curvature and read VREF
        0.025 mV low at 27 C, midway between the runs at 20 and 35 C.
        """
        if not current > 0:
            raise ModelError(f"diode current {current!r} A")
        nearest = sorted(np.argsort(np.abs(self.temps - temp), kind="stable")[:3])
        if len(nearest) < 3:
            raise ModelError(f"{len(self.temps)} temperatures can't place VBE on a parabola")
        value = 0.0
        for index in nearest:
            weight = 1.0
            for other in nearest:
                if other != index:
                    weight *= (temp - self.temps[other]) / (self.temps[index] - self.temps[other])
            value += weight * self.at(index, current)
        return float(value)


def fit_diode(sweeps, column):
    temps = np.array(sorted(sweeps), dtype=float)
    currents = np.array([sweeps[temp][0] for temp in temps])
    volts = np.array([sweeps[temp][1 + column] for temp in temps])
    return Diode(temps, currents, volts)


@dataclasses.dataclass
class Parameters:
    """The model's parameters at one corner."""
    q1: Diode                 # Q1, one unit
    q2: Diode                 # Q2, eight units
    unit: np.ndarray          # R_unit(T) in ohm near ground: polynomial of degree 2
    unit_top: np.ndarray      # R_unit(T) at the ladder's top potential (UNIT_TOP_VOLTS)
    ea_offset: np.ndarray     # V_ea(T) = VB - VA in volts: degree 2
    mirror: float             # m0, output current over branch current at equal drain voltages
    conductance: tuple        # (temps, lambda in 1/V) of the core runs
    ratio_error: float        # measured tap ratio at MODEL_CODE over its design value, minus 1
    leak: tuple               # (temps, I_leak in A) of the ladder runs
    buffer_offset: np.ndarray # V_buf(T) in volts, degree 2, one row per PB current of BIASES
    r0_units: float = R0_UNITS
    r1_units: float = R1_UNITS

    def unit_ohm(self, temp):
        return evaluate(self.unit, temp)

    def unit_at(self, temp, volts):
        return unit_at(self.unit, self.unit_top, temp, volts)

    def ladder_ohm(self, temp):
        return ladder_ohm(self.unit, self.unit_top, temp)


def unit_at(unit, unit_top, temp, volts):
    """R_unit at a potential above the substrate, by the substrate coefficient of the two unit runs."""
    ground, top = evaluate(unit, temp), evaluate(unit_top, temp)
    return ground + (top - ground) * volts / UNIT_TOP_VOLTS


def ladder_ohm(unit, unit_top, temp):
    """The 215.5 units, each at its own potential: their mean lies halfway between ground and V_TOP."""
    return LADDER_UNITS * (evaluate(unit, temp) + evaluate(unit_top, temp)) / 2


def fit_units(runs):
    """(R_unit near ground, R_unit at the ladder's top) as polynomials in T from the unit runs."""
    temps = sorted(runs)
    return (polynomial(temps, [runs[temp]["unit_kohm"] * 1e3 for temp in temps], 2),
            polynomial(temps, [runs[temp]["unit_top_kohm"] * 1e3 for temp in temps], 2))


def fit_leak(runs, unit, unit_top):
    """(temps, I_leak): the ladder run's feed less the current that reaches the base string's first 16 units."""
    temps = sorted(runs)
    leaks = []
    for temp in temps:
        drop = runs[temp]["base_string_mv"] / 1e3
        middle = runs[temp]["base_mv"] / 1e3 - drop / 2
        leaks.append(runs[temp]["feed_ua"] * 1e-6 - drop / (BASE_UNITS * unit_at(unit, unit_top, temp, middle)))
    return np.array(temps, dtype=float), np.array(leaks)


def with_slope(parameters, slope):
    """The parameters of the same corner at another slope code."""
    if slope not in SLOPES:
        raise ModelError(f"slope code {slope} is outside {SLOPES[0]} to {SLOPES[-1]}")
    return dataclasses.replace(parameters, r1_units=R1_UNITS + slope)


def solve_core(q1, q2, unit_ohm, ea_offset, temp, r0_units=R0_UNITS, r1_units=R1_UNITS):
    """(I_core, VA, I_d1) from VA = VBE1(I_d1), VA + V_ea = VBE2(I_d2) + I_d2 R0 and equal branch currents."""
    r0 = r0_units * unit_ohm
    r1 = r1_units * unit_ohm

    def balance(current):
        return q1.vbe(temp, current + ea_offset / r1) + ea_offset - q2.vbe(temp, current) - current * r0

    # the bracket is the swept range of both diodes
    low = max(q1.currents.min(), q2.currents.min()) + max(0.0, -ea_offset / r1)
    high = min(q1.currents.max(), q2.currents.max()) - max(0.0, ea_offset / r1)
    if not balance(low) > 0 > balance(high):
        raise ModelError(f"no diode current between {low:g} and {high:g} A balances the core at {temp:g} C")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if not low < middle < high:
            break
        if balance(middle) > 0:
            low = middle
        else:
            high = middle
    diode2 = math.sqrt(low * high)
    diode1 = diode2 + ea_offset / r1
    va = q1.vbe(temp, diode1)
    return va / r1 + diode1, va, diode1


def core(parameters, temp):
    """(I_core, VA) at a temperature."""
    unit = parameters.unit_ohm(temp)
    return solve_core(parameters.q1, parameters.q2, unit, evaluate(parameters.ea_offset, temp), temp,
                      parameters.r0_units, parameters.r1_units)[:2]


def fit(blocks):
    """Parameters of one corner from its block results (load_corner)."""
    temps = sorted(blocks["core"])
    if sorted(blocks["unit"]) != temps or sorted(blocks["pnp"]) != temps:
        raise ModelError("the block runs cover different temperatures")
    q1 = fit_diode(blocks["pnp"], 0)
    q2 = fit_diode(blocks["pnp"], 1)
    unit, unit_top = fit_units(blocks["unit"])
    ea_offset = polynomial(temps, [(blocks["core"][temp]["vb_mv"] - blocks["core"][temp]["core_mv"]) / 1e3
                                   for temp in temps], 2)

    # mirror: lambda from the output current's fall when the output device's drain rises,
    # m0 from the output current over the branch current the equations give, at the trim
    # temperature alone, so that no error with temperature is fitted away
    core_runs = blocks["core"]
    for temp in temps:
        drop, current = core_runs[temp]["iout_drop_pa"] * 1e-12, core_runs[temp]["iout_ua"] * 1e-6
        if not 0 <= drop < 0.01 * current:
            raise ModelError(f"the core's output current falls by {drop * 1e12:.4g} pA of {current * 1e12:.4g} pA "
                             f"when its drain is lifted at {temp:g} C: the lifted run left the working state")
    conductance = [core_runs[temp]["iout_drop_pa"] * 1e-12
                   / (core_runs[temp]["iout_ua"] * 1e-6 * core_runs[temp]["lift_mv"] / 1e3) for temp in temps]
    ratios = []
    for temp, slope in zip(temps, conductance):
        branch, va, _ = solve_core(q1, q2, evaluate(unit, temp), evaluate(ea_offset, temp), temp)
        ratios.append(core_runs[temp]["iout_ua"] * 1e-6 / branch / (1 + slope * (va - core_runs[temp]["top_mv"] / 1e3)))
    mirror = float(np.interp(TRIM_TEMP, temps, ratios))

    ladder = blocks["ladder"]
    ratio_error = float(np.mean([ladder[temp]["tap_ratio"] / tap_ratio(MODEL_CODE) - 1.0 for temp in temps]))
    buffer_offset = np.array([polynomial(temps, [blocks["buffer"][temp][name] / 1e6 for temp in temps], 2)
                              for name in NEEDED["buffer"]])
    return Parameters(q1, q2, unit, unit_top, ea_offset, mirror,
                      (np.array(temps, dtype=float), np.array(conductance)), ratio_error,
                      fit_leak(ladder, unit, unit_top), buffer_offset)


def ladder_error(blocks):
    """(temp, model - transistors) of V_TOP where they differ most, the ladder fed its run's current alone.

    The model takes the ladder as its design units at their mean potential, so
    a drawn string of another length shows here as it does on VREF.
    """
    runs = blocks["ladder"]
    if not runs or sorted(runs) != sorted(blocks["unit"]):
        raise ModelError("the ladder and unit runs cover different temperatures")
    unit, unit_top = fit_units(blocks["unit"])
    leak = fit_leak(runs, unit, unit_top)
    model = {temp: (runs[temp]["feed_ua"] * 1e-6 - float(np.interp(temp, *leak))) * ladder_ohm(unit, unit_top, temp)
             for temp in runs}
    return worst_difference(model, {temp: runs[temp]["top_mv"] / 1e3 for temp in runs})


# ------------------------------------------------------------------------------
# VREF
# ------------------------------------------------------------------------------

def leakage(parameters, temp):
    temps, leaks = parameters.leak
    return float(np.interp(temp, temps, leaks))


def mirror_lambda(parameters, temp):
    """The mirror's output conductance over its current, 1/V, between the core runs' temperatures."""
    return float(np.interp(temp, *parameters.conductance))


def output(parameters, temp):
    """(I_out, V_TOP): the mirror's output, and its current less the ladder's leakage through the ladder.

    m depends on V_TOP itself, so V_TOP (1 + m0 lambda I_core R_L) = (m0 (1 + lambda VA) I_core - I_leak) R_L.
    """
    branch, va = core(parameters, temp)
    ladder = parameters.ladder_ohm(temp)
    m0, slope = parameters.mirror, mirror_lambda(parameters, temp)
    top = ((m0 * (1 + slope * va) * branch - leakage(parameters, temp)) * ladder
           / (1 + m0 * slope * branch * ladder))
    return m0 * (1 + slope * (va - top)) * branch, top


def buffer_offset(parameters, temp, bias):
    """V_buf at a temperature and PB current, between the buffer runs' bias points."""
    offsets = [evaluate(row, temp) for row in parameters.buffer_offset]
    if not BIASES[0] <= bias <= BIASES[-1]:
        raise ModelError(f"a PB current of {bias * 1e6:.3f} uA at {temp:g} C lies outside the buffer runs")
    return float(np.interp(bias, BIASES, offsets))


def vref(parameters, temp, code=MODEL_CODE):
    """VREF in volts at a temperature and trim code."""
    current, top = output(parameters, temp)
    ratio = tap_ratio(code) * (1.0 + parameters.ratio_error)
    return ratio * top + buffer_offset(parameters, temp, PB_SHARE * current)


def box_drift_ppm(temperatures, values):
    """Box-method drift: (max - min) / (mean * span) in ppm per degree."""
    if len(temperatures) != len(values) or len(values) < 2:
        raise ModelError("need two or more temperatures with one value each")
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ModelError("every value must be finite and positive")
    span = max(temperatures) - min(temperatures)
    if span <= 0:
        raise ModelError("the temperatures span nothing")
    mean = sum(values) / len(values)
    return (max(values) - min(values)) / (mean * span) * 1e6


def worst_difference(model, transistors):
    """(point, model - transistors) where |model - transistors| is largest; both {point: volts}."""
    if not model or sorted(model) != sorted(transistors):
        raise ModelError("the model and the transistors cover different points")
    temp = max(model, key=lambda known: abs(model[known] - transistors[known]))
    return temp, model[temp] - transistors[temp]


def slope(parameters, temp=TRIM_TEMP, step=1.0, code=MODEL_CODE):
    """dVREF/dT in volts per degree of the core's sum at the tap, by a central difference.

    The buffer's offset is left out, because its runs span only the PB
    currents near the design.
    """
    def tap(at):
        return tap_ratio(code) * (1.0 + parameters.ratio_error) * output(parameters, at)[1]

    return (tap(temp + step) - tap(temp - step)) / (2 * step)


def zero_tc_r1_units(parameters, temp=TRIM_TEMP):
    """R1 = R2 in units (not rounded) at which VREF has no slope at temp, with R0 as built.

    A short R1 leaves the CTAT term in charge and VREF falls with temperature,
    a long one the PTAT term and it rises.
    """
    low, high = 2.0 * parameters.r0_units, 40.0 * parameters.r0_units
    if not slope(dataclasses.replace(parameters, r1_units=low), temp) < 0 < slope(
            dataclasses.replace(parameters, r1_units=high), temp):
        raise ModelError(f"no R1 between {low:g} and {high:g} units zeroes the slope at {temp:g} C")
    for _ in range(60):
        middle = (low + high) / 2
        if slope(dataclasses.replace(parameters, r1_units=middle), temp) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2
