import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nelpad import MeasurementError
from nelpad.peaking import peaking
from nelpad.rawfile import read_plots, read_vectors, write
from nelpad.thd import thd

ROOT = Path(__file__).parents[1]
CORNER_HZ = 1 / (2 * np.pi * 10e3 * 100e-12)


@pytest.fixture(scope="module")
def ngspice_files(tmp_path_factory):
    if not shutil.which("ngspice"):
        pytest.skip("ngspice is not installed")
    directory = tmp_path_factory.mktemp("ngspice")
    shutil.copy(ROOT / "tests/cases/rc_lowpass.sp", directory)
    subprocess.run(["ngspice", "-b", "rc_lowpass.sp"], cwd=directory, check=True, capture_output=True)
    return directory


def expect_refusal(path, message):
    with pytest.raises(MeasurementError, match=re.escape(message)):
        read_vectors(path, ["v(pad)"])


# NGSPICE OUTPUT
def test_ngspice_binary_ac(ngspice_files):
    vectors = read_vectors(ngspice_files / "rc_ac.raw", ["frequency", "v(pad)", "v(src)"])
    frequency = vectors["frequency"].real
    assert frequency.size == 101
    assert frequency[[0, -1]] == pytest.approx([1e3, 1e8])
    assert vectors["v(pad)"] == pytest.approx(1 / (1 + 1j * frequency / CORNER_HZ), rel=1e-9)
    assert peaking(frequency, vectors["v(pad)"] / vectors["v(src)"]) == 0.0


def test_ngspice_ascii_matches_binary(ngspice_files):
    binary = read_vectors(ngspice_files / "rc_ac.raw", ["frequency", "v(pad)"])
    ascii = read_vectors(ngspice_files / "rc_ac_ascii.raw", ["frequency", "v(pad)"])
    assert ascii["v(pad)"] == pytest.approx(binary["v(pad)"], rel=1e-12)


def test_ngspice_plots_in_one_file(ngspice_files):
    path = ngspice_files / "rc_tran.raw"
    assert len(read_plots(path)) == 2
    assert read_vectors(path, ["frequency", "v(pad)"])["frequency"].size == 31
    transient = read_vectors(path, ["time", "v(pad)", "v(src)"])
    assert thd(transient["time"], transient["v(src)"]) < -80
    assert thd(transient["time"], transient["v(pad)"]) < -80


def test_thd_command_on_ngspice_output(ngspice_files, tmp_path):
    shutil.copy(ngspice_files / "rc_tran.raw", tmp_path / "thd.raw")
    done = subprocess.run([sys.executable, "-m", "nelpad.thd", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert float(re.search(r"^thd_db = (\S+)$", done.stdout, re.M)[1]) < -80
    assert "fundamental at the pad: 0.4990 V peak" in done.stdout


def test_ngspice_cut_off_binary_is_refused(ngspice_files, tmp_path):
    data = (ngspice_files / "rc_ac.raw").read_bytes()
    for cut in (1, 16, 48, len(data) - data.index(b"Binary:\n") - 8):
        path = tmp_path / f"cut_{cut}.raw"
        path.write_bytes(data[:-cut])
        expect_refusal(path, f"cut_{cut}.raw is unreadable")


def test_ngspice_cut_off_ascii_is_refused(ngspice_files, tmp_path):
    data = (ngspice_files / "rc_ac_ascii.raw").read_bytes()
    last_point = data.rindex(b"\n 100\t")
    for end in (last_point, len(data) - 30):
        path = tmp_path / f"cut_{end}.raw"
        path.write_bytes(data[:end])
        expect_refusal(path, f"cut_{end}.raw is unreadable")


def test_ngspice_garbled_ascii_is_refused(ngspice_files, tmp_path):
    data = (ngspice_files / "rc_ac_ascii.raw").read_bytes()
    path = tmp_path / "garbled.raw"
    path.write_bytes(data.replace(b"e-01,", b"x-01,", 1))
    expect_refusal(path, "garbled.raw is unreadable")


# OWN WRITER AND EDGE CASES
@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_written_file_reads_back(tmp_path, binary):
    frequency = np.geomspace(1e3, 1e6, 7)
    time = np.linspace(0, 1e-3, 9)
    write(tmp_path / "both.raw", "AC Analysis", {"frequency": frequency + 0j, "v(pad)": 0.5j * frequency}, binary)
    write(tmp_path / "both.raw", "Transient Analysis", {"time": time, "v(pad)": -time}, binary, append=True)

    plots = read_plots(tmp_path / "both.raw")
    assert plots[0]["v(pad)"] == pytest.approx(0.5j * frequency)
    assert plots[1]["time"] == pytest.approx(time)
    assert read_vectors(tmp_path / "both.raw", ["v(pad)"])["v(pad)"] == pytest.approx(-time)


def test_empty_file_is_refused(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    expect_refusal(tmp_path / "empty.raw", "empty.raw holds no plot")


def test_file_of_text_is_refused(tmp_path):
    (tmp_path / "text.raw").write_text("no raw file here\n" * 20)
    expect_refusal(tmp_path / "text.raw", "text.raw is unreadable")


def test_values_that_are_not_finite_are_refused(tmp_path):
    write(tmp_path / "nan.raw", "AC Analysis", {"frequency": np.array([1e3, 1e4]) + 0j, "v(pad)": np.array([1, np.nan]) + 0j})
    expect_refusal(tmp_path / "nan.raw", "nan.raw: v(pad) holds values that are not finite")
