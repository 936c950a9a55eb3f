# ------------------------------------------------------------------------------
# wake.py    power-down release to the first clean sample
# ------------------------------------------------------------------------------
"""Time from each release of pd to the first sample with a settled pedestal.

The pedestal is vrst less out. Banks A and B may hold slightly different
pedestals for good, so each bank has its own settled pedestal: the mean of
its samples taken 7.9 us or more after the first release, which follows the
power-down from power-up. A sample is clean when its pedestal lies within
1% of the settled pedestal of the bank that it was read from. The wake
figure is the later of the other releases, at the falling edge of valid that
carries their first clean sample. Every sample marked valid after any
release must be clean, so the samples before it are counted as bad ones.
"""

import sys

from . import readout, waveform

VECTORS = ["v(out)", "v(valid)", "v(code0)", "v(code1)", "i(vsense)", "v(vddd)", "v(vrst)", "v(pd)", "v(xchan.bank)"]
SHARE         = 0.01
SETTLED_AFTER = 7.9e-6


def evaluate(table):
    time = table["time"]
    supply = max(table["v(vddd)"])
    releases = waveform.crossings(time, table["v(pd)"], supply / 2, rising=False)
    if len(releases) < 2:
        raise waveform.BadWaveform(f"pd is released {len(releases)} times, and the figure needs a release after power-down")
    taken = readout.samples(table, supply)

    def pedestal(sample):
        return waveform.value_at(time, table["v(vrst)"], sample.time) - sample.out

    def bank(sample):
        return readout.held_side(table, sample.time, supply).upper()

    def own(release):
        later = [other for other in releases if other > release] + [time[-1]]
        return [sample for sample in taken if release < sample.time <= later[0]]

    settled = {}
    for side in "AB":
        reference = [pedestal(sample) for sample in own(releases[0])
                     if sample.time >= releases[0] + SETTLED_AFTER and bank(sample) == side]
        if not reference:
            raise waveform.BadWaveform(f"no sample of bank {side} 7.9 us after the first release to take its settled pedestal from")
        settled[side] = sum(reference) / len(reference)
        if settled[side] <= 0:
            raise waveform.BadWaveform(f"settled pedestal {settled[side]:.4f} V of bank {side} is not positive")

    mean = (settled["A"] + settled["B"]) / 2
    times, bad = [], 0
    lines = [f"* settled pedestal {1e3 * settled['A']:.3f} mV on bank A, {1e3 * settled['B']:.3f} mV on bank B"]
    for number, release in enumerate(releases, start=1):
        first = None
        for sample in own(release):
            side = bank(sample)
            off = (pedestal(sample) - settled[side]) / settled[side]
            good = abs(off) <= SHARE
            bad += not good
            lines.append(f"* release {number}  sample at {1e6 * (sample.time - release):.3f} us  bank {side}"
                         f"  pedestal off {100 * off:+.2f}%" + ("" if good else "  BAD"))
            if good and first is None:
                first = sample.time - release
        if first is None:
            raise waveform.BadWaveform(f"no clean sample after release {number}")
        times.append(first)
    figures = {"wake_us": 1e6 * max(times[1:]), "bad_samples": bad,
               "pedestal_pct": 100 * mean / readout.FULL_SCALE, "settled_pedestal_mv": 1e3 * mean,
               "bank_split_pct": 100 * (settled["A"] - settled["B"]) / mean}
    figures |= {f"wake{number}_us": 1e6 * value for number, value in enumerate(times, start=1)}
    return figures, lines


def main(argv):
    waveform.run("wake", VECTORS, evaluate, argv)


if __name__ == "__main__":
    main(sys.argv)
