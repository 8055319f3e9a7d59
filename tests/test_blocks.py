import math

import numpy as np
import pytest

from nelpad import MeasurementError, blocks
from nelpad.rawfile import write

OMEGA = 2 * np.pi * np.array(blocks.FREQUENCIES)


def approx(value, rel=1e-6):
    # no absolute floor, since capacitances are far below pytest's default of 1e-12
    return pytest.approx(value, rel=rel, abs=0)


def test_noise_fit_recovers_floor_and_corner():
    frequency = np.geomspace(10, 1e6, 51)
    white, corner, exponent = blocks.noise_fit(frequency, 20e-9 * np.sqrt(1 + (3e3 / frequency) ** 0.87))
    assert white == approx(20e-9, rel=1e-4)
    assert corner == approx(3e3, rel=1e-3)
    assert exponent == approx(0.87, rel=1e-3)


def test_noise_fit_separates_current_behind_a_gain():
    frequency = np.geomspace(10, 1e6, 51)
    gain = 20e-6 / (1 + 1j * frequency / 15e3)
    density = np.sqrt(150e-9 ** 2 * (1 + 1e3 / frequency) + 2e-12 ** 2 * (1 + 5e3 / frequency) / np.abs(gain) ** 2)
    white, corner, exponent, current, current_corner = blocks.noise_fit(frequency, density, gain)
    assert exponent == approx(1, rel=1e-3)
    assert white == approx(150e-9, rel=1e-3) and corner == approx(1e3, rel=1e-2)
    assert current == approx(2e-12, rel=1e-3) and current_corner == approx(5e3, rel=1e-2)


def test_noise_fit_refuses_a_resonance():
    frequency = np.geomspace(10, 1e6, 51)
    density = 20e-9 * (1 + 10 * np.exp(-np.log(frequency / 1e4) ** 2))
    with pytest.raises(MeasurementError, match="not white plus flicker"):
        blocks.noise_fit(frequency, density)


def test_parallel_path_split():
    gmx, gx, cx, gmy = -17e-6, 34e-9, 9.3e-12, -1.0e-6
    x = gmx / (gx + 1j * OMEGA * cx)
    y = {("DRIVE_N", "IN"): gmy * x, ("DRIVE_P", "IN"): 1.2 * gmy * x}
    for node in ("DRIVE_N", "DRIVE_P", "FB"):
        y[node, node] = 1e-7 + 1j * OMEGA * 5e-15
    p = blocks.parallel_path_parameters(y, x, cx)
    assert p["gmx"] == approx(gmx, rel=1e-9)
    assert p["gx"] == approx(gx, rel=1e-9)
    assert p["gmy_n"] == approx(gmy, rel=1e-9)
    assert p["gmy_p"] == approx(1.2 * gmy, rel=1e-9)


def test_follower_gain_and_capacitances():
    # follower into GATE_N: i = gf (v_gate - a2 v_drive) + s cgs (v_gate - v_drive) + s cgate v_gate
    gf, a2, cgs, cdrive, cgate = 230e-6, 0.985, 97e-15, 18e-15, 33e-15
    y = {}
    for side in ("N", "P"):
        drive, gate = f"DRIVE_{side}", f"GATE_{side}"
        y[gate, gate] = gf + 1j * OMEGA * (cgs + cgate)
        y[gate, drive] = -gf * a2 - 1j * OMEGA * cgs
        y[drive, gate] = -1j * OMEGA * cgs
        y[drive, drive] = 1j * OMEGA * (cgs + cdrive)
    p = blocks.followers_parameters(y)
    assert p["a2_n"] == approx(a2, rel=1e-9)
    assert p["gf_p"] == approx(gf, rel=1e-9)
    assert p["cgs_f_n"] == approx(cgs, rel=1e-6)
    assert p["c_drive_f_n"] == approx(cdrive, rel=1e-6)
    assert p["c_gate_f_p"] == approx(cgate, rel=1e-6)


def test_output_stage_signs():
    y = {key: np.zeros(len(OMEGA), complex) for key in
         [(row, column) for row in ("DRIVE_N", "DRIVE_P", "GATE_N", "GATE_P", "PAD") for column in ("DRIVE_N", "DRIVE_P", "GATE_N", "GATE_P", "PAD")]}
    y["PAD", "GATE_N"] += 3.7e-3 - 1j * OMEGA * (130e-15 + 84e-15)
    y["PAD", "GATE_P"] += 2.8e-3 - 1j * OMEGA * (125e-15 + 90e-15)
    y["GATE_N", "PAD"] += -1j * OMEGA * 130e-15
    y["GATE_P", "PAD"] += -1j * OMEGA * 125e-15
    y["PAD", "DRIVE_N"] += -1j * OMEGA * 196e-15
    y["PAD", "DRIVE_P"] += -1j * OMEGA * 190e-15
    y["PAD", "PAD"] += 160e-6 + 1j * OMEGA * (196e-15 + 190e-15 + 130e-15 + 125e-15 + 60e-15)
    y["GATE_N", "GATE_N"] += 1j * OMEGA * (130e-15 + 300e-15)
    y["GATE_P", "GATE_P"] += 1j * OMEGA * (125e-15 + 640e-15)
    y["DRIVE_N", "DRIVE_N"] += 5e-9 + 1j * OMEGA * (196e-15 + 15e-15)
    y["DRIVE_P", "DRIVE_P"] += 6e-9 + 1j * OMEGA * (190e-15 + 15e-15)
    y["DRIVE_N", "GATE_N"] += 4.3e-6
    p = blocks.output_stage_parameters(y)
    assert p["gm3_n"] == approx(3.7e-3) and p["gm3_p"] == approx(2.8e-3)
    assert p["cm1_n"] == approx(196e-15, rel=1e-6) and p["cm1_p"] == approx(190e-15, rel=1e-6)
    assert p["cgs3_n"] == approx(300e-15, rel=1e-6) and p["cgs3_p"] == approx(640e-15, rel=1e-6)
    assert p["cdg3_n"] == approx(84e-15) and p["cdg3_p"] == approx(90e-15)
    assert p["c_pad_out"] == approx(60e-15, rel=1e-6)
    assert p["gab_nn"] == approx(4.3e-6) and p["gab_np"] == 0


def test_printed_values_and_missing_name():
    text = "v(pad) = 9.0009215372e-01\nshift0 = 9.0004086443e-01\n"
    assert blocks.printed(text, ["v(pad)", "shift0"]) == {"v(pad)": 0.90009215372, "shift0": 0.90004086443}
    with pytest.raises(MeasurementError, match="printed no shift1"):
        blocks.printed(text, ["shift1"])


def test_offset_terms_gain_and_sigma():
    devices = [("xdut.xparallel.xm20", "sky130_fd_pr__nfet_01v8_lvt", 15.0, 2.0, 1.0),
               ("xdut.xparallel.xm28", "sky130_fd_pr__nfet_01v8", 6.0, 6.0, 1.0)]
    text = "v(pad) = 0.900\nshift0 = 0.89905\nshift1 = 0.9009\n"
    coefficients = {"sky130_fd_pr__nfet_01v8_lvt": 5.456e-3, "sky130_fd_pr__nfet_01v8": 3.356e-3}
    first, second = blocks.offset_terms(text, devices, coefficients)
    assert first["gain"] == approx(-0.95, rel=1e-6) and second["gain"] == approx(0.9, rel=1e-6)
    assert first["sigma_vth"] == approx(5.456e-3 / math.sqrt(30), rel=1e-9)
    scale = (0.008 * 8 / 6 + 0.992) * (0.035 * 7 / 6 + 0.965) * (0.001 * 56 / 36 + 0.999)
    assert second["sigma_vth"] == approx(3.356e-3 * scale / 6, rel=1e-9)


def test_pelgrom_coefficients_from_the_kit_file(tmp_path):
    models = tmp_path / "models_global.spice"
    models.write_text("".join(f"+ {name} = {k + 1}e-03 ; VT\n" for k, name in enumerate(blocks.PELGROM.values())))
    header = tmp_path / "header.spice"
    header.write_text(f".include {models}\n")
    coefficients = blocks.pelgrom_coefficients(header)
    assert coefficients["sky130_fd_pr__nfet_01v8"] == 1e-3
    assert coefficients["sky130_fd_pr__pfet_01v8_lvt"] == 4e-3
    models.write_text("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3e-3\n")
    with pytest.raises(MeasurementError, match="gives no"):
        blocks.pelgrom_coefficients(header)
    header.write_text("* no models\n")
    with pytest.raises(MeasurementError, match="includes no"):
        blocks.pelgrom_coefficients(header)


def test_fet_devices_reads_extracted_and_schematic_sizes():
    text = """.subckt nelpad_parallel_path IN FB DRIVE_N DRIVE_P REF_PARALLEL ENB VDD VSS
XM15 BOTTOM_R IN TAIL_P TAIL_P sky130_fd_pr__pfet_01v8 L=0.2 W=150 nf=6 ad='int((nf+1)/2) * W/nf * 0.29' mult=1 m=1
X3 x casc_n bottom_r VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 w=4 l=1
XC2 X X_REF sky130_fd_pr__cap_mim_m3_1 W=68 L=68 MF=1 m=1
.ends
"""
    devices = blocks.fet_devices(text)
    assert devices == [("xdut.xparallel.xm15", "sky130_fd_pr__pfet_01v8", 150.0, 0.2, 1.0),
                       ("xdut.xparallel.x3", "sky130_fd_pr__nfet_01v8_lvt", 4.0, 1.0, 1.0)]


def test_admittance_file_missing_a_current_fails(tmp_path):
    frequency = np.array(blocks.FREQUENCIES) + 0j
    write(tmp_path / "cell_pad.raw", "AC Analysis", {"frequency": frequency, "i(vpad)": frequency * 0})
    with pytest.raises(MeasurementError, match="lacks i\\(vfb\\)"):
        blocks.admittances(tmp_path, "cell", ["PAD", "FB"], [])


def test_admittance_sign_and_frequencies(tmp_path):
    frequency = np.array(blocks.FREQUENCIES) + 0j
    for column in ("PAD", "FB"):
        current = -2e-3 * np.ones(len(frequency)) if column == "PAD" else 2e-3 * np.ones(len(frequency))
        write(tmp_path / f"cell_{column.lower()}.raw", "AC Analysis",
              {"frequency": frequency, "i(vpad)": current + 0j, "i(vfb)": -current + 0j})
    y, _ = blocks.admittances(tmp_path, "cell", ["PAD", "FB"], [])
    assert blocks.pad_network_parameters({**y, ("PAD", "PAD"): y["PAD", "PAD"], ("FB", "FB"): y["FB", "FB"]})["rs"] == approx(500)
    write(tmp_path / "cell_fb.raw", "AC Analysis", {"frequency": frequency[:3], "i(vpad)": frequency[:3], "i(vfb)": frequency[:3]})
    with pytest.raises(MeasurementError, match="is not at"):
        blocks.admittances(tmp_path, "cell", ["PAD", "FB"], [])
