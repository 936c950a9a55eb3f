# ------------------------------------------------------------------------------
# wake_long.py    release after a long power-down to the first clean sample
# ------------------------------------------------------------------------------
"""Wake figures of the single release of the wake_long bench.

Each sample is judged as the wake bench judges the samples of its releases,
against the settled pedestal of its own bank. A release from a long
power-down can leave frames 5 and 6 near the 1% line, so that pedestal comes
from the samples read 7 us or more after the release.
"""

import sys

from . import wake, waveform

VECTORS       = wake.VECTORS
SETTLED_AFTER = 7e-6             # s after the release


def evaluate(table):
    return wake.evaluate(table, count=1, settled_after=SETTLED_AFTER)


def main(argv):
    waveform.run("wake_long", VECTORS, evaluate, argv)


if __name__ == "__main__":
    main(sys.argv)
