# ------------------------------------------------------------------------------
# test_event_measure.py    charge-loss and wake figures on made-up waveforms
# ------------------------------------------------------------------------------

import pytest

import synthetic
from measure import chargeloss, readout, waveform, wake

PULSES = [(0, 0.0), (4.075e-6, 10e-6), (4.175e-6, 0.0), (10.575e-6, 10e-6), (10.675e-6, 0.0)]


def evaluate(module, columns, tmp_path):
    return module.evaluate(waveform.read(synthetic.write(tmp_path / "bench.dat", columns), module.VECTORS))[0]


def test_ideal_bank_swap_loses_nothing(tmp_path):
    result = evaluate(chargeloss, synthetic.table(PULSES, 16.6e-6), tmp_path)
    assert result["loss_pct"] < 0.1
    # 10 uA for 100 ns is 1 pC of input
    assert result["inside_fc"] == pytest.approx(1000, rel=0.02)


def test_charge_dropped_at_the_swap_is_found(tmp_path):
    columns = synthetic.table(PULSES, 16.6e-6)
    # the frame that ends at the straddled swap reads 5% of its pulse charge short
    share = 0.05 * 0.5e-12 * readout.WEIGHTS[0] / readout.C_BANK
    for index, instant in enumerate(columns["time"]):
        if 11.625e-6 + 3 * readout.STATE <= instant < 12.625e-6 + 3 * readout.STATE:
            columns["v(out)"][index] += share
    result = evaluate(chargeloss, columns, tmp_path)
    assert result["loss_pct"] == pytest.approx(2.5, abs=0.2)


def test_missing_pulse_fails(tmp_path):
    with pytest.raises(waveform.BadWaveform):
        evaluate(chargeloss, synthetic.table(PULSES[:3], 16.6e-6), tmp_path)


def wake_table(lag, bump):
    """Zero input, releases at 1.01 us and 16.54 us; the pedestal is bump volts high for lag seconds."""
    releases = (1.01e-6, 16.541e-6)

    def extra(time):
        pd = [0.0 if releases[0] < t < 14e-6 or t > releases[1] else synthetic.SUPPLY for t in time]
        return {"v(vrst)": [readout.V_RESET] * len(time), "v(pd)": pd}

    columns = synthetic.table([(0, 0.0)], 22e-6, hide=2, extra=extra)
    for index, instant in enumerate(columns["time"]):
        if any(release < instant < release + lag for release in releases):
            columns["v(out)"][index] -= bump
    return columns


def test_wake_finds_the_first_settled_sample(tmp_path):
    result = evaluate(wake, wake_table(0, 0), tmp_path)
    assert result["bad_samples"] == 0
    # the synthetic channel marks its fourth read-out valid, 3.5 us after 1.01 us, so below 4 us
    assert 2.5 < result["wake_us"] < 4.0


def test_wake_counts_unsettled_valid_samples_and_waits_for_a_good_one(tmp_path):
    quiet = evaluate(wake, wake_table(0, 0), tmp_path)
    late = evaluate(wake, wake_table(4.8e-6, 0.002), tmp_path)
    assert late["bad_samples"] >= 2
    assert late["wake_us"] == pytest.approx(quiet["wake_us"] + 2.0, abs=0.05)


def test_wake_without_release_fails(tmp_path):
    columns = wake_table(0, 0)
    columns["v(pd)"] = [synthetic.SUPPLY] * len(columns["time"])
    with pytest.raises(waveform.BadWaveform):
        evaluate(wake, columns, tmp_path)
