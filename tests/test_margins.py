import subprocess
import sys
from pathlib import Path

import pytest

from nelpad import MeasurementError
from nelpad.margins import device_table, margins

ROOT = Path(__file__).parents[1]
SHOW = (ROOT / "tests/cases/margins_show.txt").read_text()


def test_margins_of_conducting_devices():
    found = margins(device_table(SHOW))
    assert found == pytest.approx({"m.xdut.xone.xm1": 200, "m.xdut.xone.xm2": 40, "m.xdut.xtwo.xm1": 30})


def test_device_without_current_is_left_out():
    assert "m.xdut.xone.xm3" not in margins(device_table(SHOW))


def test_smallest_margin_in_either_block_order(tmp_path):
    first, second = SHOW.split("\n\n")
    for order in ((first, second), (second, first)):
        (tmp_path / "run.log").write_text("\n\n".join(order))
        result = subprocess.run([sys.executable, "-m", "nelpad.margins", str(tmp_path)], cwd=ROOT,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        assert "margin_min_mv = 30.00" in result.stdout
        assert result.stdout.index("xtwo.xm1") < result.stdout.index("xone.xm2")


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
