# ==============================================================================
# trim.py: production trim search at 27 C
# ==============================================================================
"""The ladder multiplies the core output by 0.9225 + 0.005 * code.

The search measures VREF at code 16, computes the code whose factor brings
it to the design centre, measures there, then steps one code at a time while
that reduces the error. Every measurement goes through the tester's
``measure(code)``, so the codes visited are the ones a production test would
set.
"""

import dataclasses

CENTRE = 0.600
FIRST_CODE = 16
CODES = 32


class TrimError(ValueError):
    """A measurement that can't be trimmed."""


def factor(code):
    """Ladder gain at a code, relative to 200 units."""
    if not 0 <= code < CODES:
        raise TrimError(f"code {code} is outside 0 to {CODES - 1}")
    return 0.9225 + 0.005 * code


def error_pct(volts, centre=CENTRE):
    return (volts / centre - 1.0) * 100.0


def predicted_code(measured, at_code=FIRST_CODE, centre=CENTRE):
    """The code whose factor brings a part that reads measured at at_code to centre."""
    if not measured > 0:
        raise TrimError(f"measured {measured!r} V can't be trimmed")
    wanted = factor(at_code) * centre / measured
    code = round((wanted - 0.9225) / 0.005)
    return min(max(code, 0), CODES - 1)


@dataclasses.dataclass
class Result:
    code: int
    volts: float
    untrimmed: float
    visited: list

    @property
    def error_pct(self):
        return error_pct(self.volts)

    @property
    def spread_pct(self):
        return error_pct(self.untrimmed)


def search(measure, centre=CENTRE):
    """Run the production search with measure(code) -> volts."""
    visited = [(FIRST_CODE, measure(FIRST_CODE))]
    untrimmed = visited[0][1]
    code = predicted_code(untrimmed, FIRST_CODE, centre)
    volts = untrimmed if code == FIRST_CODE else measure(code)
    if code != FIRST_CODE:
        visited.append((code, volts))
    while True:
        step = -1 if volts > centre else 1
        neighbour = code + step
        if not 0 <= neighbour < CODES:
            break
        trial = measure(neighbour)
        visited.append((neighbour, trial))
        if abs(trial - centre) >= abs(volts - centre):
            break
        code, volts = neighbour, trial
    return Result(code, volts, untrimmed, visited)
