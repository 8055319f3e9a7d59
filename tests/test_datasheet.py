import hashlib
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "tools"))

import datasheet  # noqa: E402
from nelpad import MeasurementError  # noqa: E402


def test_values_in_order_and_count(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("150 pF with 5 kOhm\nslew_rise_v_per_us = 1.12\n50 pF alone\nslew_rise_v_per_us = 1.74\n")
    assert datasheet.values(log, "slew_rise_v_per_us", 2) == [1.12, 1.74]
    with pytest.raises(MeasurementError, match="2 times, not 3"):
        datasheet.values(log, "slew_rise_v_per_us", 3)
    with pytest.raises(MeasurementError, match="0 times"):
        datasheet.values(log, "recovery_us")


def test_values_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        datasheet.values(tmp_path / "run.log", "power_mw", 1)


def test_garbled_value_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("power_mw = 0.6x\n")
    with pytest.raises(ValueError):
        datasheet.values(log, "power_mw", 1)


def test_mismatch_summary_statistics(tmp_path):
    samples = [(200.0, 0.60, 1.0), (220.0, 0.64, -3.0), (180.0, 0.56, 2.0)]
    for k, (iq, power, offset) in enumerate(samples):
        folder = tmp_path / f"spec/mismatch/tt_sample_{10001 + k}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"offset_mv = {offset}\niq_ua = {iq}\npower_mw = {power}\n")
    text = datasheet.mismatch_summary(tmp_path)
    assert "Over 3 mismatch samples" in text
    assert "is 200 uA with a sigma of 20.0 uA (10.0%), from 180 to 220 uA" in text
    assert "reaches 0.640 mW" in text
    assert "offset sigma is 2.65 mV, and the largest offset is 3.00 mV" in text


def test_mismatch_summary_without_samples_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no mismatch samples"):
        datasheet.mismatch_summary(tmp_path)


def test_fill_replaces_between_markers_and_needs_them():
    text = "a\n<!-- figures begin -->\nold\n<!-- figures end -->\nb\n"
    assert datasheet.fill(text, "figures", "new") == "a\n<!-- figures begin -->\nnew\n<!-- figures end -->\nb\n"
    with pytest.raises(MeasurementError, match="no model markers"):
        datasheet.fill(text, "model", "new")


def test_report_of_another_tree_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    (tmp_path / "bench.sp").write_text("* deck\n")
    digest = hashlib.sha256(b"* deck\n").hexdigest()
    (tmp_path / "report.json").write_text(json.dumps({"inputs": {"bench.sp": digest}}))
    datasheet.check_report(tmp_path)
    (tmp_path / "bench.sp").write_text("* changed deck\n")
    with pytest.raises(MeasurementError, match="another tree"):
        datasheet.check_report(tmp_path)


def test_specification_table_marks_the_model_row(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec/table.md").write_text(
        "| Row | Limit |\n|---|---|\n| Peaking | at most 3 |\n| Model against transistors, Zout | at most 20 |\n")
    lines = datasheet.specification_table(tmp_path).splitlines()
    assert lines[2].endswith("| extracted core |") and lines[3].endswith("| model |")
