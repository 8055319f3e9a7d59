import subprocess
import sys
from pathlib import Path

import pytest

from nelpad import MeasurementError
from nelpad.margins import device_table, margins, report, sweep_report

ROOT = Path(__file__).parents[1]
SHOW = (ROOT / "tests/cases/margins_show.txt").read_text()


def test_margins_of_conducting_devices():
    found = margins(device_table(SHOW))
    assert found == pytest.approx({"m.xdut.xone.xm1": 200, "m.xdut.xone.xm2": 40, "m.xdut.xtwo.xm1": 30})


def test_device_without_current_is_left_out():
    assert "m.xdut.xone.xm3" not in margins(device_table(SHOW))


def test_smallest_margin_in_either_block_order():
    first, second = SHOW.split("\n\n")
    for order in ((first, second), (second, first)):
        found = margins(device_table("\n\n".join(order)))
        assert min(found, key=found.get) == "m.xdut.xtwo.xm1"
        assert min(found.values()) == pytest.approx(30)


def test_short_row_fails():
    with pytest.raises(MeasurementError, match="vds row has 2 values for 3 devices"):
        device_table(SHOW.replace("0.30              0.12              0.00", "0.30              0.12"))


def test_garbled_value_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        device_table(SHOW.replace("0.22", "0.2x2"))


def test_missing_table_fails(tmp_path):
    (tmp_path / "run.log").write_text("Note: no show output here\n")
    result = subprocess.run([sys.executable, "-m", "nelpad.margins", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no device table" in result.stderr


def test_missing_log_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "nelpad.margins", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "run.log is missing" in result.stderr


def test_least_margin_over_operating_points():
    second_point = SHOW.replace("0.30              0.12", "0.15              0.12")
    found = margins(device_table(SHOW + "\n" + second_point))
    assert found["m.xdut.xone.xm1"] == pytest.approx(50)
    assert found["m.xdut.xone.xm2"] == pytest.approx(40)


def test_closed_switch_is_left_out():
    closed = SHOW.replace("0.30              0.12              0.00", "0.002              0.12              0.00")
    assert "m.xdut.xone.xm1" not in margins(device_table(closed))


# SIMULATED NETLIST
RUN = ROOT / "tests/cases/margins_run"
NAMES = RUN / "schematic"


def test_swapped_drain_and_source_count():
    swapped = SHOW.replace("0.25\n", "-0.25\n").replace("-5.0e-07", "5.0e-07")
    assert margins(device_table(swapped))["m.xdut.xtwo.xm1"] == pytest.approx(30)


def copy_run(tmp_path):
    # The case keeps its show tables as show.txt; a run folder holds them as run.log.
    for path in RUN.glob("*.*"):
        name = "run.log" if path.name == "show.txt" else path.name
        (tmp_path / name).write_text(path.read_text())
    return tmp_path


def test_output_current_and_names_from_the_netlist(tmp_path, capsys):
    report(copy_run(tmp_path), NAMES)
    printed = capsys.readouterr().out
    assert "iq_ua = 100" in printed
    assert "margin: nelpad_output_stage M2 20.0 mV (low)" in printed
    assert "margin: nelpad_output_stage M3 150.0 mV" in printed


def test_supply_need_is_interpolated(tmp_path, capsys):
    sweep_report(copy_run(tmp_path), NAMES)
    printed = capsys.readouterr().out
    assert "nelpad_output_stage M2 below 50 mV at 1.675 V, below 0 mV at under 1.60 V" in printed
    assert "vdd_margin_low = 1.6750" in printed


def test_missing_output_device_fails(tmp_path):
    run = copy_run(tmp_path)
    cells = run / "cells.spice"
    cells.write_text(cells.read_text().replace("PAD GATE_N VSS", "PAD BIAS VSS").replace("VSS GATE_N PAD", "VSS BIAS PAD"))
    with pytest.raises(MeasurementError, match="no nmos output device"):
        report(run, NAMES)


def test_shown_device_not_in_netlist_fails(tmp_path):
    run = copy_run(tmp_path)
    log = run / "run.log"
    log.write_text(log.read_text().replace("xoutput.x3.msk", "xoutput.x9.msk"))
    with pytest.raises(MeasurementError, match="matches no device"):
        report(run, NAMES)


def test_missing_netlist_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "cells.spice").unlink()
    with pytest.raises(MeasurementError, match="cells.spice missing"):
        report(run, NAMES)
