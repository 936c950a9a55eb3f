# ------------------------------------------------------------------------------
# wake.py    power-down release to the first clean sample
# ------------------------------------------------------------------------------
"""Time from each release of pd to the first sample with a settled pedestal.

The pedestal is vrst less out. It is settled when it lies within 1% of the
pedestal of the samples taken 10 us to 12 us after the first release. The
figure is the later of the two releases, at the falling edge of valid that
carries that sample. Every sample marked valid must be settled, so samples
before it are counted as bad ones.
"""

import sys

from . import readout, waveform

VECTORS = ["v(out)", "v(valid)", "v(code0)", "v(code1)", "i(vsense)", "v(vddd)", "v(vrst)", "v(pd)"]
SHARE          = 0.01
SETTLED_AFTER  = 10e-6
SETTLED_WINDOW = 2e-6


def evaluate(table):
    time = table["time"]
    supply = max(table["v(vddd)"])
    releases = waveform.crossings(time, table["v(pd)"], supply / 2, rising=False)
    requests = waveform.crossings(time, table["v(pd)"], supply / 2, rising=True)
    if not releases:
        raise waveform.BadWaveform("pd is never released")
    taken = readout.samples(table, supply)

    def pedestal(sample):
        return waveform.value_at(time, table["v(vrst)"], sample.time) - sample.out

    reference = [pedestal(sample) for sample in taken
                 if releases[0] + SETTLED_AFTER <= sample.time <= releases[0] + SETTLED_AFTER + SETTLED_WINDOW]
    if not reference:
        raise waveform.BadWaveform("no sample 10 us after the first release to take the settled pedestal from")
    settled = sum(reference) / len(reference)
    if settled <= 0:
        raise waveform.BadWaveform(f"settled pedestal {settled:.4f} V is not positive")

    times, bad, lines = [], 0, [f"* settled pedestal {1e3 * settled:.3f} mV"]
    for number, release in enumerate(releases, start=1):
        later = [request for request in requests if request > release] + [time[-1]]
        own = [sample for sample in taken if release < sample.time <= later[0]]
        first = None
        for sample in own:
            off = abs(pedestal(sample) - settled) / settled
            good = off <= SHARE
            bad += not good
            lines.append(f"* release {number}  sample at {1e6 * (sample.time - release):.3f} us  pedestal off {100 * off:.2f}%"
                         + ("" if good else "  BAD"))
            if good and first is None:
                first = sample.time - release
        if first is None:
            raise waveform.BadWaveform(f"no settled sample after release {number}")
        times.append(first)
    return {"wake_us": 1e6 * max(times), "bad_samples": bad, "settled_pedestal_mv": 1e3 * settled}, lines


def main(argv):
    waveform.run("wake", VECTORS, evaluate, argv)


if __name__ == "__main__":
    main(sys.argv)
