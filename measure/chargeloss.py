# ------------------------------------------------------------------------------
# chargeloss.py    charge lost by a pulse across a bank swap
# ------------------------------------------------------------------------------
"""Pedestal-subtracted charge of the six frames after each input pulse.

The first pulse lies inside one frame, the second straddles a bank swap. Each
frame's charge is read on range 1's held bank once the swap is over and before
the mux connects it. The loss is the difference of the two sums as a share of
the first, and the first sum is also compared with the charge that the source
applied. Every sample must read range 1; the pedestal comes from the samples
before the first pulse.

The range bus carries its share of a frame's drop into the next bank at the
swap, so a sum over frames counts that share again, as a DC input does in
every frame. The sums are therefore read with the capacitance that stays with
the bank, the whole capacitance of the corner less the bus.

The pedestal comes from the last two samples before the first pulse, because
the first samples after the release from power-up may not be settled yet.
"""

import sys

from . import readout, waveform

VECTORS = ["v(out)", "v(valid)", "v(code0)", "v(code1)", "i(vsense)", "v(vddd)",
           "v(xchan.bank)", "v(xchan.h1a)", "v(xchan.h1b)", "v(cal)"]
FOLLOWING = 6
SETTLED   = 2                       # samples before the first pulse for the pedestal
PULSE     = 1e-6                    # A, a pulse is input above this


def held(table, sample, supply):
    """Range 1's held bank after the sample's frame."""
    return readout.held_after(table, 1, sample, supply)


def evaluate(table):
    time = table["time"]
    supply = max(table["v(vddd)"])
    current = table["i(vsense)"]
    edges = readout.steps(time, current)
    starts = [edge for edge in edges if waveform.value_at(time, current, min(time[-1], edge + 10e-9)) > PULSE]
    ends = [edge for edge in edges if waveform.value_at(time, current, min(time[-1], edge + 10e-9)) < PULSE
            and waveform.value_at(time, current, edge) > PULSE]
    if len(starts) != 2 or len(ends) != 2:
        raise waveform.BadWaveform(f"{len(starts)} input pulses found where two were applied")
    bank = readout.capacitance(table) - readout.C_BUS
    taken = readout.samples(table, supply)
    before = [sample for sample in taken if sample.start + readout.FRAME <= starts[0]][-SETTLED:]
    if len(before) < SETTLED:
        raise waveform.BadWaveform(f"{len(before)} samples before the first pulse to take the pedestal from, not {SETTLED}")
    pedestal = sum(held(table, sample, supply) for sample in before) / len(before)

    sums, applied = [], []
    lines = [f"* pedestal {pedestal:.5f} V from {len(before)} samples, bank capacitance less the bus {bank * 1e12:.4f} pF"]
    for number, (start, end) in enumerate(zip(starts, ends), start=1):
        after = [sample for sample in taken if sample.start + readout.FRAME > start][:FOLLOWING]
        if len(after) < FOLLOWING:
            raise waveform.BadWaveform(f"pulse {number} is followed by {len(after)} samples, not {FOLLOWING}")
        if any(sample.range != 1 for sample in after + before):
            raise waveform.BadWaveform("a sample around the pulses left range 1")
        charge = sum(pedestal - held(table, sample, supply) for sample in after) * bank / readout.WEIGHTS[0]
        source = waveform.mean_over(time, current, start - 20e-9, end + 20e-9) * (end - start + 40e-9)
        sums.append(charge)
        applied.append(source)
        lines.append(f"* pulse {number} at {start * 1e6:.3f} us  applied {source * 1e15:.2f} fC  read {charge * 1e15:.2f} fC")
    if sums[0] <= 0 or applied[0] <= 0:
        raise waveform.BadWaveform("the pulse inside a frame gave no charge")
    return {"loss_pct": 100 * abs(sums[0] - sums[1]) / sums[0],
            "pulse_charge_pct": 100 * abs(sums[0] / applied[0] - 1),
            "inside_fc": sums[0] * 1e15, "straddling_fc": sums[1] * 1e15, "applied_fc": applied[0] * 1e15}, lines


def main(argv):
    waveform.run("chargeloss", VECTORS, evaluate, argv)


if __name__ == "__main__":
    main(sys.argv)
