# ------------------------------------------------------------------------------
# codes.py    range code of the 12 log-spaced currents
# ------------------------------------------------------------------------------
"""Counts the input levels whose settled sample reads a wrong range.

Within 10% of a nominal boundary either neighbouring range passes. A level
with no settled sample counts as wrong.
"""

import sys

from . import readout, waveform

VECTORS = ["v(out)", "v(valid)", "v(code0)", "v(code1)", "i(vsense)", "v(vddd)"]


def evaluate(table):
    found = readout.record(table)
    wrong, lines = 0, []
    for index, mean in enumerate(found.means):
        own = [sample for sample in found.samples if found.stretch_of(sample) == index]
        if not own:
            wrong += 1
            lines.append(f"* {mean * 1e6:9.4f} uA  no settled sample  WRONG")
            continue
        sample = own[-1]
        allowed = readout.near_boundary(sample.current)
        bad = sample.range not in allowed
        wrong += bad
        lines.append(f"* {sample.current * 1e6:9.4f} uA  range {sample.range}  allowed {sorted(allowed)}{'  WRONG' if bad else ''}")
    return {"errors": wrong, "levels": len(found.means)}, lines


def main(argv):
    waveform.run("codes", VECTORS, evaluate, argv)


if __name__ == "__main__":
    main(sys.argv)
