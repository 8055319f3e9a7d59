import numpy as np
import pytest

from nelpad import MeasurementError
from nelpad.peaking_map import LOADS_PF, map_peaking
from nelpad.rawfile import write


def lowpass(q):
    frequency = np.geomspace(1e3, 3e8, 1101)
    s = 1j * frequency / 2e6
    return {"frequency": frequency + 0j, "v(pad)": 1 / (1 + s / q + s**2), "v(src)": np.ones(frequency.size, complex)}


def write_map(directory, q_of, sign=1):
    for resistor in range(2):
        for load in LOADS_PF:
            response = lowpass(q_of(float(load), resistor))
            response["v(src)"] = sign * response["v(src)"]
            write(directory / f"peaking_map_{load}pf_{resistor}.raw", "AC Analysis", response)


def test_each_point_is_its_own_load(tmp_path):
    # Q of 1 at 1 nF alone (1.249 dB), Q of 2 at 10 nF with 5 kOhm (6.30 dB), no peak elsewhere
    q = {(1000.0, 0): 1.0, (10000.0, 1): 2.0}
    write_map(tmp_path, lambda load, resistor: q.get((load, resistor), 0.5))
    points = map_peaking(tmp_path)
    assert points[1000.0, 0] == pytest.approx(1.249, abs=0.02)
    assert points[10000.0, 1] == pytest.approx(6.301, abs=0.02)
    assert points[1000.0, 1] == 0.0 and points[10000.0, 0] == 0.0
    assert len(points) == 2 * len(LOADS_PF)


def test_missing_load_fails(tmp_path):
    write_map(tmp_path, lambda load, resistor: 0.5)
    (tmp_path / "peaking_map_330pf_1.raw").unlink()
    with pytest.raises(MeasurementError, match="peaking_map_330pf_1.raw is missing"):
        map_peaking(tmp_path)


def test_swapped_source_fails(tmp_path):
    write_map(tmp_path, lambda load, resistor: 0.5, sign=-1)
    with pytest.raises(MeasurementError, match="not \\+1"):
        map_peaking(tmp_path)
