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

The first frame after a step carries a memory of the frame before it, from
the range bus and the collector nodes. It is printed for the largest rise and
the largest fall of the bench: the first frame that lies wholly at the new
level against the settled reading at that level, in % of full scale, less
what the nominal transfer gives for the difference in the two frames' mean
input (a frame also takes in the 12.5 ns of the level before it that precede
the step). A negative figure means that the first frame read more charge than
the settled one.
"""

import sys

from . import readout, waveform

TOLERANCE          = 0.15     # of full scale
RECOVERY_TOLERANCE = 0.01     # of full scale
LOW_INPUT          = 100e-9   # A
HIGH_INPUT         = 30e-6    # A
TOP_INPUT          = 36e-6    # A, top of the input range
OVERLOAD           = 40e-6    # A, above this a sample is an overload
SAME_LEVEL         = 0.02     # inputs this close are one level
SETTLED            = 2        # last samples of a stretch that give its settled reading

VECTORS = ["v(out)", "v(valid)", "v(code0)", "v(code1)", "i(vsense)", "v(vddd)", "v(cal)"]


def memory(table, found, step, bank):
    """Signed memory in % of full scale of the first frame after the step into stretch number step."""
    start = found.spans[step][0]
    supply = max(table["v(vddd)"])
    after = [sample for sample in readout.samples(table, supply) if sample.start >= start - readout.LEAD
             and sample.start + readout.FRAME <= found.spans[step][1] + readout.LEAD]
    if not after:
        raise waveform.BadWaveform(f"no sample of the level that starts at {start * 1e6:.3f} us")
    first = after[0]
    level = first.current

    def same(current):
        return abs(current - level) <= SAME_LEVEL * level

    settled = [sample for sample in found.samples if sample is not first and same(sample.current)
               and same(readout.previous_level(table, sample))]
    if not settled:
        raise waveform.BadWaveform(f"no settled sample at {level * 1e6:.4f} uA to judge the first frame after its step by")
    if any(sample.range != first.range for sample in settled):
        raise waveform.BadWaveform(f"the first frame at {level * 1e6:.4f} uA reads another range than the settled ones")
    def expected(sample):
        window = waveform.mean_over(table["time"], table["i(vsense)"], sample.start, sample.start + readout.FRAME)
        return sample.out - readout.nominal_out(window, sample.range, bank)

    reference = sum(expected(sample) for sample in settled) / len(settled)
    return 100 * (expected(first) - reference) / readout.FULL_SCALE, first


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

    figures = {"errors": errors + len(empty), "samples": len(counted), "empty_segments": len(empty),
               "worst_mantissa_pct": 100 * worst, "bank_pf": bank * 1e12}
    if len(spans) < 2:
        raise waveform.BadWaveform("the input never steps, so there is no memory to print")
    changes = [means[index] - means[index - 1] for index in range(1, len(spans))]
    for name, change in (("rise", max(changes)), ("fall", min(changes))):
        if (change > 0) != (name == "rise"):
            raise waveform.BadWaveform(f"the input has no {name}")
        step = changes.index(change) + 1
        share, first = memory(table, found, step, bank)
        figures[f"memory_{name}_pct"] = share
        lines.append(f"* memory after the largest {name}, {means[step - 1] * 1e6:.4f} to {means[step] * 1e6:.4f} uA:"
                     f" sample at {first.time * 1e6:.3f} us, range {first.range}, {share:+.3f}% of full scale")
    return figures, lines


def main(argv):
    waveform.run("channel", VECTORS, evaluate, argv)


if __name__ == "__main__":
    main(sys.argv)
