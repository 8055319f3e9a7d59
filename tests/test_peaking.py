import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from nelpad import MeasurementError
from nelpad.peaking import BINDING, STRETCH, describe, point_peaking, worst_peaking
from nelpad.rawfile import write

ROOT = Path(__file__).parents[1]
CASES = tomllib.loads((ROOT / "tests/cases/peaking.toml").read_text())


def lowpass(q):
    decades = np.log10(CASES["stop_hz"] / CASES["start_hz"])
    frequency = np.geomspace(CASES["start_hz"], CASES["stop_hz"], int(decades * CASES["points_per_decade"]) + 1)
    s = 1j * frequency / CASES["natural_hz"]
    return {"frequency": frequency + 0j, "v(pad)": 1 / (1 + s / q + s**2), "v(src)": np.ones(frequency.size, complex)}


def write_point(directory, point, q, binary=True):
    write(directory / "peaking_{}_{:02d}_{}.raw".format(*point), "AC Analysis", lowpass(q), binary)


def write_grid(directory, raised=()):
    q = {tuple(entry["point"]): entry["q"] for entry in raised}
    for point in dict.fromkeys(BINDING + STRETCH):
        write_point(directory, point, q.get(point, 0.5))


def run_command(directory):
    return subprocess.run([sys.executable, "-m", "nelpad.peaking", str(directory)], cwd=ROOT, capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in output.splitlines() if "=" in line)}


# KNOWN Q
@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
@pytest.mark.parametrize("case", CASES["lowpass"], ids=lambda case: f"q{case['q']}")
def test_lowpass_peaking(tmp_path, case, binary):
    write_point(tmp_path, (1, 0, 0), case["q"], binary)
    assert point_peaking(tmp_path, (1, 0, 0)) == pytest.approx(case["peaking_db"], abs=CASES["tolerance_db"])


def test_monotonic_response_gives_zero(tmp_path):
    write_point(tmp_path, (0, 3, 1), 0.3)
    assert point_peaking(tmp_path, (0, 3, 1)) == 0.0


def test_sweep_ending_below_the_peak_fails(tmp_path):
    response = {name: values[:150] for name, values in lowpass(1.5).items()}
    write(tmp_path / "peaking_0_00_0.raw", "AC Analysis", response)
    with pytest.raises(MeasurementError, match="still rises at the top of the sweep"):
        point_peaking(tmp_path, (0, 0, 0))


# WORST OF THE GRID
@pytest.mark.parametrize("case", CASES["grid"], ids=lambda case: case["name"])
def test_worst_point(tmp_path, case):
    write_grid(tmp_path, case["raised"])

    value, point = worst_peaking(tmp_path, BINDING)
    assert value == pytest.approx(case["peaking_db"], abs=CASES["tolerance_db"])
    assert describe(point) == case["worst"]

    value, point = worst_peaking(tmp_path, STRETCH)
    assert value == pytest.approx(case["peaking_1n_db"], abs=CASES["tolerance_db"])
    assert describe(point) == case["worst_1n"]

    done = run_command(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == pytest.approx(
        {"peaking_db": case["peaking_db"], "peaking_1n_db": case["peaking_1n_db"]}, abs=CASES["tolerance_db"])
    assert f"worst up to 150 pF: {case['worst']}" in done.stdout


def test_grid_covers_every_point():
    assert len(set(BINDING)) == 96
    assert len(set(STRETCH)) == 46


def test_command_reads_signoff_dir(tmp_path):
    write_grid(tmp_path)
    done = subprocess.run([sys.executable, "-m", "nelpad.peaking"], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"peaking_db": 0.0, "peaking_1n_db": 0.0}


# FAULTS
def expect_failure(directory, points, message):
    with pytest.raises(MeasurementError, match=re.escape(message)):
        worst_peaking(directory, points)
    done = run_command(directory)
    assert done.returncode != 0
    assert done.stderr.strip().count("\n") == 0
    assert message in done.stderr


def test_missing_load_point_fails(tmp_path):
    write_grid(tmp_path)
    (tmp_path / "peaking_2_07_1.raw").unlink()
    expect_failure(tmp_path, BINDING, "peaking_2_07_1.raw is missing")


def test_truncated_file_fails(tmp_path):
    write_grid(tmp_path)
    path = tmp_path / "peaking_0_03_0.raw"
    path.write_bytes(path.read_bytes()[:-100])
    expect_failure(tmp_path, BINDING, "peaking_0_03_0.raw is unreadable")


def test_file_cut_in_header_fails(tmp_path):
    write_grid(tmp_path)
    path = tmp_path / "peaking_1_15_1.raw"
    path.write_bytes(path.read_bytes()[:60])
    expect_failure(tmp_path, BINDING, "peaking_1_15_1.raw")


def test_missing_stretch_point_fails(tmp_path):
    write_grid(tmp_path)
    (tmp_path / "peaking_1_19_0.raw").unlink()
    assert worst_peaking(tmp_path, BINDING) == (0.0, BINDING[0])
    expect_failure(tmp_path, STRETCH, "peaking_1_19_0.raw is missing")


def test_missing_source_vector_fails(tmp_path):
    write_grid(tmp_path)
    response = lowpass(1.0)
    del response["v(src)"]
    write(tmp_path / "peaking_2_00_0.raw", "AC Analysis", response)
    expect_failure(tmp_path, BINDING, "peaking_2_00_0.raw lacks v(src)")


def test_inverted_source_fails(tmp_path):
    write_grid(tmp_path)
    response = lowpass(1.0)
    response["v(src)"] = -response["v(src)"]
    write(tmp_path / "peaking_0_09_1.raw", "AC Analysis", response)
    expect_failure(tmp_path, BINDING, "peaking_0_09_1.raw: v(src) is 1 at 180 deg at 1e+03 Hz, not +1")
