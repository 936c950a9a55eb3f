# ------------------------------------------------------------------------------
# test_range_measure.py    gain and linearity figures on made-up waveforms
# ------------------------------------------------------------------------------

import pytest

import synthetic
from measure import gain, linearity, readout, waveform

GAIN_LEVELS = [0.4183e-6, 1.116e-6, 3.49e-6, 10.62e-6, 32e-6]
LIN_LEVELS = [0.1394e-6, 0.6136e-6, 1.088e-6, 1.691e-6, 2.701e-6, 3.71e-6,
              5.254e-6, 8.282e-6, 11.31e-6, 15.54e-6, 23.27e-6, 31e-6]


def stepped(levels):
    return [(0, levels[0])] + [(4.125e-6 + 2e-6 * (index - 1), amps) for index, amps in enumerate(levels) if index]


def run(module, levels, out, tmp_path):
    columns = synthetic.table(stepped(levels), 4.125e-6 + 2e-6 * (len(levels) - 1) + 3e-6, out=out)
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
        return level + (0.006 if number == 3 and 7e-6 < current < 9e-6 else 0.0)
    result = run(linearity, LIN_LEVELS, bowed, tmp_path)
    # one point of three 6 mV off: the fit leaves two thirds of it, 4 mV or 0.67% of 0.6 V
    assert result["residual3_pct"] == pytest.approx(0.667, abs=0.05)
    assert result["residual_pct"] == result["residual3_pct"]
    assert result["residual1_pct"] < 0.01


def test_range_with_too_few_points_fails(tmp_path):
    with pytest.raises(waveform.BadWaveform):
        run(gain, GAIN_LEVELS[:4], synthetic.ideal_out, tmp_path)


def test_range_with_too_few_points_fails_for_linearity(tmp_path):
    with pytest.raises(waveform.BadWaveform):
        run(linearity, LIN_LEVELS[:8], synthetic.ideal_out, tmp_path)
