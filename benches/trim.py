# ==============================================================================
# trim.py: production trim at 27 C on the transistors
# ==============================================================================
"""Prints error_pct after the model's trim search and spread_pct before it.

Each measurement is an operating point of the whole circuit at 27 C, at the
corner's process and supply and the sample's mismatch, with the trim pins at
the code that the search asks for.
"""

import copy
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import runner  # noqa: E402
from model import trim  # noqa: E402

TRIM_TEMP = 27.0
DECK = runner.ROOT / "benches" / "vref.sp"

# Nodes left out of a starting point: the trim pins and the tap tree change
# with the code, and a node held on the wrong rail stops Newton's first steps.
MOVING = re.compile(r"^(p\d|t\d|xdut\.xtrim\.)", re.I)
NODE = re.compile(rf"^([A-Za-z_][\w.]*) = ({runner.NUMBER})$", re.M)


def node_voltages(log_text):
    """{node: volts} from the deck's 'print all', less device-internal nodes and branch currents."""
    nodes = {name: float(value) for name, value in NODE.findall(log_text)
             if "#" not in name and not name.startswith("figure")}
    if not nodes:
        raise runner.BenchError("the deck printed no node voltages")
    return nodes


def starting_point(nodes):
    """.nodeset lines for every node that does not move with the code, and a tighter tolerance."""
    lines = [f".nodeset v({name})={volts:.9g}" for name, volts in nodes.items() if not MOVING.match(name)]
    return "\n".join([".option reltol=1e-5", *lines])


CORE = re.compile(r"(?ims)^\.subckt\s+nouref_core\s.*?^\.ends\b[^\n]*")


def schematic_core():
    """nouref_core as drawn from ip/, with its EA and unit strings, for a starting point only."""
    folder = runner.ROOT / "ip"
    return re.sub(r"(?m)^\.include\s+(\S+)\s*$", lambda match: (folder / match[1]).read_text(),
                  (folder / "nouref_core.spice").read_text())


def extracted_core_nodes(netlist):
    """Lower-case names of the nets inside an extracted nouref_core, or None for a schematic core."""
    found = CORE.search(netlist)
    if not found:
        raise runner.BenchError("the netlist holds no nouref_core subcircuit")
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


class Solver:
    """Operating points of one corner and sample, each started from the nearest one solved before.

    From zero an operating point of the extracted core needs gmin stepping,
    which took from 15 s to over 10 minutes, against 3 to 7 s by Newton from a
    nearby solution. The first point of a run therefore starts from the
    schematic core's operating point at the same corner, its nodes renamed as
    the extraction names them, and every later point from the nearest point
    solved before. Every figure comes from a solution at the tight tolerance.

    The deck is benches/vref.sp, or a block deck that holds the core (its
    figures lack vref_mv, so the runner's window is not applied).
    """

    def __init__(self, run, deck=DECK):
        self.run = run
        self.deck = deck
        self.reference = deck == DECK
        self.solved = {}
        self.core_nodes = extracted_core_nodes(run.netlist)

    def nearest(self, temp):
        if not self.solved:
            return None
        return self.solved[min(self.solved, key=lambda known: abs(known - temp))]

    def point(self, code, temp=TRIM_TEMP, name="vref"):
        """The deck's figures at a code and temperature, from an operating point checked for a false solution."""
        body = re.sub(r"(?m)^\.param code\s*=.*$", f".param code   = {code}", runner.deck_body(self.deck))
        guess = self.nearest(temp)
        if guess is None:
            # at ff_hot the seed from zero reached the zero-current state at 20 C, never at 27 C
            guess = self.first_guess(body, code, TRIM_TEMP, name)
        figures, nodes = self.solve(self.run, body, guess, f"{name}_c{code:02d}_t{temp:g}", code, temp)
        self.solved[temp] = nodes
        return figures

    def vref(self, code, temp=TRIM_TEMP, name="vref"):
        """VREF in volts at a code."""
        return self.point(code, temp, name)["vref_mv"] / 1000.0

    def first_guess(self, body, code, temp, name):
        if self.deck != DECK:
            # A deck that wires the core alone started at ff_hot in the core's zero-current
            # state from every nodeset tried, so it starts from the whole reference's
            # solution, whose nets it names without the xdut prefix.
            whole = Solver(self.run)
            code_body = re.sub(r"(?m)^\.param code\s*=.*$", f".param code   = {code}", runner.deck_body(DECK))
            nodes = whole.first_guess(code_body, code, temp, f"{name}_whole")
            return {node[len("xdut."):]: volts for node, volts in nodes.items() if node.startswith("xdut.")}
        if self.core_nodes is None:
            return self.solve(self.run, body, None, f"{name}_c{code:02d}_t{temp:g}_zero", code, temp)[1]
        seed = copy.copy(self.run)
        seed.netlist = CORE.sub(lambda match: schematic_core(), self.run.netlist, count=1)
        nodes = self.solve(seed, body, None, f"{name}_c{code:02d}_t{temp:g}_seed", code, temp)[1]
        return mapped_to_extracted(nodes, self.core_nodes)

    def solve(self, run, body, guess, name, code, temp):
        if guess is not None:
            if re.search(r"(?m)^\.option noopiter", body):
                body = re.sub(r"(?m)^\.option noopiter.*$", lambda match: starting_point(guess), body)
            else:
                body = re.sub(r"(?im)^\.control\s*$", lambda match: starting_point(guess) + "\n.control", body, count=1)
        deck = run.deck(body, name, temp)
        figures = run.simulate(deck, reference=self.reference)
        if figures.get("kick_mv", 0.0) > 100:
            raise runner.BenchError(f"the start-up is still active at code {code}, {temp:g} C: a false operating point")
        if not 300 < figures.get("core_mv", 0.0) < 1000:
            raise runner.BenchError(f"VA is {figures.get('core_mv', 0.0):.1f} mV at code {code}, {temp:g} C: "
                                    "a false operating point")
        return figures, node_voltages(deck.with_suffix(".log").read_text())


def seed_nodes(run):
    """Node voltages to start a bench's own operating point from: code 16 at the run's corner.

    The names are those of benches/vref.sp, where the blocks sit inside xdut.
    """
    solver = Solver(run)
    return solver.first_guess(runner.deck_body(DECK), 16, solver.run.temp, "seed")


def trimmed(solver):
    return trim.search(lambda code: solver.vref(code))


def main():
    try:
        result = trimmed(Solver(runner.Run()))
    except (runner.BenchError, trim.TrimError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"error_pct = {result.error_pct:.5f}")
    print(f"spread_pct = {result.spread_pct:.5f}")
    print(f"code = {result.code}")
    print(f"measurements = {len(result.visited)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
