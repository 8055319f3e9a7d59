import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from nelpad import MeasurementError
from nelpad.psrr import rejections
from nelpad.rawfile import write

ROOT = Path(__file__).parents[1]
CASES = tomllib.loads((ROOT / "tests/cases/psrr.toml").read_text())
FIGURES = ("psrr_vdd_db", "psrr_vss_db", "psrr_vdd_1mhz_db", "psrr_vss_1mhz_db")


def sweep():
    decades = np.log10(CASES["stop_hz"] / CASES["start_hz"])
    return np.geomspace(CASES["start_hz"], CASES["stop_hz"], int(decades * CASES["points_per_decade"]) + 1)


def write_case(directory, case):
    frequency = sweep()
    unit = np.ones(frequency.size, complex)
    for load in range(2):
        write(directory / f"psrr_sig_{load}.raw", "AC Analysis",
              {"frequency": frequency + 0j, "v(pad)": case["signal_gain"][load] * unit, "v(src)": unit})
        for supply in ("vdd", "vss"):
            leak = case[f"{supply}_gain"][load] * 1j * frequency / 10e3
            write(directory / f"psrr_{supply}_{load}.raw", "AC Analysis",
                  {"frequency": frequency + 0j, "v(pad)": leak, f"v({supply})": unit})


def run_command(directory):
    return subprocess.run([sys.executable, "-m", "nelpad.psrr", str(directory)], cwd=ROOT, capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in output.splitlines() if "=" in line)}


# KNOWN RATIOS AND THE WORST LOAD
@pytest.mark.parametrize("case", CASES["case"], ids=lambda case: case["name"])
def test_rejection(tmp_path, case):
    write_case(tmp_path, case)
    tolerance = CASES["tolerance_db"]
    assert min(rejections(tmp_path, "vdd", 10e3)) == pytest.approx(case["psrr_vdd_db"], abs=tolerance)
    assert min(rejections(tmp_path, "vss", 1e6)) == pytest.approx(case["psrr_vss_1mhz_db"], abs=tolerance)

    done = run_command(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == pytest.approx({name: case[name] for name in FIGURES}, abs=tolerance)
    assert f"worst vdd at 10 kHz: {case['worst_vdd']}" in done.stdout
    assert f"worst vss at 10 kHz: {case['worst_vss']}" in done.stdout


# FAULTS
KNOWN = CASES["case"][0]


def expect_failure(directory, supply, message):
    with pytest.raises(MeasurementError, match=re.escape(message)):
        rejections(directory, supply, 10e3)
    done = run_command(directory)
    assert done.returncode != 0
    assert done.stderr.strip().count("\n") == 0
    assert message in done.stderr


def test_inverted_vss_fails(tmp_path):
    write_case(tmp_path, KNOWN)
    frequency = sweep()
    write(tmp_path / "psrr_vss_1.raw", "AC Analysis",
          {"frequency": frequency + 0j, "v(pad)": 1e-3 * np.ones(frequency.size, complex), "v(vss)": -np.ones(frequency.size, complex)})
    expect_failure(tmp_path, "vss", "psrr_vss_1.raw: v(vss) is 1 at 180 deg")


def test_vdd_stimulus_in_vss_file_fails(tmp_path):
    write_case(tmp_path, KNOWN)
    frequency = sweep()
    unit = np.ones(frequency.size, complex)
    write(tmp_path / "psrr_vss_0.raw", "AC Analysis",
          {"frequency": frequency + 0j, "v(pad)": 1e-3 * unit, "v(vdd)": unit, "v(vss)": 0 * unit})
    expect_failure(tmp_path, "vss", "psrr_vss_0.raw carries the AC stimulus on v(vdd), not on v(vss)")


def test_quiet_supply_fails(tmp_path):
    write_case(tmp_path, KNOWN)
    frequency = sweep()
    unit = np.ones(frequency.size, complex)
    write(tmp_path / "psrr_vdd_0.raw", "AC Analysis", {"frequency": frequency + 0j, "v(pad)": 1e-3 * unit, "v(vdd)": 0 * unit})
    expect_failure(tmp_path, "vdd", "psrr_vdd_0.raw: v(vdd) is 0")


def test_missing_file_fails(tmp_path):
    write_case(tmp_path, KNOWN)
    (tmp_path / "psrr_vdd_1.raw").unlink()
    expect_failure(tmp_path, "vdd", "psrr_vdd_1.raw is missing")


def test_missing_supply_vector_fails(tmp_path):
    write_case(tmp_path, KNOWN)
    frequency = sweep()
    write(tmp_path / "psrr_vdd_0.raw", "AC Analysis", {"frequency": frequency + 0j, "v(pad)": np.ones(frequency.size, complex)})
    expect_failure(tmp_path, "vdd", "psrr_vdd_0.raw lacks v(vdd)")


def test_truncated_file_fails(tmp_path):
    write_case(tmp_path, KNOWN)
    path = tmp_path / "psrr_sig_1.raw"
    path.write_bytes(path.read_bytes()[:-16])
    expect_failure(tmp_path, "vdd", "psrr_sig_1.raw is unreadable")


def test_sweep_short_of_one_megahertz_fails(tmp_path):
    write_case(tmp_path, KNOWN)
    frequency = sweep()[:45]
    unit = np.ones(frequency.size, complex)
    write(tmp_path / "psrr_vss_1.raw", "AC Analysis", {"frequency": frequency + 0j, "v(pad)": 1e-3 * unit, "v(vss)": unit})
    with pytest.raises(MeasurementError, match="psrr_vss_1.raw does not reach 1e"):
        rejections(tmp_path, "vss", 1e6)
    assert run_command(tmp_path).returncode != 0
