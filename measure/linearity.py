# ------------------------------------------------------------------------------
# linearity.py    mantissa residual from a straight line
# ------------------------------------------------------------------------------
"""Largest residual of any range's judged samples from its own fitted line.

Each range is walked in five equal rising steps after a lead-in level, one
frame a level, and read on out. A sample is judged when it reads the range
and follows a step of the range's own size, so that the bus memory is the
same for all five and drops into the fitted offset. Each range needs five.
"""

import sys

from . import readout, waveform

VECTORS = ["v(out)", "v(valid)", "v(code0)", "v(code1)", "i(vsense)", "v(vddd)"]
LEVELS     = 5
STEP_MATCH = 0.05


def residuals(points):
    slope, offset = readout.line_fit(points)
    return [out - (slope * current + offset) for current, out in points]


def judged(table, samples_list):
    """{range: [(current, out)]} of the samples that follow an equal rising step."""
    groups = {number: [] for number in (1, 2, 3, 4)}
    for sample in samples_list:
        rise = sample.current - readout.previous_level(table, sample)
        if rise > 0:
            groups[sample.range].append((rise, sample))
    result = {}
    for number, entries in groups.items():
        rises = sorted(rise for rise, _ in entries)
        if not rises:
            raise waveform.BadWaveform(f"range {number} has no sample after a rising step")
        typical = rises[len(rises) // 2]
        result[number] = [(sample.current, sample.out) for rise, sample in entries if abs(rise / typical - 1) <= STEP_MATCH]
        if len(result[number]) != LEVELS:
            raise waveform.BadWaveform(f"range {number} has {len(result[number])} samples after equal steps, not {LEVELS}")
    return result


def evaluate(table):
    found = readout.record(table)
    figures, lines = {}, []
    for number, points in judged(table, found.samples).items():
        worst = max(abs(residual) for residual in residuals(points))
        figures[f"residual{number}_pct"] = 100 * worst / readout.FULL_SCALE
        lines.append(f"* range {number}  {len(points)} points from {points[0][0] * 1e6:.4f} to {points[-1][0] * 1e6:.4f} uA"
                     f"  residual {1e3 * worst:.3f} mV")
    figures = {"residual_pct": max(figures.values())} | figures
    return figures, lines


def main(argv):
    waveform.run("linearity", VECTORS, evaluate, argv)


if __name__ == "__main__":
    main(sys.argv)
