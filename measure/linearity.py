# ------------------------------------------------------------------------------
# linearity.py    mantissa residual from a straight line
# ------------------------------------------------------------------------------
"""Largest residual of any range's settled samples from its own fitted line.

Samples are grouped by the range that they read, so a level that falls into the
next range at a corner joins that range's fit. Each range needs three points.
"""

import sys

from . import readout, waveform

VECTORS = ["v(out)", "v(valid)", "v(code0)", "v(code1)", "i(vsense)", "v(vddd)"]


def residuals(points):
    slope, offset = readout.line_fit(points)
    return [out - (slope * current + offset) for current, out in points]


def evaluate(table):
    found = readout.record(table)
    figures, lines = {}, []
    for number, points in readout.by_range(found.samples, 3).items():
        worst = max(abs(residual) for residual in residuals(points))
        figures[f"residual{number}_pct"] = 100 * worst / readout.FULL_SCALE
        lines.append(f"* range {number}  {len(points)} points  residual {1e3 * worst:.3f} mV")
    figures = {"residual_pct": max(figures.values())} | figures
    return figures, lines


def main(argv):
    waveform.run("linearity", VECTORS, evaluate, argv)


if __name__ == "__main__":
    main(sys.argv)
