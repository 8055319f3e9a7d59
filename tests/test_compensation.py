from pathlib import Path

import pytest

from nelpad import MeasurementError
from nelpad.compensation import compensation_parts, printed_values, probe_lines, ratios, subcircuit

CASES = Path(__file__).parent / "cases"
CELL = "nelpad_output_stage"


def parts_of(name):
    return compensation_parts(subcircuit((CASES / name).read_text(), CELL))


def test_extracted_fingers_in_either_orientation():
    parts = parts_of("compensation_extracted.spice")
    assert parts["p"] == ["x0", "x1"]
    assert parts["n"] == ["x3"]
    assert parts["cm1p"] == ["x46"] and parts["cm2p"] == ["x111"]
    assert parts["cm1n"] == ["x87"] and parts["cm2n"] == ["x128"]


def test_sense_device_and_stray_capacitor_are_left_out():
    parts = parts_of("compensation_extracted.spice")
    assert "x4" not in parts["p"] and "x2" not in parts["p"]
    assert "x129" not in parts["cm2p"]


def test_every_finger_is_summed():
    lines = probe_lines(parts_of("compensation_extracted.spice"))
    assert lines[0] == ("let cgs_p = abs(@m.xdut.xoutput.x0.msky130_fd_pr__pfet_01v8_lvt[cgs])"
                        " + abs(@m.xdut.xoutput.x1.msky130_fd_pr__pfet_01v8_lvt[cgs])")


def test_schematic_with_continuations_and_quoted_areas():
    parts = parts_of("compensation_schematic.spice")
    assert parts["p"] == ["xm1"] and parts["n"] == ["xm2"]
    assert parts["cm2n"] == ["xc4"]


def test_missing_capacitor_fails():
    text = (CASES / "compensation_schematic.spice").read_text().replace("XC4 GATE_N PAD", "XC4 GATE_N VSS")
    with pytest.raises(MeasurementError, match="lacks cm2n"):
        compensation_parts(subcircuit(text, CELL))


def test_missing_subcircuit_fails():
    with pytest.raises(MeasurementError, match="no subcircuit"):
        subcircuit("* empty\n", CELL)


def test_each_capacitor_against_its_own_device():
    values = {"cgs_p": 200e-15, "cgs_n": 100e-15, "cm1p": 100e-15, "cm2p": 50e-15, "cm1n": 80e-15, "cm2n": 40e-15}
    assert ratios(values) == pytest.approx({"cm1p": 0.5, "cm2p": 0.25, "cm1n": 0.8, "cm2n": 0.4})
    swapped = dict(values, cgs_p=100e-15, cgs_n=200e-15)
    assert ratios(swapped)["cm1n"] == pytest.approx(0.4)


def test_unprinted_value_fails():
    with pytest.raises(MeasurementError, match="printed no cm2n"):
        printed_values("cgs_p = 1e-13\ncm1p = 2e-13\n", ["cgs_p", "cm1p", "cm2n"])


def test_printed_values_read():
    assert printed_values("cgs_p = 2.63e-13\ncm1p = 1.862e-13\n", ["cgs_p", "cm1p"]) == {"cgs_p": 2.63e-13, "cm1p": 1.862e-13}
