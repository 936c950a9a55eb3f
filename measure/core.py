# ------------------------------------------------------------------------------
# core.py    range shares of the splitter core against 27:9:3:1
# ------------------------------------------------------------------------------
"""Split error of the splitter core from its base sweep.

The bench holds the emitters at vcm and the four buses at the bank mid level
and sweeps the base. At each judged emitter current every bus current is
interpolated on the sweep and compared with its weight times the sum of the
four, so the figure is the largest share error of any range at any current.
"""

import sys

from . import waveform
from .waveform import BadWaveform, columns

EMITTER  = "i(vin)"
BUSES    = [f"i(vb{number})" for number in (1, 2, 3, 4)]
WEIGHTS  = (27 / 40, 9 / 40, 3 / 40, 1 / 40)
CURRENTS = (30e-9, 1e-6, 10e-6, 36e-6)         # A, emitter current
FLOOR    = 1e-9                                # A


def read(path):
    """{name: list of floats} for the emitter and bus currents, in sweep order."""
    return columns(path, [EMITTER, *BUSES])


def at_current(table, target):
    """Bus currents into the core, interpolated where the emitter current meets target."""
    emitter = table[EMITTER]
    for index in range(1, len(emitter)):
        low, high = emitter[index - 1], emitter[index]
        # Below FLOOR the current lies near the solver's abstol and may step
        # back a little, which no judged current reaches.
        if high <= low and high > FLOOR:
            raise BadWaveform(f"emitter current does not rise along the sweep near {low:.4g} A")
        if low <= target <= high and high > low:
            share = (target - low) / (high - low)
            # ngspice counts a source's current from its + node through it, so
            # current drawn from a bus source reads negative
            return [-(table[bus][index - 1] + share * (table[bus][index] - table[bus][index - 1])) for bus in BUSES]
    raise BadWaveform(f"the sweep runs from {emitter[0]:.4g} to {emitter[-1]:.4g} A and misses {target:.4g} A")


def errors(currents):
    """Share error of each range in percent of its weight."""
    total = sum(currents)
    if total <= 0:
        raise BadWaveform(f"the four buses carry {total:.4g} A in all")
    return [100 * (current / (weight * total) - 1) for current, weight in zip(currents, WEIGHTS)]


def evaluate(table):
    lines, worst = [], 0.0
    for target in CURRENTS:
        currents = at_current(table, target)
        found = errors(currents)
        worst = max(worst, *(abs(error) for error in found))
        words = "  ".join(f"range {number} {error:+.3f}%" for number, error in enumerate(found, start=1))
        lines.append(f"* {target * 1e6:9.3f} uA  buses {sum(currents) * 1e6:9.4f} uA  {words}")
    return {"split_error_pct": worst}, lines


def main(argv):
    waveform.run("core", [EMITTER, *BUSES], evaluate, argv, reader=columns)


if __name__ == "__main__":
    main(sys.argv)
