#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_channel.py    code and mantissa against input current
# ------------------------------------------------------------------------------
"""Usage: plot_channel.py RUN_FOLDER_OR_DAT OUT.png

Takes channel.dat (the newest one below a folder) from a channel bench run and
plots every sample that the ADC took, marked valid, against the input level of
the frame that it integrated.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure import channel, readout, waveform  # noqa: E402


def newest(place):
    place = pathlib.Path(place)
    if place.is_file():
        return place
    found = sorted(place.rglob("channel.dat"), key=lambda path: path.stat().st_mtime)
    if not found:
        sys.exit(f"error: no channel.dat below {place}")
    return found[-1]


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.strip().split("\n")[0])
    source = newest(argv[1])
    table = waveform.read(str(source), channel.VECTORS)
    taken = readout.samples(table, max(table["v(vddd)"]))
    if not taken:
        sys.exit(f"error: {source} holds no sample")
    currents = [sample.current * 1e6 for sample in taken]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5.5, 4.2), dpi=90)
    top.semilogx(currents, [sample.range for sample in taken], "o", markersize=3)
    top.set_ylabel("range")
    top.set_yticks([1, 2, 3, 4])
    for boundary in readout.BOUNDARIES:
        top.axvline(boundary * 1e6, color="grey", linewidth=0.5)
        bottom.axvline(boundary * 1e6, color="grey", linewidth=0.5)
    bottom.semilogx(currents, [sample.out for sample in taken], "o", markersize=3)
    bottom.set_ylabel("out (V)")
    bottom.set_xlabel("input current (uA)")
    top.set_title("channel bench, extracted splitter core", fontsize=9)
    figure.tight_layout()
    figure.savefig(argv[2])
    print(f"wrote {argv[2]} from {source}")


if __name__ == "__main__":
    main(sys.argv)
