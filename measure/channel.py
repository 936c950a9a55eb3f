# ------------------------------------------------------------------------------
# channel.py    wrong codes and mantissas of the stepped channel
# ------------------------------------------------------------------------------
"""Counts samples whose code is wrong or whose mantissa is off the nominal transfer.

The nominal transfer uses the bank capacitance of the bench's corner. A
mantissa may lie 15% of full scale from it, except after a fall from the top
of the input range to its bottom, where it must lie within 1% of full scale of
the settled reading at that current. An overload above the input range must
read range 4 with a mantissa beyond that of the 36 uA sample. The settled
reading at the bottom of the range comes from the last two samples of each
stretch there, because the first samples after the release from power-up may
not be settled yet. A stretch of
input with no counted sample is an error too, so a channel that never marks a
sample valid cannot pass.
"""

import sys

from . import readout, waveform

TOLERANCE          = 0.15     # of full scale
RECOVERY_TOLERANCE = 0.01     # of full scale
LOW_INPUT          = 100e-9   # A
HIGH_INPUT         = 30e-6    # A
TOP_INPUT          = 36e-6    # A, top of the input range
OVERLOAD           = 40e-6    # A, above this a sample is an overload
SETTLED            = 2        # last samples of a stretch that give its settled reading

VECTORS = ["v(out)", "v(valid)", "v(code0)", "v(code1)", "i(vsense)", "v(vddd)", "v(cal)"]


def evaluate(table):
    found = readout.record(table)
    counted, spans, means = found.samples, found.spans, found.means
    segment_of = found.stretch_of
    bank = readout.capacitance(table)

    def nominal(sample):
        return readout.nominal_out(sample.current, sample.range, bank)

    recovering = {index for index in range(1, len(spans)) if means[index] <= LOW_INPUT and means[index - 1] >= HIGH_INPUT}
    references = []
    for index, mean in enumerate(means):
        if index not in recovering and mean <= LOW_INPUT:
            references += [sample for sample in counted if segment_of(sample) == index][-SETTLED:]
    # offset of the settled bottom-of-range reading from the nominal transfer
    settled_offset = (sum(reference.out - nominal(reference) for reference in references) / len(references)) if references else None
    tops = [sample for sample in counted if abs(sample.current - TOP_INPUT) <= 0.02 * TOP_INPUT]

    errors, worst = 0, 0.0
    lines = [f"* bank capacitance {bank * 1e12:.4f} pF at this corner"]
    for sample in counted:
        index = segment_of(sample)
        if sample.current > OVERLOAD:
            if not tops:
                raise waveform.BadWaveform("no 36 uA sample to judge the overload by")
            error = 0.0
            bad = sample.range != 4 or sample.out >= min(top.out for top in tops)
            note = f"overload, 36 uA reads {min(top.out for top in tops):.4f} V"
        elif index in recovering:
            if settled_offset is None:
                raise waveform.BadWaveform("no settled sample at the bottom of the range to judge recovery by")
            # the settled reading, moved along the nominal slope to this sample's input
            error = abs(sample.out - (settled_offset + nominal(sample))) / readout.FULL_SCALE
            bad = sample.range != readout.expected_range(sample.current) or error > RECOVERY_TOLERANCE
            note = "after the full-scale fall"
        else:
            error = abs(sample.out - nominal(sample)) / readout.FULL_SCALE
            bad = sample.range != readout.expected_range(sample.current) or error > TOLERANCE
            note = ""
        worst = max(worst, error)
        errors += bad
        lines.append(f"* sample {sample.time * 1e6:8.3f} us  input {sample.current * 1e6:9.4f} uA  range {sample.range}"
                     f"  out {sample.out:.4f} V  error {100 * error:6.2f}% FS  {note}{'  WRONG' if bad else ''}")
    empty = [index for index in range(len(spans)) if not any(segment_of(sample) == index for sample in counted)]
    for index in empty:
        lines.append(f"* no counted sample for the input of {means[index] * 1e6:.4f} uA from {spans[index][0] * 1e6:.3f} us")
    return {"errors": errors + len(empty), "samples": len(counted), "empty_segments": len(empty),
            "worst_mantissa_pct": 100 * worst, "bank_pf": bank * 1e12}, lines


def main(argv):
    waveform.run("channel", VECTORS, evaluate, argv)


if __name__ == "__main__":
    main(sys.argv)
