# ------------------------------------------------------------------------------
# gain.py    slope of each range against its 27:9:3:1 weight
# ------------------------------------------------------------------------------
"""Gain error of each range relative to the mean of the four.

At every settled sample the held bank of each range is read, not only the one
that the mux selects. A range's slope comes from its samples between 20% and
90% of its nominal full scale, which the bench places near 30% and 80%.
Divided by the range's weight, the slope should be the same for all four.
"""

import sys

from . import readout, waveform

BANKS = [f"v(xchan.h{number}{bank})" for number in (1, 2, 3, 4) for bank in "ab"]
VECTORS = ["v(out)", "v(valid)", "v(code0)", "v(code1)", "i(vsense)", "v(vddd)", "v(xchan.bank)", *BANKS]
LOW, HIGH = 0.20, 0.90
FLOOR = 1.87                                  # V, below this a bank may be clamped


def full_scale(number):
    """Input current that takes a range's bank from vrst to vthr, nominally."""
    return readout.C_BANK * readout.FULL_SCALE / (readout.FRAME * readout.WEIGHTS[number - 1]) - readout.PEDESTAL


def held(table, sample, number, supply):
    """Voltage of a range's held bank at the sample; bank high means bank A is held."""
    time = table["time"]
    bank = "a" if readout.logic(waveform.value_at(time, table["v(xchan.bank)"], sample.time), supply) else "b"
    return waveform.value_at(time, table[f"v(xchan.h{number}{bank})"], sample.time - readout.SAMPLE_LEAD)


def gains(table):
    """{range: slope divided by weight}, in volts per ampere of input."""
    supply = max(table["v(vddd)"])
    found = readout.record(table)
    result = {}
    for number in (1, 2, 3, 4):
        top = full_scale(number)
        points = [(sample.current, held(table, sample, number, supply)) for sample in found.samples
                  if LOW * top <= sample.current <= HIGH * top]
        points = [(current, volts) for current, volts in points if volts > FLOOR]
        if len({round(current * 1e9) for current, _ in points}) < 2:
            raise waveform.BadWaveform(f"range {number} has fewer than two settled levels between {LOW:.0%} and {HIGH:.0%} of its span")
        result[number] = -readout.line_fit(points)[0] / readout.WEIGHTS[number - 1]
    return result


def evaluate(table):
    per_range = gains(table)
    mean = sum(per_range.values()) / len(per_range)
    if mean <= 0:
        raise waveform.BadWaveform("the mean gain is not positive: the banks do not fall with input")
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
