import json
import math

import numpy as np
import pytest

from nelpad import MeasurementError, model

# Two-pole loop: T = (wu / s) (1 - s / wz) / (1 + s / w2), with wu = G1 / Cm1, w2 = G3 / CL and wz = G3 / Cm1.
# Ideal followers, no parallel path and no parasitics reduce the nodal model to exactly this.
FU = 1e6
CM1 = 1e-12
G1 = 2 * math.pi * FU * CM1
G3 = 2 * math.pi * 1e9 * CM1
TINY = 1e-30


def two_pole(gm1_total=G1):
    p = {name: 0.0 for name in model.PARAMETERS}
    p.update({name: TINY for name in model.POSITIVE})
    p.update({name: 0.0 for name in model.SUPPLY_PARAMETERS})
    p.update({
        "gm1_n": gm1_total / 2, "gm1_p": gm1_total / 2,
        "gx": 1.0, "cx": 1.0, "f_fold_n": 1e15, "f_fold_p": 1e15,
        "a2_n": 1.0, "a2_p": 1.0, "gf_n": 1e3, "gf_p": 1e3,
        "gm3_n": G3 / 2, "gm3_p": G3 / 2,
        "cm1_n": CM1 / 2, "cm1_p": CM1 / 2,
        "rs": 1e-3,
        "noise_input_white": 10e-9, "noise_input_corner": 1e3, "noise_input_exponent": 1.0,
        "noise_parallel_white": 10e-9, "noise_parallel_corner": 1e3, "noise_parallel_exponent": 1.0,
        "noise_parallel_out_white": 0.0, "noise_parallel_out_corner": 0.0,
        "offset_terms": [{"device": "a", "gain": 1.0, "sigma_vth": 3e-3}, {"device": "b", "gain": -0.5, "sigma_vth": 8e-3}],
    })
    return p


def closed_form(q):
    # second-order low-pass of quality factor q: peak over DC
    return 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q))) if q > 1 / math.sqrt(2) else 0.0


def test_two_pole_phase_margin():
    load_for_w2_at_wu = G3 / (2 * math.pi * FU)
    margin, crossing = model.phase_margin(two_pole(), model.capacitive_load(load_for_w2_at_wu))
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    assert crossing == pytest.approx(x * FU, rel=2e-3)
    expected = 90 - math.degrees(math.atan(x)) - math.degrees(math.atan(x * FU / 1e9))
    assert margin == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("ratio", [0.25, 1.0, 4.0])
def test_two_pole_peaking(ratio):
    # w2 = wu / ratio gives Q = sqrt(ratio)
    load = ratio * G3 / (2 * math.pi * FU)
    assert model.peaking_db(two_pole(), model.capacitive_load(load)) == pytest.approx(closed_form(math.sqrt(ratio)), abs=0.03)


def test_peaking_catches_a_factor_of_two_in_gm1():
    load = G3 / (2 * math.pi * FU)
    assert model.peaking_db(two_pole(2 * G1), model.capacitive_load(load)) == pytest.approx(closed_form(math.sqrt(2)), abs=0.03)
    assert abs(closed_form(math.sqrt(2)) - closed_form(1.0)) > 1


def test_zout_is_inductive_below_crossover():
    # unity-gain two-pole loop: Zout = s / (G3 wu) well below fu
    z = model.closed_loop_zout(two_pole(), [1e3])[0]
    assert abs(z) == pytest.approx(2 * math.pi * 1e3 / (G3 * 2 * math.pi * FU), rel=0.01)
    assert np.angle(z, deg=True) == pytest.approx(90, abs=1)


def test_offset_sigma_adds_in_power():
    assert model.offset_sigma(two_pole()) == pytest.approx(5e-3, rel=1e-9, abs=0)


def test_noise_with_no_parallel_path_is_the_input_stage():
    p = two_pole()
    assert model.input_noise_density(p, [1e3])[0] == pytest.approx(10e-9 * math.sqrt(2), rel=1e-6, abs=0)


def test_supply_feed_sign():
    # A block that draws current from PAD as VDD rises pulls PAD down.
    p = two_pole()
    p["output_stage.pad.vdd.g"] = 1e-6
    gain = model._solve(p, [10.0], np.array([0, 1, 0]))[0, model.node("pad")]
    assert gain.real < 0


def write(tmp_path, data):
    path = tmp_path / "model_parameters.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def test_parameters_round_trip(tmp_path):
    p = model.load_parameters(write(tmp_path, two_pole()))
    assert p["gm1_n"] == G1 / 2


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        model.load_parameters(tmp_path / "model_parameters.json")


def test_garbled_file_fails(tmp_path):
    text = json.dumps(two_pole())[:200]
    with pytest.raises(MeasurementError, match="not readable"):
        model.load_parameters(write(tmp_path, text))


def test_missing_parameter_fails(tmp_path):
    p = two_pole()
    del p["cm1_p"]
    with pytest.raises(MeasurementError, match="lacks cm1_p"):
        model.load_parameters(write(tmp_path, p))


def test_non_number_fails(tmp_path):
    p = two_pole()
    p["gm3_n"] = "3 mS"
    with pytest.raises(MeasurementError, match="gm3_n is not a number"):
        model.load_parameters(write(tmp_path, p))


def test_negative_capacitance_fails(tmp_path):
    p = two_pole()
    p["cx"] = -1e-12
    with pytest.raises(MeasurementError, match="cx must be positive"):
        model.load_parameters(write(tmp_path, p))


def test_garbled_offset_term_fails(tmp_path):
    p = two_pole()
    p["offset_terms"][1] = {"device": "b", "gain": "high"}
    with pytest.raises(MeasurementError, match="garbled"):
        model.load_parameters(write(tmp_path, p))


def test_supply_paths_add_to_the_whole():
    p = two_pole()
    p["output_stage.pad.vdd.g"] = 1e-6
    p["followers.gate_p.vdd.c"] = 50e-15
    p["input_stage.drive_n.vdd.g"] = -2e-9
    paths = model.supply_paths(p, [1e5, 1e6], "vdd")
    whole = model._solve(p, [1e5, 1e6], np.array([0, 1, 0]))[:, model.node("pad")]
    assert np.allclose(sum(paths.values()), whole, rtol=1e-9, atol=0)
    assert np.all(paths["pad_network"] == 0)
    assert abs(paths["followers"][1]) > abs(paths["followers"][0])


def test_output_current_noise_is_referred_through_gm1():
    p = two_pole()
    p.update({"noise_input_white": 0.0, "noise_parallel_out_white": 1e-12, "noise_parallel_out_corner": 0.0})
    assert model.input_noise_density(p, [1e4])[0] == pytest.approx(1e-12 / (G1 / 2), rel=1e-6, abs=0)
