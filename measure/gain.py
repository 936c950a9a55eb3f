# ------------------------------------------------------------------------------
# gain.py    slope of each range against its 27:9:3:1 weight
# ------------------------------------------------------------------------------
"""Gain error of each range relative to the mean of the four.

Each range is walked in two equal rising steps, one frame a level, to near
55% and 80% of its nominal full scale. The slope comes from those two levels,
read on the range's own held bank in state 1 of the next frame, before the
mux connects it, as the comparators see it. Both follow a step of the same
size, so the bus memory and any offset of the frame window cancel in their
difference, and the two frames lie on opposite banks. Divided by the range's weight, the slope
should be the same for all four. Each range's full-scale current is where its
line reaches vthr.
"""

import sys

from . import readout, waveform

BANKS = [f"v(xchan.h{number}{bank})" for number in (1, 2, 3, 4) for bank in "ab"]
VECTORS = ["v(out)", "v(valid)", "v(code0)", "v(code1)", "i(vsense)", "v(vddd)", "v(xchan.bank)", *BANKS]
MIDDLE     = (0.45, 0.65)                   # of the nominal full scale
UPPER      = (0.70, 0.88)
STEP_MATCH = 0.05                           # equal steps agree this closely
V_THRESHOLD = 1.85                          # V


def full_scale(number):
    """Input current that takes a range's bank from vrst to vthr, nominally."""
    return readout.C_BANK * readout.FULL_SCALE / (readout.FRAME * readout.WEIGHTS[number - 1]) - readout.PEDESTAL


def level(samples_list, top, window, number):
    """The one sample whose input lies in a window of a range's full scale."""
    found = [sample for sample in samples_list if window[0] * top <= sample.current <= window[1] * top]
    if len(found) != 1:
        raise waveform.BadWaveform(f"range {number}: {len(found)} counted samples between {window[0]:.0%} and {window[1]:.0%} of full scale, not one")
    return found[0]


def slopes(table):
    """{range: (slope divided by weight in V/A, full-scale current in A)}."""
    supply = max(table["v(vddd)"])
    found = readout.record(table)
    result = {}
    for number in (1, 2, 3, 4):
        top = full_scale(number)
        middle = level(found.samples, top, MIDDLE, number)
        upper = level(found.samples, top, UPPER, number)
        rise_middle = middle.current - readout.previous_level(table, middle)
        rise_upper = upper.current - readout.previous_level(table, upper)
        if rise_upper <= 0 or abs(rise_middle / rise_upper - 1) > STEP_MATCH:
            raise waveform.BadWaveform(f"range {number}: the judged levels follow steps of {rise_middle * 1e6:.4f} and {rise_upper * 1e6:.4f} uA, not equal rises")
        volts_middle = readout.held_after(table, number, middle, supply)
        volts_upper = readout.held_after(table, number, upper, supply)
        slope = (volts_middle - volts_upper) / (upper.current - middle.current)
        if slope <= 0:
            raise waveform.BadWaveform(f"range {number}: the held bank does not fall with input")
        result[number] = (slope / readout.WEIGHTS[number - 1], middle.current + (volts_middle - V_THRESHOLD) / slope)
    return result


def evaluate(table):
    per_range = slopes(table)
    mean = sum(gain for gain, _ in per_range.values()) / len(per_range)
    errors = {number: 100 * (gain / mean - 1) for number, (gain, _) in per_range.items()}
    lines = [f"* range {number}  gain {gain * 1e-6:.5f} V/uA  error {errors[number]:+.3f}%  full scale {top * 1e6:.3f} uA"
             for number, (gain, top) in per_range.items()]
    figures = {"error_pct": max(abs(error) for error in errors.values())}
    figures |= {f"error{number}_pct": error for number, error in errors.items()}
    figures |= {f"full_scale{number}_ua": top * 1e6 for number, (_, top) in per_range.items()}
    figures["gain1_v_per_ua"] = per_range[1][0] * 1e-6
    return figures, lines


def main(argv):
    waveform.run("gain", VECTORS, evaluate, argv)


if __name__ == "__main__":
    main(sys.argv)
