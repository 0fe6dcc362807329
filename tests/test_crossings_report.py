import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "crossings"))

import report  # noqa: E402


def test_rows_and_failed_runs_are_listed(tmp_path):
    logs = tmp_path / "logs"
    logs.mkdir()
    (logs / "peakdet.fast_hot_low.log").write_text(
        "row peak_error, met on the schematic: 1.2 % (at least -3, at most 3) at fast_hot_low\n"
        "row peak_ringing, missed on the schematic: 2.5 % (at most 1) at fast_hot_low\n"
    )
    (logs / "cga.slow_cold_bcs.log").write_text("cga.slow_cold_bcs: run failed\n")
    (logs / "bias.fast_cold_wcs.log").write_text("nothing useful\n")
    output = tmp_path / "crossings.rst"
    assert report.main([str(logs), str(output)]) == 0
    text = output.read_text()
    assert "met: 1.2 % (at least -3, at most 3)" in text
    assert "missed: 2.5 % (at most 1)" in text
    assert "no row in the log" in text
    assert "3 of the rows above were not met" in text


def test_no_logs_fails(tmp_path):
    assert report.main([str(tmp_path), str(tmp_path / "out.rst")]) == 1


def test_the_recorded_commit_is_named(tmp_path):
    (tmp_path / "bias.fast_hot_low.log").write_text("row ptat_fast_ramp, met on the schematic: 0.7 uA (at least 0.5) at fast_hot_low\n")
    (tmp_path / "commit").write_text("abc1234\n")
    output = tmp_path / "crossings.rst"
    assert report.main([str(tmp_path), str(output)]) == 0
    assert "commit abc1234" in output.read_text()
