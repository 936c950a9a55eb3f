# ------------------------------------------------------------------------------
# channel.py    wrong codes and mantissas of the stepped channel
# ------------------------------------------------------------------------------
"""Counts samples whose code is wrong or whose mantissa is off the nominal transfer.

Only samples from the second full frame after each step count. The mantissa
may lie 15% of full scale from nominal, except after a fall from the top of the
input range to its bottom, where it must lie within 1% of full scale of the
settled reading at that current. A stretch of input with no counted sample is
an error too, so a channel that never marks a sample valid cannot pass.
"""

import sys

from . import readout, waveform

TOLERANCE          = 0.15     # of full scale
RECOVERY_TOLERANCE = 0.01     # of full scale
LOW_INPUT          = 100e-9   # A
HIGH_INPUT         = 30e-6    # A

VECTORS = ["v(out)", "v(valid)", "v(code0)", "v(code1)", "i(vsense)", "v(vddd)"]


def evaluate(table):
    found = readout.record(table, settle=readout.FRAME - readout.EDGE_SLACK)
    counted, spans, means = found.samples, found.spans, found.means
    segment_of = found.stretch_of

    recovering = {index for index in range(1, len(spans)) if means[index] <= LOW_INPUT and means[index - 1] >= HIGH_INPUT}
    references = [sample for sample in counted if segment_of(sample) not in recovering and means[segment_of(sample)] <= LOW_INPUT]
    # offset of the settled bottom-of-range reading from the nominal transfer
    settled_offset = (sum(reference.out - readout.nominal_out(reference.current, reference.range) for reference in references)
                      / len(references)) if references else None

    errors, worst, lines = 0, 0.0, []
    for sample in counted:
        index = segment_of(sample)
        wrong_code = sample.range != readout.expected_range(sample.current)
        if index in recovering:
            if settled_offset is None:
                raise waveform.BadWaveform("no settled sample at the bottom of the range to judge recovery by")
            # the settled reading, moved along the nominal slope to this sample's input
            expected = settled_offset + readout.nominal_out(sample.current, sample.range)
            error = abs(sample.out - expected) / readout.FULL_SCALE
            bad = wrong_code or error > RECOVERY_TOLERANCE
        else:
            error = abs(sample.out - readout.nominal_out(sample.current, sample.range)) / readout.FULL_SCALE
            bad = wrong_code or error > TOLERANCE
        worst = max(worst, error)
        errors += bad
        lines.append(f"* sample {sample.time * 1e6:8.3f} us  input {sample.current * 1e6:9.4f} uA  range {sample.range}"
                     f"  out {sample.out:.4f} V  error {100 * error:6.2f}% FS{'  WRONG' if bad else ''}")
    empty = [index for index in range(len(spans)) if not any(segment_of(sample) == index for sample in counted)]
    for index in empty:
        lines.append(f"* no counted sample for the input of {means[index] * 1e6:.4f} uA from {spans[index][0] * 1e6:.3f} us")
    return {"errors": errors + len(empty), "samples": len(counted), "empty_segments": len(empty),
            "worst_mantissa_pct": 100 * worst}, lines


def main(argv):
    waveform.run("channel", VECTORS, evaluate, argv)


if __name__ == "__main__":
    main(sys.argv)
