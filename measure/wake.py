# ------------------------------------------------------------------------------
# wake.py    power-down release to the first clean sample
# ------------------------------------------------------------------------------
"""Time from each release of pd to the first sample with a settled pedestal.

The pedestal is vrst less out. The settled pedestal is the mean of the
samples taken 7.9 us or more after the first release, which follows the
power-down from power-up, and before the next request. A sample is clean when
its pedestal lies within 1% of the settled one. The wake figure is the later
of the other releases, at the falling edge of valid that carries their first
clean sample. Every sample marked valid after any release must be clean, so
the samples before it are counted as bad ones.
"""

import sys

from . import readout, waveform

VECTORS = ["v(out)", "v(valid)", "v(code0)", "v(code1)", "i(vsense)", "v(vddd)", "v(vrst)", "v(pd)"]
SHARE         = 0.01
SETTLED_AFTER = 7.9e-6


def evaluate(table):
    time = table["time"]
    supply = max(table["v(vddd)"])
    releases = waveform.crossings(time, table["v(pd)"], supply / 2, rising=False)
    requests = waveform.crossings(time, table["v(pd)"], supply / 2, rising=True)
    if len(releases) < 2:
        raise waveform.BadWaveform(f"pd is released {len(releases)} times, and the figure needs a release after power-down")
    taken = readout.samples(table, supply)

    def pedestal(sample):
        return waveform.value_at(time, table["v(vrst)"], sample.time) - sample.out

    def own(release):
        later = [request for request in requests if request > release] + [time[-1]]
        return [sample for sample in taken if release < sample.time <= later[0]]

    reference = [pedestal(sample) for sample in own(releases[0]) if sample.time >= releases[0] + SETTLED_AFTER]
    if not reference:
        raise waveform.BadWaveform("no sample 7.9 us after the first release to take the settled pedestal from")
    settled = sum(reference) / len(reference)
    if settled <= 0:
        raise waveform.BadWaveform(f"settled pedestal {settled:.4f} V is not positive")

    times, bad, lines = [], 0, [f"* settled pedestal {1e3 * settled:.3f} mV from {len(reference)} samples"]
    for number, release in enumerate(releases, start=1):
        first = None
        for sample in own(release):
            off = abs(pedestal(sample) - settled) / settled
            good = off <= SHARE
            bad += not good
            lines.append(f"* release {number}  sample at {1e6 * (sample.time - release):.3f} us  pedestal off {100 * off:.2f}%"
                         + ("" if good else "  BAD"))
            if good and first is None:
                first = sample.time - release
        if first is None:
            raise waveform.BadWaveform(f"no clean sample after release {number}")
        times.append(first)
    figures = {"wake_us": 1e6 * max(times[1:]), "bad_samples": bad,
               "pedestal_pct": 100 * settled / readout.FULL_SCALE, "settled_pedestal_mv": 1e3 * settled}
    figures |= {f"wake{number}_us": 1e6 * value for number, value in enumerate(times, start=1)}
    return figures, lines


def main(argv):
    waveform.run("wake", VECTORS, evaluate, argv)


if __name__ == "__main__":
    main(sys.argv)
