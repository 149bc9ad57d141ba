# ==============================================================================
# trim.py: production trim at 27 C on the transistors
# ==============================================================================
"""Prints error_pct after the model's trim search and spread_pct before it.

Each measurement is an operating point of the whole circuit at 27 C, at the
corner's process and supply and the sample's mismatch, with the trim pins at
the code that the search asks for.
"""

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


class Solver:
    """Operating points of one corner and sample, each started from the nearest one solved before.

    From zero the operating point needs gmin stepping, which took about 10 s
    on the extracted core against 7 s from a nearby solution, at a looser
    tolerance. Only the first
    point of a run starts from zero, and it is then solved again from its own
    solution at the tighter tolerance, so every figure comes from the same kind
    of solution.
    """

    def __init__(self, run):
        self.run = run
        self.solved = {}

    def nearest(self, temp):
        if not self.solved:
            return None
        return self.solved[min(self.solved, key=lambda known: abs(known - temp))]

    def vref(self, code, temp=TRIM_TEMP, name="vref"):
        """VREF in volts at a code, from an operating point checked for a false solution."""
        body = re.sub(r"(?m)^\.param code\s*=.*$", f".param code   = {code}", runner.deck_body(DECK))
        guess = self.nearest(temp)
        if guess is None:
            figures, nodes = self.solve(body, None, f"{name}_c{code:02d}_t{temp:g}_zero", code, temp)
            guess = nodes
        figures, nodes = self.solve(body, guess, f"{name}_c{code:02d}_t{temp:g}", code, temp)
        self.solved[temp] = nodes
        return figures["vref_mv"] / 1000.0

    def solve(self, body, guess, name, code, temp):
        if guess is not None:
            body = re.sub(r"(?m)^\.option noopiter.*$", lambda match: starting_point(guess), body)
        deck = self.run.deck(body, name, temp)
        figures = self.run.simulate(deck)
        if figures["kick_mv"] > 100:
            raise runner.BenchError(f"the start-up is still active at code {code}, {temp:g} C: a false operating point")
        if not 300 < figures["core_mv"] < 1000:
            raise runner.BenchError(f"VA is {figures['core_mv']:.1f} mV at code {code}, {temp:g} C: a false operating point")
        return figures, node_voltages(deck.with_suffix(".log").read_text())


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
