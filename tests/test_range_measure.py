# ------------------------------------------------------------------------------
# test_range_measure.py    gain and linearity figures on made-up waveforms
# ------------------------------------------------------------------------------

import pytest

import synthetic
from measure import gain, linearity, readout, waveform

GAIN_LEVELS = [0.444e-6, 0.814e-6, 1.184e-6, 2.442e-6, 3.7e-6, 7.3e-6, 10.9e-6, 22e-6, 33.1e-6]
LIN_LEVELS = [30e-9, 0.2608e-6, 0.4916e-6, 0.7224e-6, 0.9532e-6, 1.184e-6,
              1.3542e-6, 1.776e-6, 2.1978e-6, 2.6196e-6, 3.0414e-6, 3.4632e-6,
              4.0e-6, 5.328e-6, 6.656e-6, 7.984e-6, 9.312e-6, 10.64e-6,
              10.95e-6, 15.96e-6, 20.97e-6, 25.98e-6, 30.99e-6, 36e-6]


def stepped(levels, first=2):
    """One frame a level from frame `first` on, stepped at the frame boundaries."""
    return [(0, levels[0])] + [(synthetic.FIRST + synthetic.LATE + (first + index - 1) * 1e-6, amps) for index, amps in enumerate(levels) if index]


def run(module, levels, out, tmp_path, memory=0.0):
    columns = synthetic.table(stepped(levels), synthetic.FIRST + (len(levels) + 2) * 1e-6, out=out, memory=memory)
    return module.evaluate(waveform.read(synthetic.write(tmp_path / "bench.dat", columns), module.VECTORS))[0]


def scaled(which, factor):
    def out(current, number):
        drop = readout.V_RESET - readout.nominal_out(current, number)
        return readout.V_RESET - drop * (factor if number == which else 1)
    return out


def test_equal_gains_give_no_error(tmp_path):
    result = run(gain, GAIN_LEVELS, synthetic.ideal_out, tmp_path)
    assert result["error_pct"] < 0.05
    assert result["gain1_v_per_ua"] == pytest.approx(27 / 40 * 1e-6 / readout.C_BANK * 1e-6 / (27 / 40), rel=0.01)


@pytest.mark.parametrize("which", [1, 4])
def test_one_range_three_percent_high_is_found_either_end(which, tmp_path):
    result = run(gain, GAIN_LEVELS, scaled(which, 1.03), tmp_path)
    # mean of 1, 1, 1, 1.03 is 1.0075, so the scaled range stands 2.23% above it
    assert result["error_pct"] == pytest.approx(2.233, abs=0.05)
    assert result[f"error{which}_pct"] == pytest.approx(2.233, abs=0.05)


def test_low_range_gives_negative_error_of_its_own(tmp_path):
    result = run(gain, GAIN_LEVELS, scaled(2, 0.97), tmp_path)
    assert result["error2_pct"] == pytest.approx(-2.267, abs=0.05)
    assert result["error_pct"] == pytest.approx(2.267, abs=0.05)


def test_straight_ranges_have_no_residual(tmp_path):
    result = run(linearity, LIN_LEVELS, synthetic.ideal_out, tmp_path)
    assert result["residual_pct"] < 0.01


def test_bow_in_range_three_is_found(tmp_path):
    def bowed(current, number):
        level = readout.nominal_out(current, number)
        return level + (0.006 if number == 3 and 7.5e-6 < current < 8.5e-6 else 0.0)
    result = run(linearity, LIN_LEVELS, bowed, tmp_path)
    # the middle point of five 6 mV off: the fit leaves four fifths of it, 4.8 mV or 0.8% of 0.6 V
    assert result["residual3_pct"] == pytest.approx(0.8, abs=0.05)
    assert result["residual_pct"] == result["residual3_pct"]
    assert result["residual1_pct"] < 0.01


def test_equal_bus_memory_moves_no_gain_ratio_and_no_residual(tmp_path):
    assert run(gain, GAIN_LEVELS, synthetic.ideal_out, tmp_path, memory=0.02)["error_pct"] < 0.05
    assert run(linearity, LIN_LEVELS, synthetic.ideal_out, tmp_path, memory=0.02)["residual_pct"] < 0.01


def test_full_scale_current_of_each_range(tmp_path):
    result = run(gain, GAIN_LEVELS, synthetic.ideal_out, tmp_path)
    # C (vrst - vthr) / (weight x 1 us) less the 90 nA pedestal; each frame also takes
    # in 12.5 ns of the level before, which moves the line by about 0.4%
    for number, top in ((1, 1.3944), (2, 4.3633), (3, 13.270), (4, 39.99)):
        assert result[f"full_scale{number}_ua"] == pytest.approx(top, rel=0.01)


def test_range_with_too_few_points_fails(tmp_path):
    with pytest.raises(waveform.BadWaveform):
        run(gain, GAIN_LEVELS[:8], synthetic.ideal_out, tmp_path)


def test_unequal_steps_are_refused_for_gain(tmp_path):
    levels = list(GAIN_LEVELS)
    levels[1] = 0.70e-6
    with pytest.raises(waveform.BadWaveform):
        run(gain, levels, synthetic.ideal_out, tmp_path)


def test_range_with_too_few_points_fails_for_linearity(tmp_path):
    with pytest.raises(waveform.BadWaveform):
        run(linearity, LIN_LEVELS[:11], synthetic.ideal_out, tmp_path)
