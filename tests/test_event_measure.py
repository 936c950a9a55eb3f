# ------------------------------------------------------------------------------
# test_event_measure.py    charge-loss and wake figures on made-up waveforms
# ------------------------------------------------------------------------------

import pytest

import synthetic
from measure import chargeloss, readout, waveform, wake, wake_long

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


def test_unsettled_early_samples_do_not_move_the_pedestal(tmp_path):
    # the first frames after the release read 20 mV more pedestal, as after a cold start
    columns = synthetic.table(PULSES, 22.6e-6, memory=MEMORY)
    for start in (3.625e-6, 4.625e-6, 5.625e-6):
        shift_held(columns, start, -0.02)
    result = evaluate(chargeloss, columns, tmp_path)
    assert result["pulse_charge_pct"] < 0.5
    assert result["loss_pct"] < 0.1


def test_missing_pulse_fails(tmp_path):
    with pytest.raises(waveform.BadWaveform):
        evaluate(chargeloss, synthetic.table(PULSES[:3], 22.6e-6), tmp_path)


# ==============================================================================
# Wake-up
# ==============================================================================
# Releases, requests and first-frame delays as on the wake bench at t_pu = 1.5 us.

RELEASES = (1.6798e-6, 7.7968e-6, 13.1223e-6)
REQUESTS = (6.4298e-6, 12.5468e-6)
DELAYS   = (0.133e-6, 0.141e-6, 0.128e-6)
STOP     = 23.77e-6
PEDESTAL = 0.0364                       # V, 27/40 of 90 nA for 1 us on 1.67 pF


def wake_result(tmp_path, releases=RELEASES, delays=DELAYS, stop=STOP, **options):
    columns = synthetic.wake_table(releases, REQUESTS, stop, delays, **options)
    return evaluate(wake, columns, tmp_path)


def off_on(release, frame, share, side=None):
    """An offset of one sample, or of every sample of one bank with frame None."""
    return lambda number, which, bank: share if number == release and which == frame or frame is None and bank == side else 0.0


def test_wake_reads_frame_4_of_every_release(tmp_path):
    result = wake_result(tmp_path)
    assert result["bad_samples"] == 0
    # frame 4 is read 4.5 us after the first frame starts
    assert result["wake1_us"] == pytest.approx(4.633, abs=0.006)
    assert result["wake2_us"] == pytest.approx(4.641, abs=0.006)
    assert result["wake3_us"] == pytest.approx(4.628, abs=0.006)
    assert result["wake_us"] == pytest.approx(4.641, abs=0.006)
    assert result["frame_start_ns"] == pytest.approx(141, abs=6)
    assert result["pedestal_pct"] == pytest.approx(100 * PEDESTAL / 0.6, abs=0.005)
    assert result["settled_pedestal_mv"] == pytest.approx(36.4, abs=0.01)


@pytest.mark.parametrize("delays", [(0.145e-6, 0.120e-6, 0.128e-6), (0.128e-6, 0.120e-6, 0.145e-6)])
def test_wake_takes_the_latest_release(delays, tmp_path):
    assert wake_result(tmp_path, delays=delays)["wake_us"] == pytest.approx(4.645, abs=0.004)


@pytest.mark.parametrize("share", [0.02, -0.02])
def test_unsettled_frame_4_is_bad_and_leaves_no_wake_figure(share, tmp_path):
    # the second release reads only frame 4 before its request acts
    result = wake_result(tmp_path, offset=off_on(2, 4, share))
    assert result["bad_samples"] == 1
    assert "wake2_us" not in result and "wake_us" not in result
    assert result["wake1_us"] == pytest.approx(4.633, abs=0.006)


def test_wake_waits_for_the_first_clean_sample(tmp_path):
    # frame 4 of the last release 1.5% high, so frame 5 is its first clean one
    result = wake_result(tmp_path, offset=off_on(3, 4, 0.015))
    assert result["bad_samples"] == 1
    assert result["wake3_us"] == pytest.approx(5.628, abs=0.006)
    assert result["wake_us"] == pytest.approx(5.628, abs=0.006)


def test_frame_4_never_enters_the_settled_pedestal(tmp_path):
    # every release's frame 4 reads 1.2% high; in a mean with the later samples of
    # its bank it would pull the reference up far enough to pass
    result = wake_result(tmp_path, offset=lambda number, frame, side: 0.012 if frame == 4 else 0.0)
    assert result["bad_samples"] == 3
    assert "wake_us" not in result
    assert result["wake3_us"] == pytest.approx(5.628, abs=0.006)


def test_sample_within_one_percent_is_clean(tmp_path):
    result = wake_result(tmp_path, offset=off_on(1, 4, -0.009))
    assert result["bad_samples"] == 0
    assert result["wake_us"] == pytest.approx(4.641, abs=0.006)


def test_sample_outside_range_1_is_bad(tmp_path):
    result = wake_result(tmp_path, ranges=lambda number, frame: 2 if number == 1 else 1)
    assert result["bad_samples"] == 1
    assert "wake_us" not in result


@pytest.mark.parametrize("side, sign", [("A", 1), ("B", -1)])
def test_each_bank_has_its_own_settled_pedestal(side, sign, tmp_path):
    # one bank holds 1.5% more pedestal for good, which is no wake error
    result = wake_result(tmp_path, offset=off_on(None, None, 0.015, side))
    assert result["bad_samples"] == 0
    assert result["bank_split_pct"] == pytest.approx(sign * 1.5, abs=0.05)


@pytest.mark.parametrize("side", ["A", "B"])
def test_reference_spread_is_the_wider_bank(side, tmp_path):
    # frame 9 is read from bank A and frame 10 from bank B
    frame = 9 if side == "A" else 10
    result = wake_result(tmp_path, offset=off_on(3, frame, 0.006))
    # 0.6% on one of three samples moves their mean by 0.2%
    assert result["reference_spread_pct"] == pytest.approx(0.6 / 1.002, abs=0.01)
    assert result["bad_samples"] == 0


def test_wake_with_two_releases_fails(tmp_path):
    with pytest.raises(waveform.BadWaveform):
        wake_result(tmp_path, releases=RELEASES[:2], delays=DELAYS[:2], stop=13e-6)


def test_wake_with_a_short_reference_fails(tmp_path):
    # the last release reads only up to frame 8, two samples a bank from 5 us
    with pytest.raises(waveform.BadWaveform):
        wake_result(tmp_path, stop=21.8e-6)


@pytest.mark.parametrize("column", ["v(xchan.bank)", "v(xchan.rst_n)", "v(vrst)"])
def test_wake_without_a_column_fails(column, tmp_path):
    columns = synthetic.wake_table(RELEASES, REQUESTS, STOP, DELAYS)
    del columns[column]
    with pytest.raises(waveform.BadWaveform):
        evaluate(wake, columns, tmp_path)


def test_wake_with_a_garbled_line_fails(tmp_path):
    path = synthetic.write(tmp_path / "bench.dat", synthetic.wake_table(RELEASES, REQUESTS, STOP, DELAYS))
    lines = open(path).read().splitlines()
    lines[2000] = lines[2000].replace("e", "x", 1)
    open(path, "w").write("\n".join(lines) + "\n")
    with pytest.raises(waveform.BadWaveform):
        waveform.read(path, wake.VECTORS)


# ==============================================================================
# Wake-up after a long power-down
# ==============================================================================
# One release from the operating point, as on the wake_long bench.

LONG_RELEASE = (0.4923e-6,)
LONG_STOP    = 13.14e-6


def long_result(tmp_path, **options):
    columns = synthetic.wake_table(LONG_RELEASE, (), LONG_STOP, (0.141e-6,), **options)
    return evaluate(wake_long, columns, tmp_path)


def test_long_release_reads_frame_4(tmp_path):
    result = long_result(tmp_path)
    assert result["bad_samples"] == 0
    assert result["wake_us"] == pytest.approx(4.641, abs=0.006)
    assert result["settled_pedestal_mv"] == pytest.approx(36.4, abs=0.01)


@pytest.mark.parametrize("share", [0.144, -0.144])
def test_long_release_far_off_in_frame_4_waits_for_frame_5(share, tmp_path):
    result = long_result(tmp_path, offset=off_on(1, 4, share))
    assert result["bad_samples"] == 1
    assert result["wake_us"] == pytest.approx(5.641, abs=0.006)


def test_long_release_with_an_early_frame_marked_valid_is_bad(tmp_path):
    # frames 4 to 6 off by 1.1%, so the first clean sample is frame 7
    result = long_result(tmp_path, offset=lambda number, frame, side: 0.011 if frame in (4, 5, 6) else 0.0)
    assert result["bad_samples"] == 3
    assert result["wake_us"] == pytest.approx(7.641, abs=0.006)


def test_long_release_read_as_three_fails(tmp_path):
    columns = synthetic.wake_table(LONG_RELEASE, (), LONG_STOP, (0.141e-6,))
    with pytest.raises(waveform.BadWaveform):
        evaluate(wake, columns, tmp_path)


def test_three_releases_read_as_one_fails(tmp_path):
    with pytest.raises(waveform.BadWaveform):
        evaluate(wake_long, synthetic.wake_table(RELEASES, REQUESTS, STOP, DELAYS), tmp_path)


def test_long_release_cut_short_fails(tmp_path):
    # ends after frame 10, two samples a bank from 7 us
    columns = synthetic.wake_table(LONG_RELEASE, (), 11.2e-6, (0.141e-6,))
    with pytest.raises(waveform.BadWaveform):
        evaluate(wake_long, columns, tmp_path)
