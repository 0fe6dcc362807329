import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import post  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_output(folder, name, amplitude_of_t, stop, extra=None):
    time = np.arange(0, stop, 2e-9)
    differential = amplitude_of_t(time) * np.sin(2 * np.pi * 10e6 * time)
    columns = {"v(outp)": 0.8 + differential / 2, "v(outn)": 0.8 - differential / 2}
    columns.update(extra(time) if extra else {})
    header = "time " + " ".join(columns)
    table = np.column_stack([time] + list(columns.values()))
    np.savetxt(folder / name, table, header=header, comments=" ")


def test_regulation_reads_level_both_signs(tmp_path):
    write_output(tmp_path, "regulation.dat", lambda t: 0.150 * 10 ** (1.2 / 20) + 0 * t, 20e-6)
    figures = post.regulation(tmp_path)
    assert figures["error_db"] == pytest.approx(1.2, abs=0.02)
    assert figures["level_db"] == pytest.approx(1.2, abs=0.02)
    write_output(tmp_path, "regulation.dat", lambda t: 0.150 * 10 ** (-1.2 / 20) + 0 * t, 20e-6)
    assert post.regulation(tmp_path)["level_db"] == pytest.approx(-1.2, abs=0.02)


def test_regulation_refuses_a_moving_level(tmp_path):
    write_output(tmp_path, "regulation.dat", lambda t: 0.150 * 10 ** (0.05 * t / 1e-6 / 20), 20e-6)
    with pytest.raises(MeasureError):
        post.regulation(tmp_path)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.regulation(tmp_path)


def test_release_rate_from_ramp(tmp_path):
    level = lambda t: np.where(t < 15e-6, 0.150, 0.015 * 10 ** (0.043 * (t - 15e-6) / 1e-6 / 20))
    write_output(tmp_path, "release.dat", level, 56e-6)
    assert post.release(tmp_path)["rate_db_per_us"] == pytest.approx(0.043, rel=0.05)


def test_bits_need_the_supply(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    write_output(tmp_path, "bits.dat", lambda t: 0.150 + 0 * t, 86e-6, lambda t: {"v(data)": 0 * t, "i(vsup)": -500e-6 + 0 * t})
    with pytest.raises(MeasureError):
        post.bits(tmp_path)


def test_bits_count_a_stuck_output(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_output(tmp_path, "bits.dat", lambda t: 0.150 + 0 * t, 86e-6, lambda t: {"v(data)": 1.2 + 0 * t, "i(vsup)": -500e-6 + 0 * t})
    figures = post.bits(tmp_path)
    assert figures["errors"] == 8
    assert figures["drift_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["power_mw"] == pytest.approx(0.612, rel=1e-3)


def test_rise_keeps_the_figures_it_can_measure(tmp_path, capsys, monkeypatch):
    level = lambda t: np.where(t < 15e-6, 0.150, 0.150 * 10 ** (np.maximum(20 - 4 * (t - 15e-6) / 1e-6, 3) / 20))
    write_output(tmp_path, "rise.dat", level, 50e-6)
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
