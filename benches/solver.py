# ==============================================================================
# solver.py: operating points at trim and slope codes
# ==============================================================================

import copy
import hashlib
import json
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure, spice  # noqa: E402

TRIM_TEMP = 27.0
DECK = spice.ROOT / "benches" / "vref.sp"
STARTS = spice.ROOT / "build" / "starts"
SLOPES = range(-16, 16)

# One slope code moves TOP by about 2 mV and one degree moves VA by about
# 2 mV, so a code and a degree count alike when the nearest solved point is
# chosen.
DEGREES_PER_SLOPE_CODE = 1.0

# Nodes left out of a starting point: the trim and slope pins, their bit
# drivers and the tap tree change with the codes, and a node held on the
# wrong rail stops Newton's first steps.
MOVING = re.compile(r"^(p\d|t\d|q\d|s\d|xdut\.xtrim\.|(xdut\.)?xcore\.(xd\d|s\d_b))", re.I)
NODE = re.compile(rf"^([A-Za-z_][\w.]*) = ({spice.NUMBER})$", re.M)


def node_voltages(log_text):
    """{node: volts} from the deck's 'print all', less device-internal nodes and branch currents."""
    nodes = {name: float(value) for name, value in NODE.findall(log_text)
             if "#" not in name and not name.startswith("figure")}
    if not nodes:
        raise spice.BenchError("the deck printed no node voltages")
    return nodes


def starting_point(nodes):
    """.nodeset lines for every node that does not move with the codes, and a tighter tolerance."""
    lines = [f".nodeset v({name})={volts:.9g}" for name, volts in nodes.items()
             if not MOVING.match(name) and not spice.kit_internal(name)]
    return "\n".join([spice.TIGHT, *lines])


def with_codes(body, code, slope=0):
    """The deck with its .param code and .param slope lines set; a deck without either fails."""
    if slope not in SLOPES:
        raise spice.BenchError(f"slope code {slope} is outside {SLOPES[0]} to {SLOPES[-1]}")
    for name, value in (("code", code), ("slope", slope)):
        body, count = re.subn(rf"(?m)^\.param {name}\s*=.*$", f".param {name:6s}= {value}", body)
        if count != 1:
            raise spice.BenchError(f"the deck sets .param {name} {count} times, not once")
    return body


def slope_tag(slope):
    return f"s{'m' if slope < 0 else ''}{abs(slope)}"


def pair_tag(code, slope):
    return f"c{code:02d}_{slope_tag(slope)}"


def bit_sources(prefix, unsigned, logic):
    """alter lines for the five pin sources prefix4 to prefix0 at an unsigned code, logic volts high."""
    return [f"alter {prefix}{bit} dc = {logic * ((unsigned >> bit) & 1):g}" for bit in range(4, -1, -1)]


def more_code(code, slope, logic):
    """Control lines that set the trim pins' sources (vp4 to vp0) and the slope pins' sources (vq4 to
    vq0, two's complement) to a pair of codes, solve, and print its figures."""
    lines = [*bit_sources("vp", code, logic), *bit_sources("vq", slope + 32 if slope < 0 else slope, logic), "op"]
    tag = pair_tag(code, slope)
    for figure, vector in (("vref_mv", "v(vref)"), ("kick_mv", "v(xdut.xstart.kick)"), ("core_mv", "v(xdut.xcore.va)")):
        lines.append(f"let {figure}_{tag} = {vector}*1000")
        lines.append(f'echo "figure {figure}_{tag} = $&{figure}_{tag}"')
    return "\n".join(lines)


def point_name(name, code, temp, slope=0):
    """Deck name of a point; slope code 0 keeps the names the model's block files use."""
    label = "" if slope == 0 else f"_s{'m' if slope < 0 else ''}{abs(slope)}"
    return f"{name}_c{code:02d}{label}_t{temp:g}"


# ------------------------------------------------------------------------------
# Extracted core
# ------------------------------------------------------------------------------
CORE = re.compile(r"(?ims)^\.subckt\s+nouref_core\s.*?^\.ends\b[^\n]*")


def schematic_core():
    """nouref_core as drawn from ip/, with its EA and unit strings, for a starting point only."""
    folder = spice.ROOT / "ip"
    return re.sub(r"(?m)^\.include\s+(\S+)\s*$", lambda match: (folder / match[1]).read_text(),
                  (folder / "nouref_core.spice").read_text())


def extracted_core_nodes(netlist):
    """Lower-case names of the nets inside an extracted nouref_core, or None for a schematic core."""
    found = CORE.search(netlist)
    if not found:
        raise spice.BenchError("the netlist holds no nouref_core subcircuit")
    if re.search(r"(?im)^x\w*\s.*\snouref_ea\s*$", found[0]):
        return None
    nodes = set()
    for line in found[0].replace("\n+", " ").split("\n")[1:]:
        words = line.split()
        if words and words[0][0] in "xXmMqQrR":
            nodes.update(word.lower() for word in words[1:] if "=" not in word and not word.startswith("sky130"))
    return nodes


def mapped_to_extracted(nodes, core_nodes):
    """Schematic node voltages under the extracted core's names (x1.n becomes x1_n), where it has them.

    The core is xdut.xcore in a deck of the whole reference and xcore in a
    deck that wires the core alone.
    """
    mapped = {}
    for name, volts in nodes.items():
        found = re.match(r"^((?:xdut\.)?xcore\.)(.*)$", name)
        if not found:
            mapped[name] = volts
            continue
        local = found[2].replace(".", "_")
        if local.lower() in core_nodes:
            mapped[f"{found[1]}{local}"] = volts
    return mapped


# ------------------------------------------------------------------------------
# Operating points
# ------------------------------------------------------------------------------

class Solver:
    """Operating points of one corner and sample, each started from the nearest one solved before.

    From zero an operating point of the extracted core needs gmin stepping,
    which took from 15 s to over 10 minutes, against 3 to 7 s by Newton from a
    nearby solution. The first point of a run therefore starts from the
    schematic core's operating point at the same corner, its nodes renamed as
    the extraction names them, and every later point from the nearest point
    solved before, in temperature and slope code. Every figure comes from a
    solution at the tight tolerance.

    The deck is benches/vref.sp, or a block deck that holds the core (its
    figures lack vref_mv, so the runner's window is not applied).
    """

    def __init__(self, run, deck=DECK, whole=None):
        self.run = run
        self.deck = deck
        self.reference = deck == DECK
        self.solved = {}
        self.starts = {}
        self.whole = whole
        self.core_nodes = extracted_core_nodes(run.netlist)

    def nearest(self, temp, slope=0):
        if not self.solved:
            return None
        key = min(self.solved, key=lambda known: abs(known[0] - temp)
                  + DEGREES_PER_SLOPE_CODE * abs(known[1] - slope))
        return self.solved[key]

    def point(self, code, temp=TRIM_TEMP, name="vref", slope=0):
        """The deck's figures at a code, slope code and temperature, from an operating point checked
        for a false solution."""
        body = with_codes(spice.deck_body(self.deck), code, slope)
        guess = self.nearest(temp, slope)
        if guess is None:
            # at ff_hot the seed from zero reached the zero-current state at 20 C, never at 27 C
            guess = self.first_guess(code, slope, TRIM_TEMP, name)
        figures, nodes = self.solve(self.run, body, guess, point_name(name, code, temp, slope), code, temp)
        self.solved[(temp, slope)] = nodes
        return figures

    def sweep(self, code, temp, slopes, name="sweep"):
        """{slope code: VREF in volts} at one level code and temperature, every slope code in one ngspice run."""
        return {slope: volts for (_, slope), volts in self.batch([(code, slope) for slope in slopes], temp, name).items()}

    def batch(self, pairs, temp, name="batch"):
        """{(code, slope code): VREF in volts} at one temperature, every pair of codes in one ngspice run.

        The first pair is solved as point() solves it. The rest follow in the
        same run: each sets the pins' sources with alter and solves again from
        the same starting point, which spares the 10 s that each run of the
        extracted core spends reading its netlist. Each pair is checked for a
        false solution and for VREF inside the window.
        """
        if not pairs or len(set(pairs)) != len(pairs):
            raise spice.BenchError(f"a batch needs distinct pairs of codes, not {pairs}")
        for code, slope in pairs:
            if slope not in SLOPES:
                raise spice.BenchError(f"slope code {slope} is outside {SLOPES[0]} to {SLOPES[-1]}")
            if not 0 <= code < 32:
                raise spice.BenchError(f"trim code {code} is outside 0 to 31")
        if self.deck != DECK:
            raise spice.BenchError("a batch of codes needs the whole reference's deck")
        (code, slope), *rest = pairs
        body = with_codes(spice.deck_body(self.deck), code, slope)
        logic = re.findall(rf"(?m)^\.param vlogic\s*=\s*({spice.NUMBER})\s*$", body)
        if len(logic) != 1:
            raise spice.BenchError(f"the deck sets .param vlogic {len(logic)} times, not once")
        body = re.sub(r"(?im)^\.endc\s*$", lambda match: "\n".join(
            [*(more_code(*pair, float(logic[0])) for pair in rest), ".endc"]), body, count=1)
        guess = self.nearest(temp, slope)
        if guess is None:
            guess = self.first_guess(code, slope, TRIM_TEMP, name)
        label = f"{point_name(name, code, temp, slope)}_and_{len(rest)}"
        figures, nodes = self.solve(self.run, body, guess, label, code, temp)
        self.solved[(temp, slope)] = nodes
        result = {(code, slope): figures["vref_mv"] / 1000.0}
        low, high = measure.VREF_WINDOW_MV
        for pair in rest:
            tag = pair_tag(*pair)
            missing = [key for key in ("vref_mv", "kick_mv", "core_mv") if f"{key}_{tag}" not in figures]
            if missing:
                raise spice.BenchError(f"codes {pair} printed no {', '.join(missing)} at {temp:g} C")
            vref, kick, core = (figures[f"{key}_{tag}"] for key in ("vref_mv", "kick_mv", "core_mv"))
            if kick > 100 or not 300 < core < 1000 or not low < vref < high:
                raise spice.BenchError(f"codes {pair} at {temp:g} C: VREF {vref:.1f} mV, VA {core:.1f} mV, "
                                       f"kick {kick:.1f} mV, a false operating point")
            result[pair] = vref / 1000.0
        return result

    def vref(self, code, temp=TRIM_TEMP, name="vref", slope=0):
        """VREF in volts at a code and slope code."""
        return self.point(code, temp, name, slope)["vref_mv"] / 1000.0

    def first_guess(self, code, slope, temp, name):
        """Nodes of the whole reference solved without a starting point, once a solver.

        At ff_hot one such solve took over 5 minutes, so a block deck's solver
        takes them from the whole reference's solver it is given.
        """
        if self.deck != DECK:
            # A deck that wires the core alone started at ff_hot in the core's zero-current
            # state from every nodeset tried, so it starts from the whole reference's
            # solution, whose nets it names without the xdut prefix.
            whole = self.whole or Solver(self.run)
            nodes = whole.first_guess(code, slope, temp, f"{name}_whole")
            return {node[len("xdut."):]: volts for node, volts in nodes.items() if node.startswith("xdut.")}
        key = (code, slope, temp)
        if key not in self.starts:
            body = with_codes(spice.deck_body(DECK), code, slope)
            label = point_name(name, code, temp, slope)
            # The start is solved without the sample's mismatch: gmin stepping from
            # zero took 20 s in most mismatch samples of ss_cold at -40 C and over
            # 10 minutes in two of 30, so each sample's start now costs what the
            # corner's own does; Newton then takes the sample from there.
            seed = self.run.nominal()
            if self.core_nodes is not None:
                seed = copy.copy(seed)
                seed.netlist = CORE.sub(lambda match: schematic_core(), self.run.netlist, count=1)
            name = f"{label}_{'zero' if self.core_nodes is None else 'seed'}"
            nodes = self.shared_start(seed, body, name, code, temp)
            self.starts[key] = nodes if self.core_nodes is None else mapped_to_extracted(nodes, self.core_nodes)
        return self.starts[key]

    def shared_start(self, seed, body, name, code, temp):
        """Nodes of a start solved from zero, shared by every sample of a corner through build/starts/.

        Without the sample's mismatch the start is the same for every sample of
        a corner, and its file is named by a hash of all that the solve reads:
        the header less its comments and its seed number (mismatch is off),
        the netlist, the deck and the temperature. The run folder names the
        file it used.
        """
        header = re.sub(r"(?m)^\*.*$", "", re.sub(r"(?m)^(\.option\s+seed=)\d+", r"\1*", seed.header))
        digest = hashlib.sha256("\n".join([header, seed.netlist, body, f"{temp:.6g}"]).encode()).hexdigest()[:24]
        shared = STARTS / f"{digest}.json"
        nodes = None
        if shared.exists():
            try:
                nodes = {name: float(volts) for name, volts in json.loads(shared.read_text()).items()}
            except (ValueError, AttributeError, TypeError):
                nodes = None
        if not nodes:
            nodes = self.solve(seed, body, None, name, code, temp)[1]
            STARTS.mkdir(parents=True, exist_ok=True)
            partial = STARTS / f"{digest}.{os.getpid()}.part"
            partial.write_text(json.dumps(nodes))
            os.replace(partial, shared)
        (self.run.folder / f"{name}.start").write_text(f"{shared}\n")
        return nodes

    def solve(self, run, body, guess, name, code, temp):
        if guess is not None:
            if re.search(r"(?m)^\.option noopiter", body):
                body = re.sub(r"(?m)^\.option noopiter.*$", lambda match: starting_point(guess), body)
            else:
                body = re.sub(r"(?im)^\.control\s*$", lambda match: starting_point(guess) + "\n.control", body, count=1)
        deck = run.deck(body, name, temp, operating_point=True)
        figures = run.simulate(deck, reference=self.reference)
        if figures.get("kick_mv", 0.0) > 100:
            raise spice.BenchError(f"the start-up is still active at code {code}, {temp:g} C: a false operating point")
        if not 300 < figures.get("core_mv", 0.0) < 1000:
            raise spice.BenchError(f"VA is {figures.get('core_mv', 0.0):.1f} mV at code {code}, {temp:g} C: "
                                   "a false operating point")
        return figures, node_voltages(deck.with_suffix(".log").read_text())


def seed_nodes(run):
    """Node voltages to start a bench's own operating point from: code 16, slope code 0 at the run's corner.

    The names are those of benches/vref.sp, where the blocks sit inside xdut.
    """
    return Solver(run).first_guess(16, 0, run.temp, "seed")
