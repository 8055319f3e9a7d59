import json
import math
from pathlib import Path

import numpy as np

from nelpad import MeasurementError

# Small-signal parameters, each taken from a block simulation at the corner (nelpad.blocks).
# Conductances and transconductances in S, capacitances in F, resistances in Ohm.
PARAMETERS = {
    # input transconductor, into each drive node
    "gm1_n": "S", "gm1_p": "S",
    "f_fold_n": "Hz", "f_fold_p": "Hz",  # pole of the folded cascode behind gm1
    "g1_n": "S", "g1_p": "S",
    "c1_n": "F", "c1_p": "F",
    "c_fb_input": "F",

    # parallel path: integrator at X, then the output transconductor into each drive node
    "gmx": "S", "gx": "S", "cx": "F",
    "gmy_n": "S", "gmy_p": "S",
    "g_par_n": "S", "g_par_p": "S",
    "c_par_n": "F", "c_par_p": "F",
    "c_fb_parallel": "F",

    # followers
    "a2_n": "", "a2_p": "",
    "gf_n": "S", "gf_p": "S",
    "cgs_f_n": "F", "cgs_f_p": "F",
    "c_drive_f_n": "F", "c_drive_f_p": "F",
    "c_gate_f_n": "F", "c_gate_f_p": "F",

    # output pair, compensation and class-AB injection
    "gm3_n": "S", "gm3_p": "S",
    "g_out": "S",
    "cm1_n": "F", "cm1_p": "F",
    "cm2_n": "F", "cm2_p": "F",
    "cgs3_n": "F", "cgs3_p": "F",
    "cdg3_n": "F", "cdg3_p": "F",  # drain charge of the output device on its gate, beyond Cm2
    "g_drive_out_n": "S", "g_drive_out_p": "S",
    "c_drive_out_n": "F", "c_drive_out_p": "F",
    "gab_nn": "S", "gab_np": "S", "gab_pn": "S", "gab_pp": "S",
    "c_pad_out": "F",

    # pad network
    "rs": "Ohm", "c_fb_pad": "F", "c_pad": "F",
}

POSITIVE = {name for name, unit in PARAMETERS.items() if unit in ("F", "Ohm", "Hz") and not name.startswith("cdg3")} | {
    "gm1_n", "gm1_p", "gx", "a2_n", "a2_p", "gf_n", "gf_p", "gm3_n", "gm3_p"}

NODES = ("drive_n", "drive_p", "gate_n", "gate_p", "pad", "fb")
SOURCES = ("in", "vdd", "vss")

# Supply feed: the current each block draws from a node per volt on a supply, as g + sC.
SUPPLY_NODES = {
    "input_stage": ("drive_n", "drive_p", "fb"),
    "parallel_path": ("drive_n", "drive_p", "fb"),
    "followers": ("drive_n", "drive_p", "gate_n", "gate_p"),
    "output_stage": ("drive_n", "drive_p", "gate_n", "gate_p", "pad"),
    "pad_network": ("pad", "fb"),
}
SUPPLY_PARAMETERS = [f"{block}.{node}.{supply}.{part}" for block, nodes in SUPPLY_NODES.items()
                     for node in nodes for supply in ("vdd", "vss") for part in ("g", "c")]

# Noise: each transconductor's input-referred noise as a white floor with a flicker corner and exponent,
# and the current noise of the parallel path's output transconductor at a drive node.
NOISE_PARAMETERS = ("noise_input_white", "noise_input_corner", "noise_input_exponent",
                    "noise_parallel_white", "noise_parallel_corner", "noise_parallel_exponent",
                    "noise_parallel_out_white", "noise_parallel_out_corner")


def load_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name} is missing from {path.parent}")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path.name} is not readable JSON ({error})") from None
    if not isinstance(data, dict):
        raise MeasurementError(f"{path.name} holds no parameter table")

    names = [*PARAMETERS, *SUPPLY_PARAMETERS, *NOISE_PARAMETERS, "offset_terms"]
    missing = [name for name in names if name not in data]
    if missing:
        raise MeasurementError(f"{path.name} lacks {', '.join(missing[:5])}{' ...' if len(missing) > 5 else ''}")
    for name in [*PARAMETERS, *SUPPLY_PARAMETERS, *NOISE_PARAMETERS]:
        value = data[name]
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise MeasurementError(f"{path.name}: {name} is not a number ({value!r})")
        if name in POSITIVE and value <= 0:
            raise MeasurementError(f"{path.name}: {name} must be positive, not {value}")
    terms = data["offset_terms"]
    if not isinstance(terms, list) or not terms:
        raise MeasurementError(f"{path.name}: offset_terms holds no device")
    for term in terms:
        if not (isinstance(term, dict) and {"device", "gain", "sigma_vth"} <= term.keys()
                and all(isinstance(term[key], (int, float)) and math.isfinite(term[key]) for key in ("gain", "sigma_vth"))):
            raise MeasurementError(f"{path.name}: offset term {term!r} is garbled")
    return data


# NODAL EQUATIONS

def input_transconductance(p, s):
    """Current drawn from each drive node per volt of IN - FB through the folded cascode."""
    return (p["gm1_n"] / (1 + s / (2 * np.pi * p["f_fold_n"])),
            p["gm1_p"] / (1 + s / (2 * np.pi * p["f_fold_p"])))


def parallel_transconductance(p, s):
    """Current drawn from each drive node per volt of IN - FB through the integrator at X."""
    x = p["gmx"] / (p["gx"] + s * p["cx"])
    return p["gmy_n"] * x, p["gmy_p"] * x


def supply_feed(p, s, supply, blocks=SUPPLY_NODES):
    feed = dict.fromkeys(NODES, 0j)
    for block in blocks:
        nodes = SUPPLY_NODES[block]
        for node in nodes:
            feed[node] += p[f"{block}.{node}.{supply}.g"] + s * p[f"{block}.{node}.{supply}.c"]
    return feed


def equations(p, s, load_admittance=0.0, loop_open=False):
    """Rows of KCL, each the current leaving a node, as a matrix over NODES and a matrix over SOURCES.

    With loop_open, the transconductors see FB as a source (column "in" then carries minus FB)."""
    index = {node: k for k, node in enumerate(NODES)}
    a = np.zeros((len(NODES), len(NODES)), complex)
    b = np.zeros((len(NODES), len(SOURCES)), complex)
    dn, dp, gn, gp, pad, fb = (index[node] for node in NODES)

    def couple(i, j, y):
        a[i, i] += y
        a[j, j] += y
        a[i, j] -= y
        a[j, i] -= y

    # transconductors on IN - FB
    par_n, par_p = parallel_transconductance(p, s)
    main_n, main_p = input_transconductance(p, s)
    for node, gm in ((dn, main_n + par_n), (dp, main_p + par_p)):
        b[node, 0] -= gm
        if not loop_open:
            a[node, fb] -= gm

    # drive nodes to ground
    a[dn, dn] += p["g1_n"] + p["g_par_n"] + p["g_drive_out_n"] + s * (p["c1_n"] + p["c_par_n"] + p["c_drive_out_n"] + p["c_drive_f_n"])
    a[dp, dp] += p["g1_p"] + p["g_par_p"] + p["g_drive_out_p"] + s * (p["c1_p"] + p["c_par_p"] + p["c_drive_out_p"] + p["c_drive_f_p"])

    # followers: GATE = a2 DRIVE behind 1/gf, with Cgs across
    for drive, gate, side in ((dn, gn, "n"), (dp, gp, "p")):
        a[gate, gate] += p[f"gf_{side}"] + s * (p[f"cgs3_{side}"] + p[f"c_gate_f_{side}"])
        a[gate, drive] -= p[f"gf_{side}"] * p[f"a2_{side}"]
        couple(drive, gate, s * p[f"cgs_f_{side}"])

    # class-AB injection into the drive nodes
    a[dn, gn] += p["gab_nn"]
    a[dn, gp] += p["gab_np"]
    a[dp, gn] += p["gab_pn"]
    a[dp, gp] += p["gab_pp"]

    # output pair and compensation
    a[pad, gn] += p["gm3_n"]
    a[pad, gp] += p["gm3_p"]
    a[pad, gn] -= s * p["cdg3_n"]
    a[pad, gp] -= s * p["cdg3_p"]
    a[pad, pad] += p["g_out"] + s * (p["c_pad_out"] + p["c_pad"]) + load_admittance
    for node, capacitor in ((dn, "cm1_n"), (dp, "cm1_p"), (gn, "cm2_n"), (gp, "cm2_p")):
        couple(node, pad, s * p[capacitor])

    # pad network and FB loading
    couple(pad, fb, 1 / p["rs"])
    a[fb, fb] += s * (p["c_fb_pad"] + p["c_fb_input"] + p["c_fb_parallel"])

    # supplies
    for column, supply in ((1, "vdd"), (2, "vss")):
        for node, y in supply_feed(p, s, supply).items():
            b[index[node], column] -= y
    return a, b


def _solve(p, frequency, drive, load_admittance=None, loop_open=False):
    frequency = np.atleast_1d(np.asarray(frequency, float))
    result = np.zeros((frequency.size, len(NODES)), complex)
    for k, f in enumerate(frequency):
        s = 2j * np.pi * f
        load = 0.0 if load_admittance is None else load_admittance(s)
        a, b = equations(p, s, load, loop_open)
        result[k] = np.linalg.solve(a, b @ drive(s) if callable(drive) else b @ drive)
    return result


def node(name):
    return NODES.index(name)


# FIGURES

def closed_loop_zout(p, frequency):
    """Output impedance at PAD with IN held, for a unit current into PAD."""
    frequency = np.atleast_1d(np.asarray(frequency, float))
    result = np.zeros(frequency.size, complex)
    for k, f in enumerate(frequency):
        a, _ = equations(p, 2j * np.pi * f)
        current = np.zeros(len(NODES), complex)
        current[node("pad")] = 1
        result[k] = np.linalg.solve(a, current)[node("pad")]
    return result


def capacitive_load(capacitance, resistance=None):
    return lambda s: s * capacitance + (0 if resistance is None else 1 / resistance)


def closed_loop_gain(p, frequency, load=None):
    return _solve(p, frequency, np.array([1, 0, 0]), load)[:, node("pad")]


def loop_gain(p, frequency, load=None):
    """Return ratio around the loop, broken where FB enters the transconductors."""
    return -_solve(p, frequency, np.array([-1, 0, 0]), load, loop_open=True)[:, node("fb")]


def rejection_db(p, frequency, supply, load=None):
    """Supply to PAD in dB below the supply (positive is rejection)."""
    drive = np.array([0, 1, 0]) if supply == "vdd" else np.array([0, 0, 1])
    return -20 * np.log10(np.abs(_solve(p, frequency, drive, load)[:, node("pad")]))


def peaking_db(p, load, start=1e3, stop=300e6, points_per_decade=40):
    frequency = np.geomspace(start, stop, int(points_per_decade * np.log10(stop / start)) + 1)
    magnitude = np.abs(closed_loop_gain(p, frequency, load))
    return max(0.0, 20 * np.log10(magnitude.max() / magnitude[0]))


def supply_paths(p, frequency, supply, load=None):
    """PAD per volt on a supply through each block's own supply feed alone; the paths add to the whole."""
    paths = {}
    for block in SUPPLY_NODES:
        response = np.zeros(len(np.atleast_1d(frequency)), complex)
        for k, f in enumerate(np.atleast_1d(frequency)):
            s = 2j * np.pi * f
            a, _ = equations(p, s, 0.0 if load is None else load(s))
            current = np.array([-y for y in supply_feed(p, s, supply, [block]).values()])
            response[k] = np.linalg.solve(a, current)[node("pad")]
        paths[block] = response
    return paths


def offset_sigma(p):
    """Input offset sigma from each device's threshold sigma times its gain to the input."""
    return math.sqrt(sum((term["gain"] * term["sigma_vth"]) ** 2 for term in p["offset_terms"]))


def input_noise_density(p, frequency):
    """Input-referred noise in V/rtHz, from the noise each transconductor puts into a drive node.

    The followers and the output pair are left out, since the loop divides their noise by its gain."""
    frequency = np.asarray(frequency, float)
    s = 2j * np.pi * frequency
    main = input_transconductance(p, s)[0]
    parallel = parallel_transconductance(p, s)[0]
    flicker = p["noise_parallel_exponent"]
    input_stage = p["noise_input_white"] ** 2 * (1 + (p["noise_input_corner"] / frequency) ** p["noise_input_exponent"])
    parallel_pairs = p["noise_parallel_white"] ** 2 * (1 + (p["noise_parallel_corner"] / frequency) ** flicker)
    parallel_output = p["noise_parallel_out_white"] ** 2 * (1 + (p["noise_parallel_out_corner"] / frequency) ** flicker)
    current = np.abs(main) ** 2 * input_stage + np.abs(parallel) ** 2 * parallel_pairs + parallel_output
    return np.sqrt(current) / np.abs(main + parallel)


def integrated_noise(p, start=10.0, stop=1e6, points=2001):
    frequency = np.geomspace(start, stop, points)
    density = input_noise_density(p, frequency) ** 2
    return math.sqrt(np.trapezoid(density, frequency))


def phase_margin(p, load=None, start=1e3, stop=1e9, points_per_decade=200):
    """Phase margin in degrees at the first crossing of unity loop gain, and that crossing in Hz."""
    frequency = np.geomspace(start, stop, int(points_per_decade * np.log10(stop / start)) + 1)
    gain = loop_gain(p, frequency, load)
    below = np.flatnonzero(np.abs(gain) < 1)
    if np.abs(gain[0]) < 1 or not below.size:
        raise MeasurementError("the loop gain does not cross unity inside the sweep")
    k = below[0]
    weight = np.log(np.abs(gain[k - 1])) / (np.log(np.abs(gain[k - 1])) - np.log(np.abs(gain[k])))
    crossing = np.exp(np.log(frequency[k - 1]) + weight * (np.log(frequency[k]) - np.log(frequency[k - 1])))
    phase = np.unwrap(np.angle(gain))
    return 180 + np.degrees(np.interp(np.log(crossing), np.log(frequency), phase)), crossing
