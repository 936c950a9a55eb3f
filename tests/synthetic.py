# ------------------------------------------------------------------------------
# synthetic.py    made-up channel waveforms with known answers
# ------------------------------------------------------------------------------
"""Writes wrdata-style tables of an ideal channel for the measurement tests."""

from measure import readout

STEP    = 5e-9
FIRST   = 0.625e-6          # first frame boundary
LATE    = 12.5e-9            # steps follow the frame boundaries by this much
SUPPLY  = 1.2
GRAY    = {1: (0, 0), 2: (0, 1), 3: (1, 1), 4: (1, 0)}


def ideal_range(current):
    return readout.expected_range(current)


def ideal_out(current, range_number):
    return readout.nominal_out(current, range_number)


def table(levels, stop, out=ideal_out, pick=ideal_range, hide=2, extra=None, memory=0.0):
    """levels: [(start, amps)], the first at 0. out and pick map the frame's mean input to a sample.

    memory adds that share of the previous frame's drop to every bank, as a range bus would.
    """
    def current(instant):
        value = levels[0][1]
        for start, amps in levels:
            if instant >= start:
                value = amps
        return value

    count = int(round(stop / STEP)) + 1
    time = [index * STEP for index in range(count)]
    amps = [current(instant) for instant in time]
    frames = int((stop - FIRST) / readout.FRAME) + 1
    valid, code0, code1, volts = [0.0] * count, [0.0] * count, [0.0] * count, [readout.V_RESET] * count
    bank = [0.0] * count
    previous = {number: 0.0 for number in (1, 2, 3, 4)}
    banks = {f"v(xchan.h{number}{side})": [readout.V_RESET] * count for number in (1, 2, 3, 4) for side in "ab"}
    for frame in range(1, frames):
        start = FIRST + frame * readout.FRAME
        first, last = (int(round(instant / STEP)) for instant in (start - readout.FRAME, start))
        window = amps[first:last]
        if not window or last >= count:
            continue
        mean = sum(window) / len(window)
        number = pick(mean)
        drops = {other: readout.V_RESET - out(mean, other) for other in (1, 2, 3, 4)}
        reading = {other: readout.V_RESET - drops[other] - memory * previous[other] for other in (1, 2, 3, 4)}
        previous = drops
        level = reading[number]
        high, low = start + 4 * readout.STATE, start + readout.READ_DELAY
        code_from, code_to = start + 3 * readout.STATE, start + 19 * readout.STATE
        held = "a" if frame % 2 else "b"
        for index, instant in enumerate(time):
            if last <= index < last + int(round(readout.FRAME / STEP)):
                bank[index] = SUPPLY * (frame % 2)
                for other in (1, 2, 3, 4):
                    banks[f"v(xchan.h{other}{held})"][index] = max(1.45, reading[other])
            if code_from <= instant < code_to:
                code1[index], code0[index] = (SUPPLY * bit for bit in GRAY[number])
                volts[index] = level
            if high <= instant < low and frame > hide:
                valid[index] = SUPPLY
    columns = {"time": time, "v(out)": volts, "v(valid)": valid, "v(code0)": code0, "v(code1)": code1,
               "i(vsense)": amps, "v(vddd)": [SUPPLY] * count, "v(xchan.bank)": bank,
               "v(cal)": [readout.CAL_CHARGE / readout.C_CAL_TT] * count} | banks
    if extra:
        columns |= extra(time)
    return columns


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return str(path)
