import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import post  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_output(folder, name, amplitude_of_t, stop, extra=None):
    time = np.arange(0, stop + 1e-9, 2e-9)
    differential = amplitude_of_t(time) * np.sin(2 * np.pi * 10e6 * time)
    columns = {"v(outp)": 0.8 + differential / 2, "v(outn)": 0.8 - differential / 2}
    columns.update(extra(time) if extra else {})
    header = "time " + " ".join(columns)
    table = np.column_stack([time] + list(columns.values()))
    np.savetxt(folder / name, table, header=header, comments=" ")


def acquisition(final_db, start_db=8.0, rate_db_per_us=4.0):
    """Level falling from start_db at the attack rate and then standing at final_db."""
    def amplitude(t):
        level = np.maximum(start_db - rate_db_per_us * t / 1e-6, final_db)
        return 0.150 * 10 ** (level / 20)
    return amplitude


def test_regulation_reads_level_both_signs(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_AMP_MV", "5")
    write_output(tmp_path, "regulation.dat", acquisition(1.2), post.STOP["regulation"])
    figures = post.regulation(tmp_path)
    assert figures["error_db"] == pytest.approx(1.2, abs=0.02)
    assert figures["level_db"] == pytest.approx(1.2, abs=0.02)
    write_output(tmp_path, "regulation.dat", acquisition(-1.2), post.STOP["regulation"])
    assert post.regulation(tmp_path)["level_db"] == pytest.approx(-1.2, abs=0.02)


def test_regulation_refuses_a_moving_level(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_AMP_MV", "5")
    write_output(tmp_path, "regulation.dat", lambda t: 0.150 * 10 ** ((6 - 0.05 * t / 1e-6) / 20), post.STOP["regulation"])
    with pytest.raises(MeasureError):
        post.regulation(tmp_path)


def test_regulation_refuses_a_slow_creep_from_below(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_AMP_MV", "5")
    # the first cut's slow_hot case: -1.75 dB climbing at 0.009 dB/us
    write_output(tmp_path, "regulation.dat", lambda t: 0.150 * 10 ** ((-1.75 + 0.009 * t / 1e-6) / 20), post.STOP["regulation"])
    with pytest.raises(MeasureError, match="still moving"):
        post.regulation(tmp_path)


def test_regulation_refuses_a_level_that_never_stood_above(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_AMP_MV", "5")
    write_output(tmp_path, "regulation.dat", acquisition(-1.0, start_db=1.5), post.STOP["regulation"])
    with pytest.raises(MeasureError, match="above its final value"):
        post.regulation(tmp_path)


def test_regulation_refuses_a_short_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_AMP_MV", "5")
    write_output(tmp_path, "regulation.dat", acquisition(0.5), post.STOP["regulation"] - 2e-6)
    with pytest.raises(MeasureError, match="record ends"):
        post.regulation(tmp_path)


@pytest.mark.parametrize("amplitude, stop", [("0.5", 26e-6), ("0.2", 26e-6), ("1", 20e-6), ("50", 20e-6)])
def test_regulation_run_length_follows_the_amplitude(tmp_path, monkeypatch, amplitude, stop):
    monkeypatch.setenv("SIGNOFF_AMP_MV", amplitude)
    assert post.regulation_stop(float(amplitude)) == pytest.approx(stop)
    write_output(tmp_path, "regulation.dat", acquisition(0.5), stop)
    assert post.regulation(tmp_path)["level_db"] == pytest.approx(0.5, abs=0.02)


def test_regulation_below_1_mv_refuses_the_short_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_AMP_MV", "0.5")
    write_output(tmp_path, "regulation.dat", acquisition(0.5), post.STOP["regulation"])
    with pytest.raises(MeasureError, match="record ends"):
        post.regulation(tmp_path)


def slow_approach(final_db, tail_db=2.0, tau_us=8.0):
    """Attack from 8 dB above final_db, then a tail of tail_db that decays with tau_us."""
    def amplitude(t):
        level = final_db + tail_db * np.exp(-t / (tau_us * 1e-6)) + np.maximum(6.0 - 4.0 * t / 1e-6, 0.0)
        return 0.150 * 10 ** (level / 20)
    return amplitude


def test_regulation_longer_run_reads_a_slow_tail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_AMP_MV", "0.5")
    monkeypatch.delenv("SIGNOFF_STOP_US", raising=False)
    write_output(tmp_path, "regulation.dat", slow_approach(0.4), post.LOW_INPUT_STOP)
    with pytest.raises(MeasureError, match="still moving"):
        post.regulation(tmp_path)
    monkeypatch.setenv("SIGNOFF_STOP_US", "40")
    assert post.regulation_stop(0.5, 40.0) == pytest.approx(40e-6)
    write_output(tmp_path, "regulation.dat", slow_approach(0.4), 40e-6)
    assert post.regulation(tmp_path)["level_db"] == pytest.approx(0.4, abs=0.05)
    write_output(tmp_path, "regulation.dat", slow_approach(-0.4), 40e-6)
    assert post.regulation(tmp_path)["level_db"] == pytest.approx(-0.4, abs=0.05)


@pytest.mark.parametrize("amplitude, stop_us, record, refusal", [
    ("0.5", "40", 26e-6, "record ends"),
    ("0.5", "20", 20e-6, "shorter"),
    ("5", "forty", 40e-6, "SIGNOFF_STOP_US"),
])
def test_regulation_refuses_a_bad_run_length(tmp_path, monkeypatch, amplitude, stop_us, record, refusal):
    monkeypatch.setenv("SIGNOFF_AMP_MV", amplitude)
    monkeypatch.setenv("SIGNOFF_STOP_US", stop_us)
    write_output(tmp_path, "regulation.dat", acquisition(0.5), record)
    with pytest.raises(MeasureError, match=refusal):
        post.regulation(tmp_path)


def test_regulation_needs_the_amplitude(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_AMP_MV", raising=False)
    write_output(tmp_path, "regulation.dat", acquisition(0.5), post.LOW_INPUT_STOP)
    with pytest.raises(MeasureError, match="SIGNOFF_AMP_MV"):
        post.regulation(tmp_path)


def test_missing_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_AMP_MV", "5")
    with pytest.raises(MeasureError):
        post.regulation(tmp_path)


def test_release_rate_from_ramp(tmp_path):
    level = lambda t: np.where(t < post.RELEASE_STEP, 0.150, 0.015 * 10 ** (0.043 * (t - post.RELEASE_STEP) / 1e-6 / 20))
    write_output(tmp_path, "release.dat", level, post.STOP["release"])
    assert post.release(tmp_path)["rate_db_per_us"] == pytest.approx(0.043, rel=0.05)
    level = lambda t: np.where(t < post.RELEASE_STEP, 0.150, 0.015 * 10 ** (0.060 * (t - post.RELEASE_STEP) / 1e-6 / 20))
    write_output(tmp_path, "release.dat", level, post.STOP["release"])
    assert post.release(tmp_path)["rate_db_per_us"] == pytest.approx(0.060, rel=0.05)


def test_release_refuses_a_step_before_acquisition(tmp_path):
    level = lambda t: np.where(t < post.RELEASE_STEP, 0.150 * 10 ** (3 / 20), 0.015 * 10 ** (0.043 * (t - post.RELEASE_STEP) / 1e-6 / 20))
    write_output(tmp_path, "release.dat", level, post.STOP["release"])
    with pytest.raises(MeasureError, match="before the step"):
        post.release(tmp_path)


def word_data(word, latency=0.4e-6, high=1.2, wrong=()):
    """data as a receiver that decodes word after the preamble would give it, with the bits in wrong inverted."""
    def data(t):
        index = np.floor((t - latency - post.PREAMBLE_END) / post.BIT_TIME).astype(int)
        bit = np.where(index < 0, 1, (word >> np.clip(15 - index, 0, 15)) & 1)
        bit = np.where(index > 15, 1, bit)
        for flipped in wrong:
            bit = np.where(index == flipped, 1 - bit, bit)
        return {"v(data)": high * bit + 0 * t}
    return data


def write_bits(folder, amplitude, data=None, word=post.WORD_ZEROS_FIRST, current=-500e-6, stop=86e-6):
    data = data or word_data(word)
    write_output(folder, "bits.dat", amplitude, stop, lambda t: {**data(t), "i(vsup)": current + 0 * t})


def test_bits_need_the_supply(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("SIGNOFF_AMP_MV", "50")
    write_bits(tmp_path, lambda t: 0.150 + 0 * t)
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        post.bits(tmp_path)


@pytest.mark.parametrize("amplitude, zeros", [("50", 9), ("5", 8)])
def test_bits_count_a_stuck_output(tmp_path, monkeypatch, amplitude, zeros):
    # 0x0A6B holds nine zeros and 0xB0B9 eight
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_AMP_MV", amplitude)
    stuck = lambda t: {"v(data)": 1.2 + 0 * t}
    write_bits(tmp_path, lambda t: 0.150 + 0 * t, stuck)
    figures = post.bits(tmp_path)
    assert figures["errors"] == zeros
    assert figures["drift_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["power_mw"] == pytest.approx(0.612, rel=1e-3)


@pytest.mark.parametrize("amplitude, word, decisions", [
    ("0.5", "0x0a6b", "0000101001101011"),
    ("5", "0xb0b9", "1011000010111001"),
    ("50", "0x0a6b", "0000101001101011"),
])
def test_bits_word_follows_the_amplitude(tmp_path, monkeypatch, amplitude, word, decisions):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_AMP_MV", amplitude)
    write_bits(tmp_path, lambda t: 0.150 + 0 * t, word=int(word, 16))
    figures = post.bits(tmp_path)
    assert figures["errors"] == 0
    assert figures["word"] == word
    assert figures["decisions"] == decisions


def test_bits_leading_zeros_read_as_ones_are_counted(tmp_path, monkeypatch):
    # the slow corners' fault: the four leading zeros of 0x0A6B come out as ones, the rest is right
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    monkeypatch.setenv("SIGNOFF_AMP_MV", "0.5")
    write_bits(tmp_path, lambda t: 0.150 + 0 * t, word_data(post.WORD_ZEROS_FIRST, high=1.08, wrong=(0, 1, 2, 3)))
    figures = post.bits(tmp_path)
    assert figures["errors"] == 4
    assert figures["decisions"] == "1111101001101011"


@pytest.mark.parametrize("amplitude, sent", [("50", post.WORD), ("5", post.WORD_ZEROS_FIRST)])
def test_bits_the_other_word_is_errors(tmp_path, monkeypatch, amplitude, sent):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_AMP_MV", amplitude)
    write_bits(tmp_path, lambda t: 0.150 + 0 * t, word=sent)
    swapped = bin(post.WORD ^ post.WORD_ZEROS_FIRST).count("1")
    assert post.bits(tmp_path)["errors"] == swapped


def test_bits_need_the_amplitude(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.delenv("SIGNOFF_AMP_MV", raising=False)
    write_bits(tmp_path, lambda t: 0.150 + 0 * t)
    with pytest.raises(MeasureError, match="SIGNOFF_AMP_MV"):
        post.bits(tmp_path)
    monkeypatch.setenv("SIGNOFF_AMP_MV", "fifty")
    with pytest.raises(MeasureError, match="SIGNOFF_AMP_MV"):
        post.bits(tmp_path)


def test_bits_run_cut_short_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_AMP_MV", "50")
    write_bits(tmp_path, lambda t: 0.150 + 0 * t, stop=60e-6)
    with pytest.raises(MeasureError):
        post.bits(tmp_path)


@pytest.mark.parametrize("word, window", [(0xB0B9, (37e-6, 53e-6)), (0x0A6B, (21e-6, 37e-6)), (0x0F0F, (21e-6, 37e-6)), (0xF00F, (37e-6, 53e-6))])
def test_four_zeros_of_a_word(word, window):
    assert post.four_zeros(word) == pytest.approx(window)


@pytest.mark.parametrize("word", [0xFFFF, 0xAAAA, 0x8889])
def test_four_zeros_missing(word):
    with pytest.raises(MeasureError, match="four consecutive zeros"):
        post.four_zeros(word)


def test_rise_keeps_the_figures_it_can_measure(tmp_path, capsys, monkeypatch):
    level = lambda t: np.where(t < post.RISE_STEP, 0.150, 0.150 * 10 ** (np.maximum(20 - 4 * (t - post.RISE_STEP) / 1e-6, 3) / 20))
    write_output(tmp_path, "rise.dat", level, post.STOP["rise"])
    figures = post.rise(tmp_path)
    assert isinstance(figures["settle_us"], MeasureError)
    assert figures["attack_db_per_us"] == pytest.approx(4.0, rel=0.05)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["rise"]) == 0
    printed = capsys.readouterr().out
    assert "attack_db_per_us = " in printed and "settle_us" not in printed


def test_nothing_measured_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["rise"]) == 1


@pytest.mark.parametrize("one_gain, zero_gain, worst", [(1.02, 0.96, -4.0), (1.04, 0.98, 4.0)])
def test_askdet_law_worst_by_magnitude(tmp_path, one_gain, zero_gain, worst):
    time = np.arange(0, 30e-6, 1e-9)
    rectified = np.abs(np.sin(2 * np.pi * 10e6 * time))
    columns = {
        "v(vf_one)": 0.55 + 0.150 * one_gain * rectified,
        "v(vcm_one)": 0.55 + 0 * time,
        "v(vf_step)": 0.55 + 0.0375 * zero_gain * rectified,
        "v(vcm_step)": 0.55 + 0 * time,
    }
    table = np.column_stack([time] + list(columns.values()))
    np.savetxt(tmp_path / "askdet.dat", table, header="time " + " ".join(columns), comments=" ")
    figures = post.askdet(tmp_path)
    assert figures["one_error_pct"] == pytest.approx(100 * (one_gain - 1), abs=0.1)
    assert figures["zero_error_pct"] == pytest.approx(100 * (zero_gain - 1), abs=0.1)
    assert figures["law_error_pct"] == pytest.approx(worst, abs=0.1)


def test_worst_takes_either_order_and_passes_errors_on():
    assert post.worst([40.0, 60.0], min) == 40.0
    assert post.worst([60.0, 40.0], min) == 40.0
    error = MeasureError("no crossing")
    assert post.worst([60.0, error], min) is error


def test_rise_refuses_a_step_before_acquisition(tmp_path):
    level = lambda t: 0.150 * 10 ** (np.where(t < post.RISE_STEP, -4.0, np.maximum(16 - 4 * (t - post.RISE_STEP) / 1e-6, 0)) / 20)
    write_output(tmp_path, "rise.dat", level, post.STOP["rise"])
    with pytest.raises(MeasureError, match="before the step"):
        post.rise(tmp_path)


def step_with_dip(step, dip_db, regulated_db=0.3, before_db=None):
    """Level before_db (else regulated_db), a 20 dB step, an attack at 12 dB/us down to a dip of
    dip_db below the setpoint, then the regulated level again from 4 us after the step."""
    before_db = regulated_db if before_db is None else before_db
    def amplitude(t):
        after = (t - step) / 1e-6
        level = np.where(t < step, before_db, np.maximum(20.3 - 12 * after, -dip_db))
        level = np.where(after >= 4, regulated_db, level)
        return 0.150 * 10 ** (level / 20)
    return amplitude


WAKE_STEPS = (5.5e-6, 10e-6)


def wake_record(folder, monkeypatch, step, level):
    monkeypatch.setenv("SIGNOFF_STEP_US", f"{step * 1e6:g}")
    write_output(folder, "rise_wake.dat", level, step + post.RISE_AFTER)


@pytest.mark.parametrize("dip_db", [0.4, 2.5])
def test_rise_reads_its_step(tmp_path, dip_db):
    write_output(tmp_path, "rise.dat", step_with_dip(post.RISE_STEP, dip_db), post.STOP["rise"])
    figures = post.rise(tmp_path)
    assert figures["undershoot_db"] == pytest.approx(dip_db, abs=0.05)
    # Inside +/-1 dB once the attack has shed 19.3 dB, or only once the deeper dip ends
    assert figures["settle_us"] == pytest.approx(19.3 / 12 if dip_db < 1 else 4.0, abs=0.15)


@pytest.mark.parametrize("step", WAKE_STEPS)
@pytest.mark.parametrize("dip_db", [0.4, 2.5])
def test_rise_wake_reads_the_step_its_row_sets(tmp_path, monkeypatch, step, dip_db):
    wake_record(tmp_path, monkeypatch, step, step_with_dip(step, dip_db, before_db=1.7))
    figures = post.rise_wake(tmp_path)
    assert figures["undershoot_db"] == pytest.approx(dip_db, abs=0.05)
    assert figures["settle_us"] == pytest.approx(19.3 / 12 if dip_db < 1 else 4.0, abs=0.15)


@pytest.mark.parametrize("named, real", [WAKE_STEPS, WAKE_STEPS[::-1]])
def test_rise_wake_refuses_a_step_not_where_its_row_sets_it(tmp_path, monkeypatch, named, real):
    # The record's step comes at one time and the row names the other: regulated before the
    # named time, but no step follows it
    monkeypatch.setenv("SIGNOFF_STEP_US", f"{named * 1e6:g}")
    write_output(tmp_path, "rise_wake.dat", step_with_dip(real, 0.4), max(named, real) + post.RISE_AFTER)
    with pytest.raises(MeasureError, match="no step seen"):
        post.rise_wake(tmp_path)


def test_rise_refuses_a_record_without_its_step(tmp_path):
    write_output(tmp_path, "rise.dat", step_with_dip(post.RISE_STEP + 4e-6, 0.4), post.STOP["rise"])
    with pytest.raises(MeasureError, match="no step seen"):
        post.rise(tmp_path)


@pytest.mark.parametrize("before_db, refused", [(1.7, False), (-1.7, False), (2.5, True), (-2.5, True)])
def test_rise_wake_needs_a_regulated_output_before_its_step(tmp_path, monkeypatch, before_db, refused):
    step = WAKE_STEPS[0]
    wake_record(tmp_path, monkeypatch, step, step_with_dip(step, 0.4, before_db=before_db))
    if refused:
        with pytest.raises(MeasureError, match="before the step"):
            post.rise_wake(tmp_path)
    else:
        assert post.rise_wake(tmp_path)["undershoot_db"] == pytest.approx(0.4, abs=0.05)


def test_rise_wake_refuses_a_step_before_acquisition(tmp_path, monkeypatch):
    # 12 dB above the setpoint falling at 1 dB/us is still 6.5 dB high at 5.5 us
    wake_record(tmp_path, monkeypatch, WAKE_STEPS[0], acquisition(0.3, start_db=12.0, rate_db_per_us=1.0))
    with pytest.raises(MeasureError, match="before the step"):
        post.rise_wake(tmp_path)


@pytest.mark.parametrize("setting", [None, "", "five", "0.5"])
def test_rise_wake_needs_a_step_time_after_the_ramp(tmp_path, monkeypatch, setting):
    write_output(tmp_path, "rise_wake.dat", step_with_dip(WAKE_STEPS[1], 0.4), WAKE_STEPS[1] + post.RISE_AFTER)
    if setting is None:
        monkeypatch.delenv("SIGNOFF_STEP_US", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_STEP_US", setting)
    with pytest.raises(MeasureError):
        post.rise_wake(tmp_path)


def test_rise_wake_needs_its_whole_record(tmp_path, monkeypatch):
    step = WAKE_STEPS[0]
    # a record that ends 4 us after its step
    monkeypatch.setenv("SIGNOFF_STEP_US", "5.5")
    write_output(tmp_path, "rise_wake.dat", step_with_dip(step, 0.4), step + 4e-6)
    with pytest.raises(MeasureError):
        post.rise_wake(tmp_path)


def test_rise_wake_needs_its_own_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_STEP_US", "10")
    write_output(tmp_path, "rise.dat", step_with_dip(WAKE_STEPS[1], 0.4), post.STOP["rise"])
    with pytest.raises(MeasureError):
        post.rise_wake(tmp_path)


@pytest.mark.parametrize("offset_db", [1.5, -1.5])
def test_bits_preamble_level_keeps_its_sign(tmp_path, monkeypatch, offset_db):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_AMP_MV", "50")
    # Attack ends early, then the last microsecond of the preamble stands at offset_db
    level = lambda t: np.where(t < 20e-6, 0.0, np.where(t < 21e-6, offset_db, 0.0))
    amplitude = lambda t: 0.150 * 10 ** (level(t) / 20)
    write_bits(tmp_path, amplitude)
    assert post.bits(tmp_path)["preamble_db"] == pytest.approx(offset_db, abs=0.05)


ZERO_RUNS = {"50": 21e-6, "5": 37e-6}


def zero_run(start, drift_db_per_us=0.0, one_zero_db=12.0, early_drop_db=0.0):
    """Ones until start, zeros from start + 20 ns for 16 us, ones after."""
    def amplitude(t):
        zero_level = -one_zero_db + drift_db_per_us * (t - start - 20e-9) / 1e-6
        zero_level = zero_level - early_drop_db * (t > start + 0.5e-6)
        level = np.where((t >= start) & (t < start + 16e-6), zero_level, 0.0)
        return 0.150 * 10 ** (level / 20)
    return amplitude


@pytest.mark.parametrize("amplitude", ["50", "5"])
@pytest.mark.parametrize("rate", [0.0625, -0.0625])
def test_bits_drift_over_the_whole_run_of_zeros(tmp_path, monkeypatch, rate, amplitude):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_AMP_MV", amplitude)
    write_bits(tmp_path, zero_run(ZERO_RUNS[amplitude], rate))
    figures = post.bits(tmp_path)
    assert figures["drift_db"] == pytest.approx(0.975, abs=0.03)


@pytest.mark.parametrize("amplitude", ["50", "5"])
def test_bits_drift_sees_a_drop_early_in_the_zeros(tmp_path, monkeypatch, amplitude):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_AMP_MV", amplitude)
    write_bits(tmp_path, zero_run(ZERO_RUNS[amplitude], early_drop_db=0.8))
    assert post.bits(tmp_path)["drift_db"] == pytest.approx(0.8, abs=0.03)


def test_bits_drift_reads_the_zeros_of_the_word_sent(tmp_path, monkeypatch):
    # the zeros of 0xB0B9 drift, those of 0x0A6B do not: at 50 mV the drift is that of 0x0A6B's
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_AMP_MV", "50")
    write_bits(tmp_path, zero_run(ZERO_RUNS["5"], 0.0625))
    assert post.bits(tmp_path)["drift_db"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("amplitude", ["50", "5"])
@pytest.mark.parametrize("ratio", [12.0, 8.0])
def test_bits_one_to_zero_ratio(tmp_path, monkeypatch, ratio, amplitude):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_AMP_MV", amplitude)
    write_bits(tmp_path, zero_run(ZERO_RUNS[amplitude], one_zero_db=ratio))
    assert post.bits(tmp_path)["one_zero_db"] == pytest.approx(ratio, abs=0.05)


def write_startup(folder, current_of_t, gain_db, stop=22e-6, replica_of_t=None, clamp_db=None):
    probe = lambda t: np.where(t >= 16.02e-6, 0.02e-3 * 10 ** (gain_db / 20), 0.0)
    replica = replica_of_t or (lambda t: np.where(t < 1.5e-6, 0.05, 0.0))
    write_output(folder, "startup.dat", probe, stop, lambda t: {"i(vsup)": -current_of_t(t), "replica_error": replica(t)})
    clamp = 10 ** ((gain_db if clamp_db is None else clamp_db) / 20)
    frequency = np.array([10e6, 10.1e6])
    table = np.column_stack([frequency, clamp * np.cos([0.3, 0.31]), clamp * np.sin([0.3, 0.31])])
    np.savetxt(folder / "startup_ac.dat", table, header="frequency clamp_re clamp_im", comments=" ")


def test_startup_settle_and_idle_gain(tmp_path):
    current = lambda t: 500e-6 * (1 + 0.2 * np.exp(-(t - 1e-6) / 1e-6) * (t > 1e-6))
    write_startup(tmp_path, current, 60.0)
    figures = post.startup(tmp_path)
    # 20% decaying to 2% takes ln(10) time constants
    assert figures["settle_us"] == pytest.approx(np.log(10), abs=0.05)
    assert figures["idle_gain_db"] == pytest.approx(60.0, abs=0.1)
    assert figures["idle_gap_db"] == pytest.approx(0.0, abs=0.1)


def test_startup_late_step_is_seen(tmp_path):
    current = lambda t: np.where(t < 4e-6, 300e-6, 500e-6)
    write_startup(tmp_path, current, 57.0)
    figures = post.startup(tmp_path)
    assert figures["settle_us"] == pytest.approx(3.0, abs=0.05)
    assert figures["idle_gain_db"] == pytest.approx(57.0, abs=0.1)


def test_startup_without_current_fails(tmp_path):
    write_startup(tmp_path, lambda t: 0 * t, 60.0)
    with pytest.raises(MeasureError):
        post.startup(tmp_path)


def test_startup_steady_current_from_a_stuck_loop_fails(tmp_path):
    write_startup(tmp_path, lambda t: 500e-6 + 0 * t, 60.0, replica_of_t=lambda t: 0.005 + 0 * t)
    with pytest.raises(MeasureError):
        post.startup(tmp_path)


def test_startup_waits_for_the_replica_loop(tmp_path):
    replica = lambda t: np.where(t < 5e-6, -0.02, 0.0)
    write_startup(tmp_path, lambda t: 500e-6 + 0 * t, 60.0, replica_of_t=replica)
    assert post.startup(tmp_path)["settle_us"] == pytest.approx(4.0, abs=0.05)


@pytest.mark.parametrize("idle, clamp", [(58.0, 61.0), (61.0, 58.0)])
def test_startup_idle_gap_against_the_clamp(tmp_path, idle, clamp):
    write_startup(tmp_path, lambda t: 500e-6 + 0 * t, idle, clamp_db=clamp)
    figures = post.startup(tmp_path)
    assert figures["clamp_gain_db"] == pytest.approx(clamp, abs=0.01)
    assert figures["idle_gap_db"] == pytest.approx(clamp - idle, abs=0.1)


def test_startup_without_the_clamp_run_fails(tmp_path):
    write_startup(tmp_path, lambda t: 500e-6 + 0 * t, 60.0)
    (tmp_path / "startup_ac.dat").unlink()
    with pytest.raises(MeasureError):
        post.startup(tmp_path)


def write_loop(folder, name, column, frequency, loop):
    header = f"frequency {column}_re {column}_im"
    table = np.column_stack([frequency, loop.real, loop.imag])
    np.savetxt(folder / name, table, header=header, comments=" ")


def single_pole_with_delay(frequency, gain, pole, delay):
    s = 2j * np.pi * frequency
    return gain / (1 + s / (2 * np.pi * pole)) * np.exp(-s * delay)


@pytest.mark.parametrize("slow_delay, fast_delay", [(2e-9, 0.5e-9), (0.5e-9, 2e-9)])
def test_stability_takes_the_worse_detector_margin(tmp_path, slow_delay, fast_delay):
    frequency = np.logspace(3, 10, 701)
    cga = single_pole_with_delay(frequency, 100, 1e5, 0)
    write_loop(tmp_path, "stability_cga.dat", "cga", frequency, cga)
    write_loop(tmp_path, "stability_conduction.dat", "pk", frequency, single_pole_with_delay(frequency, 100, 1e5, slow_delay))
    write_loop(tmp_path, "stability_slew.dat", "pk", frequency, single_pole_with_delay(frequency, 100, 1e5, fast_delay))
    figures = post.stability(tmp_path)
    # unity crossing near 10 MHz, less 360 f delay for the slower of the two
    crossing = 1e5 * np.sqrt(100 ** 2 - 1)
    pole_margin = 180 - np.degrees(np.arctan(crossing / 1e5))
    worse = pole_margin - 360 * crossing * max(slow_delay, fast_delay)
    assert figures["cga_pm_deg"] == pytest.approx(pole_margin, abs=0.3)
    assert figures["peakdet_pm_deg"] == pytest.approx(worse, abs=1.0)


def test_stability_missing_file_leaves_that_figure_unmeasured(tmp_path):
    frequency = np.logspace(3, 10, 701)
    write_loop(tmp_path, "stability_cga.dat", "cga", frequency, single_pole_with_delay(frequency, 100, 1e5, 0))
    figures = post.stability(tmp_path)
    assert figures["cga_pm_deg"] == pytest.approx(90.57, abs=0.3)
    assert isinstance(figures["peakdet_pm_deg"], MeasureError)


def write_vga(folder, control, gain):
    table = np.column_stack([np.arange(control.size), control, np.arange(control.size), gain])
    np.savetxt(folder / "vga.dat", table, header="index vstate index gain", comments=" ")


def test_vga_range_between_the_clamps(tmp_path):
    control = np.concatenate([np.full(5, 0.55), np.linspace(0.55, 0.75, 15), np.full(5, 0.75)])
    gain = -2 + 300 * (control - 0.55)
    write_vga(tmp_path, control, gain)
    assert post.vga(tmp_path)["range_db"] == pytest.approx(60.0, abs=0.01)


def test_vga_range_refuses_a_chain_cut_off_at_one_end(tmp_path):
    control = np.concatenate([np.full(5, 0.55), np.linspace(0.55, 0.75, 15), np.full(5, 0.75)])
    gain = -2 + 300 * (control - 0.55)
    gain[0] = -78.0
    write_vga(tmp_path, control, gain)
    with pytest.raises(MeasureError, match="steeper"):
        post.vga(tmp_path)
