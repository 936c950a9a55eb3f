# ------------------------------------------------------------------------------
# test_channel_measure.py    channel and codes figures on made-up waveforms
# ------------------------------------------------------------------------------

import subprocess
import sys

import pytest

import synthetic
from measure import channel, codes, readout, waveform

LATE = synthetic.LATE
LEVELS = [(0, 30e-9), (3.625e-6 + LATE, 1.036e-6), (4.625e-6 + LATE, 5.772e-6), (5.625e-6 + LATE, 36e-6),
          (7.625e-6 + LATE, 30e-9), (9.625e-6 + LATE, 17.29e-6)]
STOP = 11.6e-6
MEMORY = 0.05


def figures(columns, module=channel, tmp_path=None):
    return module.evaluate(waveform.read(synthetic.write(tmp_path / "bench.dat", columns), module.VECTORS))[0]


def test_ideal_channel_has_no_error(tmp_path):
    result = figures(synthetic.table(LEVELS, STOP), tmp_path=tmp_path)
    assert result["errors"] == 0
    # 36 uA is held for two frames
    assert result["samples"] == len(LEVELS) + 1
    # each frame takes in 12.5 ns of the level before: 1.25% of the 30 uA step
    # into 36 uA is about 1.1% of range 4's full scale
    assert result["worst_mantissa_pct"] < 1.5


def test_wrong_code_is_counted(tmp_path):
    def pick(current):
        return 4 if 5e-6 < current < 6e-6 else readout.expected_range(current)
    result = figures(synthetic.table(LEVELS, STOP, pick=pick), tmp_path=tmp_path)
    assert result["errors"] == 1


def test_mantissa_off_by_a_fifth_is_counted_and_a_tenth_is_not(tmp_path):
    def far(current, number):
        return readout.nominal_out(current, number) + (0.20 if 1e-6 < current < 1.1e-6 else 0.10 if current > 30e-6 else 0) * readout.FULL_SCALE
    result = figures(synthetic.table(LEVELS, STOP, out=far), tmp_path=tmp_path)
    assert result["errors"] == 1
    assert 19 < result["worst_mantissa_pct"] < 22


def test_slow_recovery_after_full_scale_fall_is_counted(tmp_path):
    # 2% of full scale low at 30 nA after the fall: inside 15% of nominal, outside 1% of settled
    columns = synthetic.table(LEVELS, STOP)
    for index, instant in enumerate(columns["time"]):
        if instant > LEVELS[4][0] + 1.5e-6 and columns["v(out)"][index] > 2.3:
            columns["v(out)"][index] -= 0.02 * readout.FULL_SCALE
    result = figures(columns, tmp_path=tmp_path)
    assert result["errors"] >= 1
    assert result["worst_mantissa_pct"] == pytest.approx(2.0, abs=0.3)


def test_unsettled_first_samples_do_not_move_the_settled_reading(tmp_path):
    # a first level four samples long, whose first two read 3% of full scale high,
    # as after a cold start; the recovery after the fall is judged against the last two
    levels = [(0, 30e-9)] + [(start + 3e-6, amps) for start, amps in LEVELS[1:]]
    columns = synthetic.table(levels, STOP + 3e-6)
    for index, instant in enumerate(columns["time"]):
        if synthetic.FIRST + 3e-6 <= instant < synthetic.FIRST + 5e-6 + 3 * readout.STATE:
            columns["v(out)"][index] += 0.03 * readout.FULL_SCALE
    result = figures(columns, tmp_path=tmp_path)
    assert result["errors"] == 0
    assert result["worst_mantissa_pct"] == pytest.approx(3.0, abs=0.3)


def test_channel_that_never_marks_valid_fails(tmp_path):
    with pytest.raises(waveform.BadWaveform):
        figures(synthetic.table(LEVELS, STOP, hide=99), tmp_path=tmp_path)


def test_memory_of_the_first_frame_after_the_largest_rise_and_fall(tmp_path):
    ideal = figures(synthetic.table(LEVELS, STOP), tmp_path=tmp_path)
    assert abs(ideal["memory_rise_pct"]) < 0.3
    assert abs(ideal["memory_fall_pct"]) < 0.3
    # a bus that keeps 5% of the previous drop: the first 36 uA frame after
    # 5.77 uA reads 5% of the 0.45 V difference in range 4's drop high, about
    # +3.8% of full scale, and the first 30 nA frame after 36 uA reads 5% of
    # range 1's drop at 36 uA low, which the made-up bus does not clamp
    result = figures(synthetic.table(LEVELS, STOP, memory=MEMORY), tmp_path=tmp_path)
    rise = MEMORY * (readout.nominal_out(5.772e-6, 4) - readout.nominal_out(36e-6, 4))
    fall = MEMORY * (readout.nominal_out(30e-9, 1) - readout.nominal_out(36e-6, 1))
    assert result["memory_rise_pct"] == pytest.approx(100 * rise / readout.FULL_SCALE, rel=0.1)
    assert result["memory_fall_pct"] == pytest.approx(-100 * fall / readout.FULL_SCALE, rel=0.1)


def test_memory_needs_a_settled_reading_at_the_new_level(tmp_path):
    levels = LEVELS[:4] + [(6.625e-6 + LATE, 30e-9), (8.625e-6 + LATE, 17.29e-6)]
    with pytest.raises(waveform.BadWaveform):
        figures(synthetic.table(levels, 10.6e-6), tmp_path=tmp_path)


def test_overload_must_read_range_four_beyond_the_top_sample(tmp_path):
    levels = LEVELS + [(10.625e-6 + LATE, 36e-6), (11.625e-6 + LATE, 45e-6)]
    assert figures(synthetic.table(levels, 13.6e-6), tmp_path=tmp_path)["errors"] == 0
    def third(current):
        return 3 if current > 40e-6 else readout.expected_range(current)
    assert figures(synthetic.table(levels, 13.6e-6, pick=third), tmp_path=tmp_path)["errors"] == 1
    def short(current, number):
        # an overload that reads less swing than 36 uA, though inside 15% of nominal
        return readout.nominal_out(min(current, 30e-6), number)
    assert figures(synthetic.table(levels, 13.6e-6, out=short), tmp_path=tmp_path)["errors"] == 1


def test_transfer_follows_the_corner_capacitance(tmp_path):
    small = readout.C_BANK - 0.1 * readout.C_CAL_TT
    def corner(current, number):
        return readout.nominal_out(current, number, small)
    columns = synthetic.table(LEVELS, STOP, out=corner)
    columns["v(cal)"] = [readout.CAL_CHARGE / (0.9 * readout.C_CAL_TT)] * len(columns["time"])
    result = figures(columns, tmp_path=tmp_path)
    assert result["bank_pf"] == pytest.approx(small * 1e12, rel=1e-4)
    assert result["worst_mantissa_pct"] < 1.5
    # judged at the typical capacitance instead, the 36 uA sample is off by about 10% of its drop
    columns["v(cal)"] = [readout.CAL_CHARGE / readout.C_CAL_TT] * len(columns["time"])
    assert 5 < figures(columns, tmp_path=tmp_path)["worst_mantissa_pct"] < 12


def test_missing_calibration_column_fails(tmp_path):
    columns = synthetic.table(LEVELS, STOP)
    del columns["v(cal)"]
    with pytest.raises(waveform.BadWaveform):
        figures(columns, tmp_path=tmp_path)


def test_codes_pass_either_neighbour_near_a_boundary(tmp_path):
    levels = [(0, 30e-9), (4.125e-6, 1.434e-6), (6.125e-6, 5.203e-6)]
    def low(current):
        return 1 if current < 2e-6 else readout.expected_range(current)
    assert figures(synthetic.table(levels, 9.6e-6, pick=low), codes, tmp_path)["errors"] == 0
    def high(current):
        return 2 if current < 2e-6 else readout.expected_range(current)
    assert figures(synthetic.table(levels, 9.6e-6, pick=high), codes, tmp_path)["errors"] == 1


def test_garbled_and_missing_files_fail(tmp_path):
    path = tmp_path / "channel.dat"
    for text in ("", "time v(out)\n0 1\n1 2\n", "time v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd)\n0 1 2 3 x 5 6\n"):
        path.write_text(text)
        done = subprocess.run([sys.executable, "-m", "measure.channel", str(path)], capture_output=True, text=True)
        assert done.returncode != 0
        assert "error" in done.stderr
    done = subprocess.run([sys.executable, "-m", "measure.channel", str(tmp_path / "none.dat")], capture_output=True, text=True)
    assert done.returncode != 0


def test_logic_level_between_rails_is_refused():
    with pytest.raises(waveform.BadWaveform):
        readout.logic(0.6, 1.2)
