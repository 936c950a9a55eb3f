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


def wake_table(releases, requests, stop, delays, settled=(0.0364, 0.0364), offset=None, ranges=None):
    """Zero input, pd released at each release and requested again at each request.

    Each release starts its first frame after its delay, runs until the end of
    the frame in which its request comes, and marks frames 4 on valid. The
    sample of frame k (counted from 1) after release n (from 1), read from bank
    A or B, holds settled[0 or 1] times 1 + offset(n, k, side) of pedestal and
    reads range ranges(n, k).
    """
    offset = offset or (lambda number, frame, side: 0.0)
    ranges = ranges or (lambda number, frame: 1)
    count = int(round(stop / STEP)) + 1
    time = [index * STEP for index in range(count)]
    columns = {name: [0.0] * count for name in ("v(valid)", "v(code0)", "v(code1)", "v(xchan.bank)",
                                                "v(xchan.pre)", "v(xchan.rst_n)", "v(pd)")}
    volts = [readout.V_RESET] * count

    def fill(name, start, end, value):
        for index in range(max(0, int(round(start / STEP))), min(count, int(round(end / STEP)))):
            columns[name][index] = value

    fill("v(pd)", 0, stop + STEP, SUPPLY)
    bounds = list(releases[1:]) + [stop]
    for number, (release, delay) in enumerate(zip(releases, delays), start=1):
        request = next((instant for instant in requests if release < instant < bounds[number - 1]), None)
        fill("v(pd)", release, request if request else stop + STEP, 0.0)
        first = release + delay
        frame = 0
        while first + (frame + 1) * readout.FRAME <= stop + readout.FRAME:
            start = first + frame * readout.FRAME
            if request and start > request:
                break
            fill("v(xchan.rst_n)", release + 30e-9, start + readout.FRAME, SUPPLY)
            fill("v(xchan.pre)", start, start + 3 * readout.STATE, SUPPLY)
            if frame % 2:
                fill("v(xchan.bank)", start, start + readout.FRAME, SUPPLY)
            if frame >= 1:
                side = "A" if frame % 2 else "B"
                level = settled["AB".index(side)] * (1 + offset(number, frame, side))
                bits = GRAY[ranges(number, frame)]
                for index in range(int(round((start + 3 * readout.STATE) / STEP)), min(count, int(round((start + readout.FRAME) / STEP)))):
                    volts[index] = readout.V_RESET - level
                fill("v(code1)", start + 3 * readout.STATE, start + readout.FRAME, SUPPLY * bits[0])
                fill("v(code0)", start + 3 * readout.STATE, start + readout.FRAME, SUPPLY * bits[1])
            if frame >= 4:
                fill("v(valid)", start + 4 * readout.STATE, start + readout.READ_DELAY, SUPPLY)
            frame += 1
    return {"time": time, "v(out)": volts, **{name: columns[name] for name in ("v(valid)", "v(code0)", "v(code1)")},
            "i(vsense)": [0.0] * count, "v(vddd)": [SUPPLY] * count, "v(vrst)": [readout.V_RESET] * count,
            "v(pd)": columns["v(pd)"], "v(xchan.bank)": columns["v(xchan.bank)"],
            "v(xchan.rst_n)": columns["v(xchan.rst_n)"], "v(xchan.pre)": columns["v(xchan.pre)"]}
