# ------------------------------------------------------------------------------
# test_core_measure.py    splitter core shares on made-up sweeps
# ------------------------------------------------------------------------------

import math

import pytest

from measure import core, waveform

HEADER = "v-sweep i(vin) i(vb1) i(vb2) i(vb3) i(vb4)"


def sweep(scale=(1, 1, 1, 1), offset=(0, 0, 0, 0), sign=-1, start=0.40, stop=1.40, step=1e-3):
    """Rows of an exponential emitter current split 27:9:3:1, each range scaled and offset."""
    rows = []
    for index in range(int(round((stop - start) / step)) + 1):
        base = start + index * step
        emitter = 1e-14 * math.exp((base - 0.30) / 0.045)
        buses = [sign * (weight * emitter * 0.998 * factor + extra)
                 for weight, factor, extra in zip(core.WEIGHTS, scale, offset)]
        rows.append([base, emitter, *buses])
    return rows


def write(path, rows, header=HEADER):
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" if isinstance(value, float) else str(value) for value in row) + "\n")
    return str(path)


def figure(tmp_path, rows, header=HEADER):
    return core.evaluate(core.read(write(tmp_path / "core.dat", rows, header)))[0]["split_error_pct"]


def test_exact_split_gives_no_error(tmp_path):
    assert figure(tmp_path, sweep()) < 1e-3


def test_range_four_two_percent_high(tmp_path):
    # 1.02 / (1 + 0.02 / 40) - 1 = 1.949%; a factor of 2 or a swapped sign lands far off
    assert figure(tmp_path, sweep(scale=(1, 1, 1, 1.02))) == pytest.approx(1.949, abs=0.005)


def test_range_one_low_pulls_the_others_up(tmp_path):
    # the sum falls to 1 - 0.675 x 0.01, so range 1 reads -0.327% and the others +0.680%
    assert figure(tmp_path, sweep(scale=(0.99, 1, 1, 1))) == pytest.approx(0.680, abs=0.005)


@pytest.mark.parametrize("scale, worst", [((1.01, 1, 1, 0.97), 3.579), ((0.97, 1, 1, 1.01), 3.061)])
def test_worst_range_is_taken_in_either_order(tmp_path, scale, worst):
    # sums of 1.006 and 0.980: range 4 reads -3.579% against +0.398% for range 1,
    # then +3.061% against -1.020%
    assert figure(tmp_path, sweep(scale=scale)) == pytest.approx(worst, abs=0.005)


def test_equal_leakage_on_every_bus_shows_at_the_lowest_current(tmp_path):
    # 0.2 nA on each bus at 30 nA: range 4 carries 0.7485 + 0.2 nA of 29.94 + 0.8 nA
    expected = 100 * ((0.7485 + 0.2) / ((29.94 + 0.8) / 40) - 1)
    assert figure(tmp_path, sweep(offset=(0.2e-9,) * 4)) == pytest.approx(expected, abs=0.02)


def test_coarse_sweep_is_interpolated(tmp_path):
    assert figure(tmp_path, sweep(step=20e-3)) < 1e-3


def test_missing_file_fails():
    with pytest.raises(waveform.BadWaveform):
        core.read("no/such/core.dat")


def test_missing_bus_column_fails(tmp_path):
    rows = [row[:5] for row in sweep()]
    with pytest.raises(waveform.BadWaveform):
        figure(tmp_path, rows, header="v-sweep i(vin) i(vb1) i(vb2) i(vb3)")


def test_garbled_value_fails(tmp_path):
    rows = sweep()
    rows[400][3] = "1.2e-0x"
    with pytest.raises(waveform.BadWaveform):
        figure(tmp_path, rows)


def test_short_row_fails(tmp_path):
    rows = sweep()
    rows[400] = rows[400][:4]
    with pytest.raises(waveform.BadWaveform):
        figure(tmp_path, rows)


def test_sweep_that_stops_short_of_full_scale_fails(tmp_path):
    with pytest.raises(waveform.BadWaveform):
        figure(tmp_path, sweep(stop=1.20))


def test_emitter_current_that_falls_back_fails(tmp_path):
    rows = sweep()
    rows[600][1] = rows[598][1]
    with pytest.raises(waveform.BadWaveform):
        figure(tmp_path, rows)


def test_bus_currents_of_the_wrong_sign_fail(tmp_path):
    with pytest.raises(waveform.BadWaveform):
        figure(tmp_path, sweep(sign=1))


def test_main_prints_the_figure(tmp_path, capsys):
    core.main(["core", write(tmp_path / "core.dat", sweep(scale=(1, 1, 1, 1.02)))])
    printed = capsys.readouterr().out.splitlines()
    assert len([line for line in printed if line.startswith("*")]) == 4
    assert printed[-1].startswith("split_error_pct = 1.94")


def test_main_exits_on_bad_input(tmp_path):
    with pytest.raises(SystemExit) as stop:
        core.main(["core", str(tmp_path / "none.dat")])
    assert stop.value.code == 1
