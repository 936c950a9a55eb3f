# ------------------------------------------------------------------------------
# waveform.py    reading ngspice wrdata files
# ------------------------------------------------------------------------------
"""Tables written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""

import math
import os
import sys


class BadWaveform(Exception):
    """The file is missing, empty or garbled, so no figure can be made."""


def columns(path, wanted):
    """{name: list of floats} for each wanted column, in file order."""
    if not os.path.exists(path):
        raise BadWaveform(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise BadWaveform(f"{path}: empty file")
        names = [name.lower() for name in header]
        missing = [name for name in wanted if name.lower() not in names]
        if missing:
            raise BadWaveform(f"{path}: no column {', '.join(missing)} (columns: {' '.join(header)})")
        found = {name: [] for name in names}
        for number, line in enumerate(handle, start=2):
            words = line.split()
            if not words:
                continue
            if len(words) != len(names):
                raise BadWaveform(f"{path}:{number}: {len(words)} values for {len(names)} columns")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise BadWaveform(f"{path}:{number}: not a number in '{line.strip()}'") from None
            if not all(math.isfinite(value) for value in values):
                raise BadWaveform(f"{path}:{number}: value not finite")
            for name, value in zip(names, values):
                found[name].append(value)
    if len(found[names[0]]) < 2:
        raise BadWaveform(f"{path}: fewer than two rows")
    return {name: found[name.lower()] for name in wanted}


def read(path, wanted):
    """{name: list of floats} for time and each wanted vector, in file order."""
    table = columns(path, ["time", *wanted])
    time = table["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise BadWaveform(f"{path}: time runs backwards")
    return table


def value_at(time, values, instant):
    """Linear interpolation of a vector at one instant inside the record."""
    if not time[0] <= instant <= time[-1]:
        raise BadWaveform(f"instant {instant:.4g} s lies outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span <= 0:
        return values[low]
    share = (instant - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def crossings(time, values, level, rising):
    """Instants where the vector crosses level in one direction."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def mean_over(time, values, start, stop):
    """Time average of a vector between two instants (trapezoids)."""
    if not time[0] <= start < stop <= time[-1]:
        raise BadWaveform(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(time, values, stop)))
    area = sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(points, points[1:]))
    return area / (stop - start)


def fail(message):
    """Report a figure that can't be made, and stop with an error."""
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def run(name, vectors, evaluate, argv, reader=read):
    """Read NAME.dat (or the file named on the command line), print the lines and figures.

    reader is read for a transient and columns for a sweep, which has no time.
    """
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{name}.dat")
    try:
        figures, lines = evaluate(reader(path, vectors))
    except BadWaveform as error:
        fail(str(error))
    print("\n".join(lines))
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
