# ------------------------------------------------------------------------------
# chargeloss.py    charge lost by a pulse across a bank swap
# ------------------------------------------------------------------------------
"""Pedestal-subtracted charge of the six samples after each input pulse.

The first pulse lies inside one frame, the second straddles a bank swap. The
loss is their difference as a share of the first. Every sample must read
range 1, whose pedestal is taken from the samples before the first pulse.
"""

import sys

from . import readout, waveform

VECTORS = ["v(out)", "v(valid)", "v(code0)", "v(code1)", "i(vsense)", "v(vddd)"]
FOLLOWING = 6


def evaluate(table):
    time = table["time"]
    supply = max(table["v(vddd)"])
    edges = readout.steps(time, table["i(vsense)"])
    starts = [edge for edge in edges if waveform.value_at(time, table["i(vsense)"], edge + 10e-9) > 1e-6]
    if len(starts) != 2:
        raise waveform.BadWaveform(f"{len(starts)} input pulses found where two were applied")
    taken = readout.samples(table, supply)
    before = [sample for sample in taken if sample.start + readout.FRAME <= starts[0]]
    if not before:
        raise waveform.BadWaveform("no sample before the first pulse to take the pedestal from")
    pedestal = sum(sample.out for sample in before) / len(before)

    sums, lines = [], [f"* pedestal {pedestal:.5f} V from {len(before)} samples"]
    for number, start in enumerate(starts, start=1):
        after = [sample for sample in taken if sample.start + readout.FRAME > start][:FOLLOWING]
        if len(after) < FOLLOWING:
            raise waveform.BadWaveform(f"pulse {number} is followed by {len(after)} samples, not {FOLLOWING}")
        if any(sample.range != 1 for sample in after + before):
            raise waveform.BadWaveform("a sample around the pulses left range 1")
        charge = sum(pedestal - sample.out for sample in after) * readout.C_BANK / readout.WEIGHTS[0]
        sums.append(charge)
        lines.append(f"* pulse {number} at {start * 1e6:.3f} us  charge {charge * 1e15:.2f} fC")
    if sums[0] <= 0:
        raise waveform.BadWaveform("the pulse inside a frame gave no charge")
    return {"loss_pct": 100 * abs(sums[0] - sums[1]) / sums[0], "inside_fc": sums[0] * 1e15, "straddling_fc": sums[1] * 1e15}, lines


def main(argv):
    waveform.run("chargeloss", VECTORS, evaluate, argv)


if __name__ == "__main__":
    main(sys.argv)
