# ------------------------------------------------------------------------------
# test_event_measure.py    charge-loss and wake figures on made-up waveforms
# ------------------------------------------------------------------------------

import pytest

import synthetic
from measure import chargeloss, readout, waveform, wake

MEMORY = readout.C_BUS / readout.C_BANK
PULSES = [(0, 0.0), (10.075e-6, 10e-6), (10.175e-6, 0.0), (16.575e-6, 10e-6), (16.675e-6, 0.0)]


def evaluate(module, columns, tmp_path):
    return module.evaluate(waveform.read(synthetic.write(tmp_path / "bench.dat", columns), module.VECTORS))[0]


def shift_held(columns, start, volts):
    """Move range 1's held bank for the read-out frame that starts at start."""
    held = "a" if round((start - synthetic.FIRST) / readout.FRAME) % 2 else "b"
    for index, instant in enumerate(columns["time"]):
        if start <= instant < start + readout.FRAME:
            columns[f"v(xchan.h1{held})"][index] += volts


def test_ideal_bank_swap_loses_nothing(tmp_path):
    result = evaluate(chargeloss, synthetic.table(PULSES, 22.6e-6, memory=MEMORY), tmp_path)
    assert result["loss_pct"] < 0.1
    # 10 uA for 100 ns is 1 pC of input, and the reading agrees with the source
    assert result["inside_fc"] == pytest.approx(1000, rel=0.02)
    assert result["applied_fc"] == pytest.approx(1000, rel=0.02)
    assert result["pulse_charge_pct"] < 0.5


def test_bus_share_counted_once_only_is_read_low(tmp_path):
    # with no bus to carry a share into the next frame, the reading falls short by that share
    result = evaluate(chargeloss, synthetic.table(PULSES, 22.6e-6), tmp_path)
    assert result["pulse_charge_pct"] == pytest.approx(100 * MEMORY, abs=0.1)


def test_charge_dropped_at_the_swap_is_found(tmp_path):
    columns = synthetic.table(PULSES, 22.6e-6, memory=MEMORY)
    # the frame that ends at the straddled swap reads 5% of its half of the pulse short
    shift_held(columns, 16.625e-6, 0.05 * 0.5e-12 * readout.WEIGHTS[0] / readout.C_BANK)
    result = evaluate(chargeloss, columns, tmp_path)
    assert result["loss_pct"] == pytest.approx(2.5, abs=0.2)
    assert result["pulse_charge_pct"] < 0.5


@pytest.mark.parametrize("share", [1.0, -0.5])
def test_pulse_read_twice_or_half_is_found(share, tmp_path):
    columns = synthetic.table(PULSES, 22.6e-6, memory=MEMORY)
    # charge added to, or taken back from, range 1 in the frame after the pulse
    shift_held(columns, 11.625e-6, -share * 1e-12 * readout.WEIGHTS[0] / readout.C_BANK)
    result = evaluate(chargeloss, columns, tmp_path)
    assert result["pulse_charge_pct"] == pytest.approx(100 * abs(share), abs=3)


def test_missing_pulse_fails(tmp_path):
    with pytest.raises(waveform.BadWaveform):
        evaluate(chargeloss, synthetic.table(PULSES[:3], 22.6e-6), tmp_path)


RELEASES = (0.51e-6, 14.01e-6, 20.346e-6)
REQUESTS = (10.1e-6, 19.9e-6)


def wake_table(lag, bump, releases=RELEASES):
    """Zero input; the pedestal is bump volts high for lag seconds after each release."""
    def extra(time):
        def low(instant):
            return any(release < instant and not any(release < request < instant for request in REQUESTS)
                       for release in releases)
        return {"v(vrst)": [readout.V_RESET] * len(time), "v(pd)": [0.0 if low(t) else synthetic.SUPPLY for t in time]}

    columns = synthetic.table([(0, 0.0)], 25.4e-6, hide=2, extra=extra)
    for index, instant in enumerate(columns["time"]):
        if any(release < instant < release + lag for release in releases):
            columns["v(out)"][index] -= bump
    return columns


def test_wake_finds_the_first_settled_sample(tmp_path):
    result = evaluate(wake, wake_table(0, 0), tmp_path)
    assert result["bad_samples"] == 0
    # the synthetic channel's read-outs end at 0.125 us past each whole microsecond:
    # 0.115 us after the second release and 0.779 us after the third
    assert result["wake_us"] == pytest.approx(0.779, abs=0.01)
    assert result["wake2_us"] == pytest.approx(0.115, abs=0.01)
    # the pedestal is 27/40 of 90 nA for 1 us on 1.67 pF, 36.4 mV or 6.06% of 0.6 V
    assert result["pedestal_pct"] == pytest.approx(6.06, abs=0.02)


def test_wake_counts_unsettled_valid_samples_and_waits_for_a_good_one(tmp_path):
    late = evaluate(wake, wake_table(2.5e-6, 0.002), tmp_path)
    # three samples after the second release and two after the third are 2 mV off
    assert late["bad_samples"] == 5
    assert late["wake_us"] == pytest.approx(3.115, abs=0.01)
    assert late["wake3_us"] == pytest.approx(2.779, abs=0.01)


def test_wake_without_a_second_release_fails(tmp_path):
    with pytest.raises(waveform.BadWaveform):
        evaluate(wake, wake_table(0, 0, releases=RELEASES[:1]), tmp_path)


def offset_bank(columns, held_high, volts, until=None):
    """Raise the pedestal of the samples read from one bank by volts, up to until."""
    for index, instant in enumerate(columns["time"]):
        high = columns["v(xchan.bank)"][index] > synthetic.SUPPLY / 2
        if high == held_high and (until is None or any(r < instant < r + until for r in RELEASES)):
            columns["v(out)"][index] -= volts
    return columns


@pytest.mark.parametrize("held_high, sign", [(True, 1), (False, -1)])
def test_wake_takes_each_bank_against_its_own_settled_pedestal(held_high, sign, tmp_path):
    # bank A (bank high) or bank B holds 1.5% more pedestal for good, which is no wake error
    result = evaluate(wake, offset_bank(wake_table(0, 0), held_high, 0.015 * 0.0364), tmp_path)
    assert result["bad_samples"] == 0
    assert result["bank_split_pct"] == pytest.approx(sign * 1.5, abs=0.1)
    assert result["wake_us"] == pytest.approx(0.779, abs=0.01)


@pytest.mark.parametrize("held_high", [True, False])
def test_wake_error_on_one_bank_is_found(held_high, tmp_path):
    # 2% high for 2.5 us after each release, on one bank only
    result = evaluate(wake, offset_bank(wake_table(0, 0), held_high, 0.02 * 0.0364, until=2.5e-6), tmp_path)
    # three samples follow each of the second and third releases within 2.5 us, and
    # one or two of them come from the offset bank
    assert 2 <= result["bad_samples"] <= 4


def test_wake_without_the_bank_signal_fails(tmp_path):
    columns = wake_table(0, 0)
    del columns["v(xchan.bank)"]
    with pytest.raises(waveform.BadWaveform):
        evaluate(wake, columns, tmp_path)
