import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from nelpad import MeasurementError
from nelpad.rawfile import write
from nelpad.thd import measure, thd

ROOT = Path(__file__).parents[1]
CASES = tomllib.loads((ROOT / "tests/cases/thd.toml").read_text())
OMEGA = 2 * np.pi * CASES["frequency_hz"]


def uneven_time(periods, seed=1):
    generator = np.random.default_rng(seed)
    stop = periods / CASES["frequency_hz"]
    steps = generator.uniform(CASES["min_step"], CASES["max_step"], int(2 * stop / CASES["min_step"]))
    time = np.concatenate([[0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def sine(case, time):
    wave = np.sin(OMEGA * time)
    for order, (amplitude, phase) in case["harmonics"].items():
        wave += amplitude * np.sin(int(order) * OMEGA * time + np.radians(phase))
    if "settling" in case:
        early = time < case["settling"]["periods"] / CASES["frequency_hz"]
        wave[early] += case["settling"]["second"] * np.sin(2 * OMEGA * time[early])
    return CASES["offset"] + CASES["amplitude"] * wave


def write_record(directory, time, pad, source=None):
    source = CASES["offset"] + CASES["amplitude"] * np.sin(OMEGA * time) if source is None else source
    write(directory / "thd.raw", "Transient Analysis", {"time": time, "v(pad)": pad, "v(src)": source})


def run_command(directory):
    return subprocess.run([sys.executable, "-m", "nelpad.thd", str(directory)], cwd=ROOT, capture_output=True, text=True)


# KNOWN DISTORTION
@pytest.mark.parametrize("case", CASES["sine"], ids=lambda case: case["name"])
def test_thd(tmp_path, case):
    time = uneven_time(5)
    assert np.ptp(np.diff(time)) > 0.5 * CASES["max_step"]
    value = thd(time, sine(case, time))
    if "thd_db" in case:
        assert value == pytest.approx(case["thd_db"], abs=case["tolerance_db"])
    else:
        assert value < case["below_db"]

    write_record(tmp_path, time, sine(case, time))
    done = run_command(tmp_path)
    assert done.returncode == 0, done.stderr
    assert re.search(r"^thd_db = (\S+)$", done.stdout, re.M)[1] == f"{value:.3f}"


def test_exactly_four_periods_pass(tmp_path):
    time = uneven_time(4)
    case = CASES["sine"][0]
    assert thd(time, sine(case, time)) == pytest.approx(case["thd_db"], abs=case["tolerance_db"])


# FAULTS
def expect_failure(directory, message):
    with pytest.raises(MeasurementError, match=re.escape(message)):
        measure(directory / "thd.raw")
    done = run_command(directory)
    assert done.returncode != 0
    assert done.stderr.strip().count("\n") == 0
    assert message in done.stderr


def test_short_record_fails(tmp_path):
    time = uneven_time(3.9)
    write_record(tmp_path, time, sine(CASES["sine"][0], time))
    expect_failure(tmp_path, "thd.raw: the record lasts 3.90 periods, fewer than 4")


def test_missing_vector_fails(tmp_path):
    time = uneven_time(5)
    write(tmp_path / "thd.raw", "Transient Analysis", {"time": time, "v(src)": sine(CASES["sine"][0], time)})
    expect_failure(tmp_path, "thd.raw lacks v(pad)")


def test_missing_file_fails(tmp_path):
    expect_failure(tmp_path, "thd.raw is missing")


def test_truncated_file_fails(tmp_path):
    time = uneven_time(5)
    write_record(tmp_path, time, sine(CASES["sine"][0], time))
    path = tmp_path / "thd.raw"
    path.write_bytes(path.read_bytes()[:-1000])
    expect_failure(tmp_path, "thd.raw is unreadable")


def test_wrong_stimulus_frequency_fails(tmp_path):
    time = uneven_time(5)
    pad = sine(CASES["sine"][0], time)
    write_record(tmp_path, time, pad, CASES["offset"] + CASES["amplitude"] * np.sin(2 * OMEGA * time))
    expect_failure(tmp_path, "thd.raw: v(src) is not a 10 kHz sine")
