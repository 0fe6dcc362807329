import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
F = 10e6


def carrier(amplitude_of_t, stop, offset=0.0, step=1e-9):
    time = np.arange(0, stop, step)
    amplitude = amplitude_of_t(time)
    return time, offset + amplitude * np.sin(2 * np.pi * F * time)


# Reading wrdata

def test_read_wrdata_columns():
    data = measure.read_wrdata(CASES / "wrdata_good.dat", ["v(outp)", "v(outn)"])
    assert data["time"][1] == pytest.approx(1e-9)
    assert data["v(outn)"][2] == pytest.approx(0.48)


@pytest.mark.parametrize("name", ["wrdata_garbled.dat", "wrdata_noheader.dat", "wrdata_missing_file.dat"])
def test_read_wrdata_rejects_bad_input(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / name, ["v(outp)", "v(outn)"])


def test_read_wrdata_rejects_missing_vector():
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "wrdata_good.dat", ["v(data)"])


# Envelope and regulation

def test_settled_amplitude_known_value():
    time, signal = carrier(lambda t: 0.150 + 0 * t, 3e-6, offset=0.6)
    assert measure.settled_amplitude(time, signal, 1e-6, 3e-6) == pytest.approx(0.150, rel=2e-3)


def test_settled_amplitude_catches_factor_of_two():
    time, signal = carrier(lambda t: 0.300 + 0 * t, 3e-6)
    amplitude = measure.settled_amplitude(time, signal, 1e-6, 3e-6)
    assert measure.regulation_error_db(amplitude) == pytest.approx(6.02, abs=0.05)


def test_regulation_error_is_a_magnitude_both_ways():
    assert measure.regulation_error_db(0.150 * 10 ** (1.5 / 20)) == pytest.approx(1.5)
    assert measure.regulation_error_db(0.150 * 10 ** (-1.5 / 20)) == pytest.approx(1.5)


def test_short_record_fails():
    time, signal = carrier(lambda t: 0.1 + 0 * t, 0.15e-6)
    with pytest.raises(MeasureError):
        measure.settled_amplitude(time, signal, 0, 1e-6)


def test_empty_window_fails():
    time, signal = carrier(lambda t: 0.1 + 0 * t, 2e-6)
    with pytest.raises(MeasureError):
        measure.settled_amplitude(time, signal, 5e-6, 6e-6)


# Bits

def test_word_bits_msb_first():
    assert measure.word_bits(0xB0B9) == [1, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1]


def test_word_too_wide_fails():
    with pytest.raises(MeasureError):
        measure.word_bits(0x1FFFF)


def _data_wave(bits, latency, bit_time=4e-6, start=20e-6):
    time = np.arange(0, start + (len(bits) + 1) * bit_time, 10e-9)
    data = np.zeros_like(time)
    for index, bit in enumerate(bits):
        edge = start + index * bit_time + latency
        data[(time >= edge) & (time < edge + bit_time)] = 1.2 * bit
    return time, data


def test_bit_decisions_recover_word_with_latency():
    bits = measure.word_bits(0xB0B9)
    time, data = _data_wave(bits, latency=0.8e-6)
    got = measure.bit_decisions(time, data, 20e-6, 4e-6, 16, 0.8e-6, 0.6)
    assert measure.bit_errors(got, bits) == 0


def test_inverted_data_counts_every_bit():
    bits = measure.word_bits(0xB0B9)
    time, data = _data_wave([1 - bit for bit in bits], latency=0.8e-6)
    got = measure.bit_decisions(time, data, 20e-6, 4e-6, 16, 0.8e-6, 0.6)
    assert measure.bit_errors(got, bits) == 16


def test_one_flipped_bit_is_one_error():
    bits = measure.word_bits(0xB0B9)
    wrong = list(bits)
    wrong[5] = 1
    time, data = _data_wave(wrong, latency=0.5e-6)
    got = measure.bit_decisions(time, data, 20e-6, 4e-6, 16, 0.5e-6, 0.6)
    assert measure.bit_errors(got, bits) == 1


def test_bit_outside_record_fails():
    time, data = _data_wave([1, 0], latency=0)
    with pytest.raises(MeasureError):
        measure.bit_decisions(time, data, 20e-6, 4e-6, 16, 0, 0.6)


def test_bit_decisions_need_the_latency():
    bits = measure.word_bits(0xB0B9)
    time, data = _data_wave(bits, latency=2.5e-6)
    got = measure.bit_decisions(time, data, 20e-6, 4e-6, 16, 2.5e-6, 0.6)
    assert measure.bit_errors(got, bits) == 0
    ignored = measure.bit_decisions(time, data, 20e-6, 4e-6, 16, 0, 0.6)
    assert measure.bit_errors(ignored, bits) > 0


def test_drift_both_directions():
    stamps = np.arange(1, 161) * 0.1e-6
    rising = 0.0375 * 10 ** (0.05 * stamps / 1e-6 / 20)
    falling = 0.0375 * 10 ** (-0.05 * stamps / 1e-6 / 20)
    # first three whole periods after 0 end at 0.1 to 0.3 us, last three before 16 us at 15.8 to 16.0 us
    assert measure.drift_db(stamps, rising, 0, 16e-6) == pytest.approx(0.785, abs=0.005)
    assert measure.drift_db(stamps, falling, 0, 16e-6) == pytest.approx(0.785, abs=0.005)


def test_drift_needs_whole_periods():
    stamps = np.arange(1, 11) * 0.1e-6
    with pytest.raises(MeasureError):
        measure.drift_db(stamps, 0.0375 + 0 * stamps, 0.85e-6, 1e-6)
    with pytest.raises(MeasureError):
        measure.drift_db(stamps, 0.0375 + 0 * stamps, 0.8e-6, 0.2e-6)


def test_gain_range_known_and_refusals():
    control = np.linspace(0.5, 0.8, 13)
    assert measure.gain_range_db(control, 200 * (control - 0.5)) == pytest.approx(60.0)
    assert measure.gain_range_db(control[::-1], 200 * (control[::-1] - 0.5)) == pytest.approx(60.0)
    kinked = 200 * (control - 0.5)
    kinked[6:] += 30
    with pytest.raises(MeasureError):
        measure.gain_range_db(control, kinked)
    with pytest.raises(MeasureError):
        measure.gain_range_db(control[:2], kinked[:2])
    broken = 200 * (control - 0.5)
    broken[3] = np.nan
    with pytest.raises(MeasureError):
        measure.gain_range_db(control, broken)


# Loop dynamics

def _ramp(rate_db_per_us, start_db, stop=20e-6):
    stamps = np.arange(0, stop, 0.1e-6)
    return stamps, start_db + rate_db_per_us * stamps / 1e-6


def test_slew_known_rate():
    stamps, level = _ramp(-4.5, 20)
    rate = measure.slew_between(stamps, level, 5.5, 4.0, 0)
    assert rate * 1e-6 == pytest.approx(4.5, rel=1e-6)


def test_slew_needs_falling_level():
    stamps, level = _ramp(+4.5, -20)
    with pytest.raises(MeasureError):
        measure.slew_between(stamps, level, 5.5, 4.0, 0)


def test_fitted_slope_sign():
    stamps, level = _ramp(0.043, -20, stop=60e-6)
    assert measure.fitted_slope(stamps, level, 10e-6, 50e-6) * 1e-6 == pytest.approx(0.043)
    stamps, level = _ramp(-0.043, -20, stop=60e-6)
    assert measure.fitted_slope(stamps, level, 10e-6, 50e-6) * 1e-6 == pytest.approx(-0.043)


def _settling(undershoot):
    stamps = np.arange(0, 40e-6, 0.05e-6)
    level = np.where(stamps < 5e-6, 20 - 4 * stamps / 1e-6, 0.0)
    dip = (stamps >= 5e-6) & (stamps < 15e-6)
    level[dip] = -undershoot * np.sin(np.pi * (stamps[dip] - 5e-6) / 10e-6)
    return stamps, level


def test_settle_and_undershoot_known():
    stamps, level = _settling(2.0)
    assert measure.undershoot_db(stamps, level, 0) == pytest.approx(2.0, abs=0.01)
    settle = measure.settle_time(stamps, level, 1.0, 0)
    assert settle == pytest.approx(5e-6 + 10e-6 * (1 - 1 / 6), abs=0.1e-6)


def test_no_undershoot_is_zero():
    stamps, level = _settling(0.0)
    assert measure.undershoot_db(stamps, level, 0) == 0.0


def test_undershoot_ignores_the_level_above_setpoint():
    stamps = np.arange(0, 40e-6, 0.05e-6)
    level = np.where(stamps < 15e-6, 0.0, 6.0 * np.exp(-(stamps - 15e-6) / 5e-6) + 0.3)
    assert measure.undershoot_db(stamps, level, 15e-6) == 0.0


def test_never_settling_fails():
    stamps = np.arange(0, 10e-6, 0.1e-6)
    with pytest.raises(MeasureError):
        measure.settle_time(stamps, 3 + 0 * stamps, 1.0, 0)


def _two_pole(frequency, gain, poles):
    s = 2j * np.pi * frequency
    loop = gain + 0j
    for pole in poles:
        loop = loop / (1 + s / (2 * np.pi * pole))
    return loop


def test_phase_margin_single_pole_is_90():
    frequency = np.logspace(0, 8, 801)
    loop = _two_pole(frequency, 1000, [10])
    assert measure.phase_margin(frequency, loop) == pytest.approx(90.0, abs=0.5)


def test_phase_margin_two_poles_known():
    frequency = np.logspace(0, 9, 1801)
    loop = _two_pole(frequency, 1000, [10, 10e3])
    crossing = frequency[np.argmin(np.abs(np.abs(loop) - 1))]
    expected = 180 - math.degrees(math.atan(crossing / 10) + math.atan(crossing / 10e3))
    assert measure.phase_margin(frequency, loop) == pytest.approx(expected, abs=1.0)
    assert 45 < expected < 60


def test_phase_margin_sign_swapped_loop_fails_low():
    frequency = np.logspace(0, 8, 801)
    loop = -_two_pole(frequency, 1000, [10])
    assert measure.phase_margin(frequency, loop) == pytest.approx(-90.0, abs=0.5)


def test_phase_margin_never_crossing_fails():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, _two_pole(frequency, 1000, [1e6]))


# ASK detector law

def test_detector_law_on_full_wave_rectified_sine():
    time = np.arange(0, 2e-6, 0.5e-9)
    output = 0.55 + np.abs(0.150 * np.sin(2 * np.pi * F * time))
    error = measure.detector_law_error(time, output, 0.55, 0.150, 0.5e-6, 1.5e-6)
    assert error == pytest.approx(0.0, abs=2e-3)


def test_detector_law_catches_half_wave():
    time = np.arange(0, 2e-6, 0.5e-9)
    output = 0.55 + np.maximum(0, 0.150 * np.sin(2 * np.pi * F * time))
    error = measure.detector_law_error(time, output, 0.55, 0.150, 0.5e-6, 1.5e-6)
    assert error == pytest.approx(-0.5, abs=5e-3)
