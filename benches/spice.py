# ==============================================================================
# spice.py: ngspice runs with res_xhigh_po coefficients restored
# ==============================================================================
"""ngspice models the body of res_xhigh_po as a behavioural resistor, so the
body loses its temperature coefficient. Each run therefore takes its own copy
of the netlist that signoff hands over and stretches the body length
(l - 0.0592 um) of every res_xhigh_po instance by the model card's
1 + tc1*dT + tc2*dT^2 at the run's temperature.
"""

import copy
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure  # noqa: E402

TOP_LEVEL = ROOT / "ip" / "nouref.spice"

# ------------------------------------------------------------------------------
# Model card of the res_xhigh_po body
# ------------------------------------------------------------------------------

HEAD_LENGTH = 0.0592  # um taken off l by the model card (leff = l - 0.0592)
TNOM = 25.0
TC2 = 2.7e-6
RESISTOR = re.compile(r"sky130_fd_pr__res_xhigh_po(?:_(\d)p(\d\d))?", re.I)
SHEET = re.compile(r"sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{\s*([\d.eE+-]+)\s*\+\s*corner_factor\s*\*\s*([\d.eE+-]+)\s*\}")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    """A run that can't give a trustworthy figure."""


def body_tc1(sheet):
    return -1.47e-3 - 5e-7 * sheet


def body_factor(temp, sheet):
    """Body resistance at temp over that at 25 C."""
    delta = temp - TNOM
    return 1.0 + body_tc1(sheet) * delta + TC2 * delta * delta


def sheet_resistance(header):
    """The corner's res_xhigh_po sheet resistance, read from the parameter file the header loads."""
    files = re.findall(r"(?m)^\.include\s+['\"]?(\S*parameters_res_\w+\.spice)", header)
    if len(files) != 1:
        raise BenchError(f"the header loads {len(files)} resistor parameter files, not one")
    text = Path(files[0]).read_text()
    found = SHEET.search(text)
    if not found:
        raise BenchError(f"no res_xhigh_po sheet resistance in {files[0]}")
    factor = re.findall(rf"(?m)^\.param\s+corner_factor\s*=\s*({NUMBER})", header)
    if len(factor) != 1:
        raise BenchError("the header sets corner_factor other than once")
    return float(found[1]) + float(factor[0]) * float(found[2])


def header_temperature(header):
    found = re.findall(rf"(?m)^\.temp\s+({NUMBER})\s*$", header)
    if len(found) != 1:
        raise BenchError("the header sets .temp other than once")
    return float(found[0])


def with_temperature(header, temp):
    return re.sub(rf"(?m)^\.temp\s+{NUMBER}\s*$", f".temp {temp:g}", header)


def scale_netlist(text, factor):
    """(text, count): every res_xhigh_po body length multiplied by factor."""
    lines = text.replace("\n+", " ").split("\n")
    count = 0
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0][0] not in "xX" or not any(RESISTOR.fullmatch(word) for word in words):
            continue
        match = re.search(rf"(?i)(\sl\s*=\s*)({NUMBER})(u?)(?=\s|$)", line)
        if not match:
            raise BenchError(f"res_xhigh_po without a plain l: {line.strip()}")
        length = float(match[2]) * (1e6 if match[2] and float(match[2]) < 1e-3 else 1)
        scaled = HEAD_LENGTH + (length - HEAD_LENGTH) * factor
        lines[index] = line[:match.start(2)] + f"{scaled:.6f}" + line[match.end(3):]
        count += 1
    return "\n".join(lines), count


def resistor_width(words):
    """Width in um of a res_xhigh_po instance line: w=, or the fixed width in an extracted model name (_1p41)."""
    for word in words:
        found = re.fullmatch(rf"(?i)w\s*=\s*({NUMBER})", word)
        if found:
            return float(found[1])
    for word in words:
        found = RESISTOR.fullmatch(word)
        if found and found[1]:
            return float(f"{found[1]}.{found[2]}")
    return None


def body_width(width):
    """Effective body width in um, with the model card's current crowding below 0.69 um."""
    return width - 0.056 - 0.0672 * max(0.69 - width, 0.0)


def with_body_noise(text, sheet):
    """(text, count): a noise voltage of each res_xhigh_po body in series with it.

    The body is a behavioural resistor in ngspice and makes no noise, so an
    isolated resistor of the body's value drives a unity VCVS in series.
    """
    lines, count = [], 0
    for line in text.replace("\n+", " ").split("\n"):
        words = line.split()
        if not words or words[0][0] not in "xX" or not any(RESISTOR.fullmatch(word) for word in words):
            lines.append(line)
            continue
        width = resistor_width(words)
        length = re.search(rf"(?i)\sl\s*=\s*({NUMBER})", line)
        if width is None or not length or len(words) < 5:
            raise BenchError(f"res_xhigh_po without a width and a plain l: {line.strip()}")
        body = sheet * (float(length[1]) - HEAD_LENGTH) / body_width(width)
        name, first, second = words[0], words[1], words[2]
        lines.append(" ".join([name, first, f"{name}_body", *words[3:]]))
        lines.append(f"e{name} {name}_body {second} {name}_noise 0 1")
        lines.append(f"r{name}n {name}_noise 0 {body:.2f}")
        count += 1
    return "\n".join(lines), count


def with_ea_offset(text, millivolts):
    """The EA pair skewed in this copy: every xmpp finger sees INP + millivolts, as if VB were that much higher.

    Only the schematic names the pair. An extracted core is flat and renumbered,
    so a netlist without the named devices fails here.
    """
    pattern = re.compile(r"(?im)^(xmpp\w*\s+\S+\s+)(INP)(\s)")
    if not pattern.findall(text):
        raise BenchError("the netlist holds no EA input device xmpp on INP to skew")
    text = pattern.sub(lambda match: f"{match[1]}inp_skewed{match[3]}", text)
    return re.sub(r"(?im)^(\.subckt\s+nouref_ea\s.*)$",
                  lambda match: f"{match[1]}\nvskew inp_skewed INP dc {millivolts / 1000:.6g}", text, count=1)


# ------------------------------------------------------------------------------
# One ngspice run
# ------------------------------------------------------------------------------

ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|Timestep too small|no such vector|"
                   r"Unable to open|is not a valid|^Undefined parameter|failed!|out of interval|singular matrix", re.I | re.M)
# Messages of a convergence aid that ngspice abandons for the next one. They
# are harmless only where a later line says that stepping then completed.
ABANDONED = re.compile(r"singular matrix|out of range for \^", re.I)
COMPLETED = re.compile(r"(gmin|source) stepping completed", re.I)


def first_error(text):
    """The first line that voids a run, or None."""
    for found in ERROR.finditer(text):
        start = text.rfind("\n", 0, found.start()) + 1
        line = text[start:text.find("\n", found.end()) if "\n" in text[found.end():] else len(text)]
        if ABANDONED.search(line) and COMPLETED.search(text, found.end()):
            continue
        return line.strip()
    return None


FIGURE = re.compile(r"^figure\s+([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)


def deck_body(path):
    """The deck less its title line and .end."""
    lines = Path(path).read_text().split("\n")
    if not lines or lines[0].startswith("."):
        raise BenchError(f"{path} has no title line")
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


class Run:
    """The header and netlist of one corner and sample, as signoff hands them over."""

    def __init__(self, folder=None, header=None, netlist=None):
        environment = os.environ
        try:
            self.folder = Path(folder or environment["SIGNOFF_DIR"])
            self.header = Path(header or environment["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(netlist or environment["SIGNOFF_NETLIST"]).read_text()
        except KeyError as error:
            raise BenchError(f"{error.args[0]} is not set: run the bench through signoff") from None
        if "nouref_core" not in self.netlist:
            raise BenchError("the netlist holds no nouref_core")
        self.sheet = sheet_resistance(self.header)
        self.temp = header_temperature(self.header)
        self.count = 0

    def nominal(self):
        """The same corner with the sample's mismatch switched off, for runs that stand for characterisation."""
        switches = re.findall(r"(?m)^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)\s*$", self.header)
        if len(switches) != 1:
            raise BenchError("the header sets MC_MM_SWITCH other than once")
        nominal = copy.copy(self)
        nominal.header = re.sub(r"(?m)^\.param\s+MC_MM_SWITCH\s*=.*$", ".param MC_MM_SWITCH=0", self.header)
        return nominal

    def deck(self, body, name, temp=None, extra="", body_noise=False, ea_offset=None, operating_point=False):
        """Write a deck at temp (default: the corner's) and return its path.

        The top level goes into the cells file with the leaf cells, so that its
        own res_xhigh_po (the TAP filter) gets the body coefficient and noise too.
        A deck that runs an operating point and nothing else (operating_point)
        gets the netlist without its capacitors (see without_capacitors).
        """
        temp = self.temp if temp is None else temp
        factor = body_factor(temp, self.sheet)
        netlist, self.count = scale_netlist(self.netlist + "\n" + TOP_LEVEL.read_text(), factor)
        if operating_point:
            if found := ANALYSIS.search(body):
                raise BenchError(f"{name} runs '{found[0].strip()}', not an operating point alone: "
                                 "its capacitors must stay")
            netlist = without_capacitors(netlist)
        body = scale_netlist(body, factor)[0]
        if ea_offset is not None:
            netlist = with_ea_offset(netlist, ea_offset)
        if self.count == 0:
            raise BenchError("the netlist holds no res_xhigh_po to restore")
        if body_noise:
            netlist, noisy = with_body_noise(netlist, self.sheet)
            if noisy != self.count:
                raise BenchError(f"body noise added to {noisy} of {self.count} res_xhigh_po")
        cells = self.folder / f"{name}.cells.spice"
        cells.write_text(netlist + "\n" + extra + "\n")
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join([
            f"* {name} at {temp:g} C, res_xhigh_po body x{factor:.5f}",
            with_temperature(self.header, temp),
            f'.include "{cells}"',
            body,
            ".end",
            ""]))
        return deck

    def simulate(self, deck, minutes=20, reference=True):
        """{figure: value} that the deck printed as 'figure NAME = VALUE'.

        A deck of the reference must print vref_mv inside the window. A block
        deck that has no VREF passes reference=False and checks its own level.
        """
        log = deck.with_suffix(".log")
        try:
            done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=self.folder,
                                  timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{deck.name} ran past {minutes} minutes") from None
        text = done.stdout + "\n" + done.stderr
        log.write_text(text)
        if done.returncode != 0:
            raise BenchError(f"ngspice exit code {done.returncode}; see {log}")
        if line := first_error(text):
            raise BenchError(f"ngspice: {line}; see {log}")
        figures = {}
        for name, value in FIGURE.findall(text):
            if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
                raise BenchError(f"{name} = {value} is no finite number; see {log}")
            figures[name] = float(value)
        if not figures:
            raise BenchError(f"{deck.name} printed no figure; see {log}")
        if reference:
            measure.check_vref(figures, log)
        return figures


# An analysis other than an operating point, as a dot line or a control command
ANALYSIS = re.compile(r"(?im)^\s*\.?(tran|ac|noise|dc|tf|pz|sens|disto|sp)\b.*$")
CAPACITOR = re.compile(r"(?im)^c\S*\s+\S+\s+\S+\s+\S+\s*$\n?")


def without_capacitors(text):
    """The netlist less its two-terminal capacitor lines (the extraction's wire capacitance).

    An operating point leaves every capacitor open, so its solution does not
    move; but in ngspice each capacitor stamps entries into the matrix, and
    while the nodesets hold (the first iterations of an operating point) every
    nodeset walks every column of it. On the extracted core at tt, 50 C, one
    operating point took 23 s with its 5 929 wire capacitors and 13 s without.
    Device capacitances (the MIM and the kit's parasitic models) stay.
    """
    return CAPACITOR.sub("", text.replace("\n+", " "))


def kit_internal(name):
    """True for a net below the top level whose last name is t1 or t2.

    The kit's resistor subcircuits name their body ends so, and a body end
    follows its terminal through the head resistor. The only nets of ip/ so
    named are the start-up's divider taps (xstart.t1, xstart.t2), which follow
    SENSE through their strings. Newton needs no start on either kind, and
    each nodeset costs ngspice a pass over the matrix in
    every iteration that the nodesets hold, and the resistors' body ends were
    1 960 of the 2 934 nodes of a run (op at tt, 50 C: 13 s with them, 2.9 s
    without, no capacitors in either).
    """
    return re.search(r"\.t[12]$", name, re.I) is not None


# Tolerance of the solver's operating points (benches/solver.py)
TIGHT = ".option reltol=1e-5"


def with_nodesets(body, nodes):
    """The deck's own .nodeset lines replaced by one for every node given.

    A deck that wires the blocks itself, with no xdut, names the same nets
    without that prefix.
    """
    inside = re.search(r"(?im)^x\w*\s.*\snouref\s*$", body) is not None
    lines = []
    for name, volts in nodes.items():
        if kit_internal(name):
            continue
        if not inside:
            if not name.startswith("xdut."):
                continue
            name = name[len("xdut."):]
        lines.append(f".nodeset v({name})={volts:.9g}")
    if not lines:
        raise BenchError("no node of the starting point fits the deck")
    body = re.sub(r"(?im)^\.nodeset\s.*$\n?", "", body)
    return re.sub(r"(?im)^\.control\s*$", lambda match: "\n".join(lines) + "\n.control", body, count=1)
