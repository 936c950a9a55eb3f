# ------------------------------------------------------------------------------
# gain.py    slope of each range against its 27:9:3:1 weight
# ------------------------------------------------------------------------------
"""Gain error of each range relative to the mean of the four.

The slope of each range comes from its settled samples (two levels or more);
divided by the range's weight it should be the same for all four.
"""

import sys

from . import readout, waveform

VECTORS = ["v(out)", "v(valid)", "v(code0)", "v(code1)", "i(vsense)", "v(vddd)"]


def gains(groups):
    """{range: slope divided by weight}, in volts per ampere of input."""
    return {number: -readout.line_fit(points)[0] / readout.WEIGHTS[number - 1] for number, points in groups.items()}


def evaluate(table):
    found = readout.record(table)
    per_range = gains(readout.by_range(found.samples, 2))
    mean = sum(per_range.values()) / len(per_range)
    if mean <= 0:
        raise waveform.BadWaveform("the mean gain is not positive: the mantissa does not fall with input")
    errors = {number: 100 * (gain / mean - 1) for number, gain in per_range.items()}
    lines = [f"* range {number}  gain {gain * 1e-6:.5f} V/uA  error {errors[number]:+.3f}%" for number, gain in per_range.items()]
    figures = {"error_pct": max(abs(error) for error in errors.values())}
    figures |= {f"error{number}_pct": error for number, error in errors.items()}
    figures["gain1_v_per_ua"] = per_range[1] * 1e-6
    return figures, lines


def main(argv):
    waveform.run("gain", VECTORS, evaluate, argv)


if __name__ == "__main__":
    main(sys.argv)
