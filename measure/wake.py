# ------------------------------------------------------------------------------
# wake.py    power-down release to the first clean sample
# ------------------------------------------------------------------------------
"""Time from each release of pd to the first sample with a settled pedestal.

The pedestal is vrst less out, and every sample is judged against the settled
pedestal of the bank that it was read from, because banks A and B may hold
slightly different pedestals for good. That settled pedestal is the mean of the
samples that the last release reads 5 us or more after it, at least three a
bank. A sample is clean when it reads range 1 and its pedestal lies within 1%
of that mean. The wake figure is the latest of the releases at the falling edge
of valid that carries their first clean sample. Every sample marked valid must
be clean, and one that carries a frame integrated before its release is bad.
A release with no clean sample leaves the wake figure unprinted.
"""

import sys

from . import readout, waveform

VECTORS = ["v(out)", "v(valid)", "v(code0)", "v(code1)", "i(vsense)", "v(vddd)", "v(vrst)", "v(pd)",
           "v(xchan.bank)", "v(xchan.rst_n)", "v(xchan.pre)"]
RELEASES      = 3
SHARE         = 0.01
SETTLED_AFTER = 5e-6             # s after the last release
REFERENCE     = 3                # samples a bank, at least


def first_after(instants, start, stop):
    """The first instant in (start, stop], or None."""
    return next((instant for instant in instants if start < instant <= stop), None)


def evaluate(table, count=RELEASES, settled_after=SETTLED_AFTER):
    time = table["time"]
    supply = max(table["v(vddd)"])
    releases = waveform.crossings(time, table["v(pd)"], supply / 2, rising=False)
    if len(releases) != count:
        raise waveform.BadWaveform(f"pd is released {len(releases)} times, not {count}")
    ends = releases[1:] + [time[-1]]
    resets = waveform.crossings(time, table["v(xchan.rst_n)"], supply / 2, rising=True)
    frames = waveform.crossings(time, table["v(xchan.pre)"], supply / 2, rising=True)
    taken = readout.samples(table, supply)

    def pedestal(sample):
        return waveform.value_at(time, table["v(vrst)"], sample.time) - sample.out

    def bank(sample):
        return readout.held_side(table, sample.time, supply).upper()

    def own(number):
        return [sample for sample in taken if releases[number] < sample.time <= ends[number]]

    # ==========================================================================
    # Settled pedestal of each bank
    # ==========================================================================

    settled, spread, lines = {}, {}, []
    late = [sample for sample in own(count - 1) if sample.time >= releases[-1] + settled_after]
    for side in "AB":
        reference = [pedestal(sample) for sample in late if bank(sample) == side]
        if len(reference) < REFERENCE:
            raise waveform.BadWaveform(f"{len(reference)} samples of bank {side} {1e6 * settled_after:g} us or more after the last release,"
                                       f" and its settled pedestal needs {REFERENCE}")
        settled[side] = sum(reference) / len(reference)
        if settled[side] <= 0:
            raise waveform.BadWaveform(f"settled pedestal {settled[side]:.4f} V of bank {side} is not positive")
        spread[side] = (max(reference) - min(reference)) / settled[side]
        lines.append(f"* settled pedestal {1e3 * settled[side]:.3f} mV on bank {side} from {len(reference)} samples,"
                     f" spread {100 * spread[side]:.3f}%")

    # ==========================================================================
    # Releases
    # ==========================================================================

    times, starts, bad = {}, [], 0
    early = [sample for sample in taken if sample.time <= releases[0]]
    for sample in early:
        lines.append(f"* sample at {1e6 * sample.time:.3f} us before the first release  BAD")
    bad += len(early)
    for number, release in enumerate(releases):
        reset = first_after(resets, release, ends[number])
        start = first_after(frames, release, ends[number])
        if reset is None or start is None:
            raise waveform.BadWaveform(f"release {number + 1} at {1e6 * release:.4f} us is followed by no"
                                       f" {'reset release' if reset is None else 'frame start'}")
        starts.append(start - release)
        lines.append(f"* release {number + 1} at {1e6 * release:.4f} us  reset hold ends after {1e9 * (reset - release):.1f} ns"
                     f"  first frame starts after {1e9 * (start - release):.1f} ns")
        for sample in own(number):
            side = bank(sample)
            off = (pedestal(sample) - settled[side]) / settled[side]
            frame = round((sample.start - start) / readout.FRAME) + 1
            good = abs(off) <= SHARE and sample.range == 1 and sample.start >= start - readout.EDGE_SLACK
            bad += not good
            lines.append(f"* release {number + 1}  frame {frame:2d} read at {1e6 * (sample.time - release):.3f} us  bank {side}"
                         f"  range {sample.range}  pedestal {1e3 * pedestal(sample):.3f} mV  off {100 * off:+.3f}%"
                         + ("" if good else "  BAD"))
            if good and number not in times:
                times[number] = sample.time - release
        if number not in times:
            lines.append(f"* release {number + 1}: no clean sample up to {1e6 * (ends[number] - release):.3f} us after it")

    mean = (settled["A"] + settled["B"]) / 2
    figures = {"bad_samples": bad, "pedestal_pct": 100 * mean / readout.FULL_SCALE, "settled_pedestal_mv": 1e3 * mean,
               "bank_split_pct": 100 * (settled["A"] - settled["B"]) / mean,
               "reference_spread_pct": 100 * max(spread.values()), "frame_start_ns": 1e9 * max(starts)}
    if len(times) == count:
        figures["wake_us"] = 1e6 * max(times.values())
    figures |= {f"wake{number + 1}_us": 1e6 * value for number, value in sorted(times.items())}
    return figures, lines


def main(argv):
    waveform.run("wake", VECTORS, evaluate, argv)


if __name__ == "__main__":
    main(sys.argv)
