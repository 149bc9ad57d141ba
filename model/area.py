# ==============================================================================
# area.py: device-area estimate of the blocks not drawn
# ==============================================================================
"""Sums the device areas of each block's hand-written subcircuit, and scales
the sum by the ratio of drawn area to device area of the one block that is
drawn (the core). MIM capacitors are counted at their own area, because
their plates set the footprint where they stand. The result is an estimate,
not a layout.

    python3 -m model.area [report.json of signoff run signoff/nouref_core.toml]
"""

import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "build" / "signoff" / "nouref_core" / "report.json"
BLOCKS = ("nouref_core", "nouref_startup", "nouref_trim", "nouref_buf")

# ------------------------------------------------------------------------------
# Device footprints in um2
# ------------------------------------------------------------------------------
DIFFUSION = 0.29              # source or drain length beside each gate, um
RESISTOR_HEADS = 2.08         # poly length the kit adds to a res_*_po body, um
PNP_CELL = 3.98 * 3.98        # the kit's pnp_05v5_W0p68L0p68 cell


class AreaError(ValueError):
    """A netlist line whose area can't be told."""


def number(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    found = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([unm]?)", text, re.I)
    if not found:
        raise AreaError(f"{text!r} is no plain number")
    return float(found[1]) * scale.get(found[2].lower(), 1.0)


def device_area(model, values):
    """Footprint of one kit device from its instance parameters, in um2."""
    count = values.get("m", 1.0)
    if "fet" in model:
        return count * values["w"] * (values["l"] + 2 * DIFFUSION)
    if "cap_mim" in model:
        return count * values["w"] * values["l"]
    if "res_" in model:
        return count * values["w"] * (values["l"] + RESISTOR_HEADS)
    if "pnp" in model:
        return count * PNP_CELL
    raise AreaError(f"no footprint for {model}")


def subcircuits(text):
    """{name: [(model or subcircuit, {parameter: value})]} of every .subckt in the text."""
    found, current = {}, None
    for line in text.replace("\n+", " ").split("\n"):
        line = line.split(";")[0].strip()
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = found.setdefault(words[1].lower(), [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "xX":
            values = {}
            names = []
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    values[key.lower()] = number(value)
                else:
                    names.append(word.lower())
            current.append((names[-1], values))
    return found


def netlist(name):
    """A block's text with its includes, as ip/ holds it."""
    folder = ROOT / "ip"
    return re.sub(r"(?m)^\.include\s+(\S+)\s*$", lambda match: (folder / match[1]).read_text(),
                  (folder / f"{name}.spice").read_text())


def block_area(cells, name, seen=(), own=False):
    """(device area less MIM, MIM area) of a subcircuit, its instances expanded, or only its own devices."""
    if name in seen:
        raise AreaError(f"{name} instantiates itself")
    if name not in cells:
        raise AreaError(f"no subcircuit {name}")
    devices = plates = 0.0
    for model, values in cells[name]:
        if model.startswith("sky130_fd_pr__cap_mim"):
            plates += device_area(model, values)
        elif model.startswith("sky130_fd_pr__"):
            devices += device_area(model, values)
        elif own:
            continue
        else:
            inner = block_area(cells, model, seen + (name,))
            devices += values.get("m", 1.0) * inner[0]
            plates += values.get("m", 1.0) * inner[1]
    return devices, plates


def estimate(drawn_core):
    """{block: (device area, estimated layout area)} and the scale taken from the drawn core."""
    areas = {name: block_area(subcircuits(netlist(name)), name) for name in BLOCKS}
    areas["nouref"] = block_area(subcircuits(netlist("nouref")), "nouref", own=True)
    devices, plates = areas["nouref_core"]
    if drawn_core <= plates:
        raise AreaError(f"a drawn core of {drawn_core:g} um2 can't hold its {plates:g} um2 of MIM")
    scale = (drawn_core - plates) / devices
    return {name: (devices + plates, devices * scale + plates)
            for name, (devices, plates) in areas.items()}, scale


def drawn_area(report):
    """The drawn core's area in um2 from a signoff report."""
    try:
        drawn = json.loads(Path(report).read_text())["figures"]["nouref_core.area_um2"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise AreaError(f"no drawn core area in {report}: {error}") from None
    if not (isinstance(drawn, (int, float)) and math.isfinite(drawn) and drawn > 0):
        raise AreaError(f"the drawn core area in {report} is {drawn!r}")
    return float(drawn)


def main(argv):
    try:
        drawn = drawn_area(argv[0] if argv else REPORT)
        areas, scale = estimate(drawn)
    except (AreaError, OSError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print(f"layout over device area of the drawn core, MIM aside: {scale:.2f}")
    total = 0.0
    for name, (device, layout) in areas.items():
        shown = drawn if name == "nouref_core" else layout
        total += shown
        label = "drawn" if name == "nouref_core" else "estimate"
        name = "top level" if name == "nouref" else name
        print(f"{name:16s} device {device:9.0f} um2   layout {shown:9.0f} um2 ({label})")
    print(f"{'nouref':16s} {'':23s}layout {total:9.0f} um2 (drawn core plus estimates)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
