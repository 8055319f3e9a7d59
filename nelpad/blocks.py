import math
import re
import subprocess
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from nelpad import MeasurementError
from nelpad.compensation import FIXTURE, instances, subcircuit
from nelpad.rawfile import read_vectors

ROOT = Path(__file__).parents[1]

# Blocks as the top cell instances them, with the ports that carry signal.
BLOCKS = {
    "input_stage": ("nelpad_input_stage", "xinput", "IN FB DRIVE_N DRIVE_P REF_INPUT VDD VSS"),
    "parallel_path": ("nelpad_parallel_path", "xparallel", "IN FB DRIVE_N DRIVE_P REF_PARALLEL ENB VDD VSS"),
    "followers": ("nelpad_followers", "xfollow", "DRIVE_N DRIVE_P GATE_N GATE_P FS_N FS_P REF_FOLLOW_N REF_FOLLOW_P ENB VDD VSS"),
    "output_stage": ("nelpad_output_stage", "xoutput", "DRIVE_N DRIVE_P GATE_N GATE_P FS_N FS_P PAD REF_CLASS_AB VDD VSS"),
    "pad_network": ("nelpad_pad_network", "xpad", "PAD FB VDD VSS"),
}
# The gate switches are closed while the buffer is enabled, so each follower's source is its output gate.
SHORTED = {"FS_N": "GATE_N", "FS_P": "GATE_P"}


def instance(ports, cell):
    return "xblock " + " ".join(SHORTED.get(port, port).lower() for port in ports) + f" {cell}"


# A threshold step on every FET of the buffer (one operating point each, 305 at typical) put all but
# 0.01 mV of the offset sigma in the parallel path, which sets the DC gain, so only its devices are stepped.
MISMATCH_CELLS = {"nelpad_parallel_path": "xparallel"}
INNER_NODES = ("FB", "DRIVE_N", "DRIVE_P", "GATE_N", "GATE_P", "ENB",
               "REF_INPUT", "REF_PARALLEL", "REF_FOLLOW_N", "REF_FOLLOW_P", "REF_CLASS_AB")

FREQUENCIES = (1e3, 1e4, 1e5, 1e6, 1e7)
LOW, SPLIT, HIGH = 0, 1, 3  # points for conductance, the split at X, and capacitance
VTH_STEP = 1e-3
NOISE_LOW, NOISE_HIGH = 10.0, 1e6

# Threshold mismatch of the kit's 1.8 V devices: sigma = A / sqrt(W L mult), with W and L in um.
# The nfet_01v8 spread is scaled further by its size terms (SKY130 device models, nfet_01v8 subcircuit).
PELGROM = {
    "sky130_fd_pr__nfet_01v8": "sw_mm_vth0_sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt": "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8": "sw_mm_vth0_sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_lvt": "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt",
}


def size_factor(model, w, l):
    if model == "sky130_fd_pr__nfet_01v8":
        return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return 1.0


def pelgrom_coefficients(header):
    """The A of each device type, read from the kit's global model file that the header includes."""
    text = Path(header).read_text()
    files = re.findall(r"^\.include\s+(\S*models_global\.spice)", text, re.MULTILINE)
    if not files:
        raise MeasurementError("the simulation header includes no models_global.spice")
    source = Path(files[0]).read_text()
    coefficients = {}
    for model, name in PELGROM.items():
        match = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", source)
        if not match:
            raise MeasurementError(f"{Path(files[0]).name} gives no {name}")
        coefficients[model] = float(match.group(1))
    return coefficients


# DECKS

def run_ngspice(directory, name, text):
    path = Path(directory) / f"{name}.sp"
    path.write_text(text)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=directory, capture_output=True, text=True)
    (Path(directory) / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasurementError(f"ngspice failed on {path.name} (exit {run.returncode}), see {name}.log")
    return run.stdout


def printed(output, names):
    values = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)} = (\S+?),?\s*$", output, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise MeasurementError(f"ngspice printed no {name}")
        try:
            values[name] = float(match.group(1))
        except ValueError:
            raise MeasurementError(f"ngspice printed {name} as {match.group(1)!r}") from None
    return values


def buffer_deck(header, netlist, body):
    return "\n".join([
        "* NELPAD model: whole buffer, unloaded, IN at mid-supply",
        f".include {header}", f".include {netlist}", f".include {ROOT / 'spice/nelpad.spice'}",
        FIXTURE, *body, ".end", ""])


def operating_point(directory, header, netlist):
    names = ["v(vdd)", "v(in)", "v(pad)", *(f"v(xdut.{node.lower()})" for node in INNER_NODES)]
    deck = buffer_deck(header, netlist, [".control", "op", "print " + " ".join(names), ".endc"])
    values = printed(run_ngspice(directory, "model_op", deck), names)
    levels = {"VDD": values["v(vdd)"], "VSS": 0.0, "IN": values["v(in)"], "PAD": values["v(pad)"]}
    levels.update({node: values[f"v(xdut.{node.lower()})"] for node in INNER_NODES})
    return levels


def transistor_zout(directory, header, netlist):
    """Unloaded closed-loop |Zout| of the whole buffer, for a unit AC current into PAD."""
    deck = buffer_deck(header, netlist, [
        "itest 0 pad dc 0 ac 1", ".control", "ac dec 20 1k 100meg",
        "write model_zout.raw v(pad)", "destroy all", "ac lin 1 100k 100k", "print mag(v(pad))", ".endc"])
    output = run_ngspice(directory, "model_zout", deck)
    return printed(output, ["mag(v(pad))"])["mag(v(pad))"]


def block_deck(header, netlist, cell, ports, levels, driven, probes):
    lines = [f"* NELPAD model: {cell} alone at the buffer's operating point", f".include {header}", f".include {netlist}"]
    for port in ports:
        node = port.lower()
        if port in SHORTED:
            continue
        if port == "VDD":
            lines.append(f"vvdd vdd 0 dc {levels['VDD']:.9g} ac 0")
        elif port.startswith("REF_"):
            # A reference current input follows VDD, as the bias cell's output would.
            lines.append(f"v{node} vdd {node} dc {levels['VDD'] - levels[port]:.9g}")
        elif port == "ENB":
            lines.append(f"venb enb 0 dc {levels[port]:.9g}")
        else:
            lines.append(f"v{node} {node} 0 dc {levels[port]:.9g} ac 0")
    lines += [instance(ports, cell), ".control", "op"]
    currents = " ".join(f"i(v{port.lower()})" for port in driven)
    voltages = " ".join(f"v(xblock.{probe.lower()})" for probe in probes)
    start, stop = FREQUENCIES[0], FREQUENCIES[-1]
    for column in driven:
        lines += [f"alter v{port.lower()} acmag = {1 if port == column else 0}" for port in driven]
        lines += [f"ac dec 1 {start:g} {stop:g}", f"write {cell}_{column.lower()}.raw {currents} {voltages}", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def admittances(directory, cell, driven, probes):
    """Y[row, column]: current drawn into the block at a port per volt on a port, at each frequency."""
    table, transfer = {}, {}
    for column in driven:
        names = ["frequency", *(f"i(v{port.lower()})" for port in driven), *(f"v(xblock.{p.lower()})" for p in probes)]
        vectors = read_vectors(Path(directory) / f"{cell}_{column.lower()}.raw", names)
        if vectors["frequency"].size != len(FREQUENCIES) or not np.allclose(vectors["frequency"].real, FREQUENCIES, rtol=1e-6):
            raise MeasurementError(f"{cell}_{column.lower()}.raw is not at {FREQUENCIES} Hz")
        for row in driven:
            table[row, column] = -vectors[f"i(v{row.lower()})"]
        for probe in probes:
            transfer[probe, column] = vectors[f"v(xblock.{probe.lower()})"]
    return table, transfer


def conductance(y):
    return float(y[LOW].real)


def capacitance(y):
    return float(y[HIGH].imag / (2 * np.pi * FREQUENCIES[HIGH]))


# NAMED PARAMETERS FROM EACH BLOCK'S ADMITTANCES

def input_stage_parameters(y):
    return {
        "gm1_n": conductance(y["DRIVE_N", "IN"]), "gm1_p": conductance(y["DRIVE_P", "IN"]),
        # the lag of -Y[drive, FB], read as one pole: gm1 / (1 + s / w) ~ gm1 - s gm1 / w
        "f_fold_n": conductance(y["DRIVE_N", "IN"]) / (2 * np.pi * capacitance(y["DRIVE_N", "FB"])),
        "f_fold_p": conductance(y["DRIVE_P", "IN"]) / (2 * np.pi * capacitance(y["DRIVE_P", "FB"])),
        "g1_n": conductance(y["DRIVE_N", "DRIVE_N"]), "g1_p": conductance(y["DRIVE_P", "DRIVE_P"]),
        "c1_n": capacitance(y["DRIVE_N", "DRIVE_N"]), "c1_p": capacitance(y["DRIVE_P", "DRIVE_P"]),
        "c_fb_input": capacitance(y["FB", "FB"]),
    }


def parallel_path_parameters(y, x_transfer, cx):
    """X = gmx (IN - FB) / (gx + s CX); each drive node draws gmy X."""
    inverse = 1 / x_transfer[SPLIT]
    omega = 2 * np.pi * FREQUENCIES[SPLIT]
    gmx = omega * cx / inverse.imag
    gx = gmx * inverse.real
    x_low = x_transfer[LOW]
    return {
        "gmx": float(gmx), "gx": float(gx), "cx": float(cx),
        "gmy_n": float((y["DRIVE_N", "IN"][LOW] / x_low).real), "gmy_p": float((y["DRIVE_P", "IN"][LOW] / x_low).real),
        "g_par_n": conductance(y["DRIVE_N", "DRIVE_N"]), "g_par_p": conductance(y["DRIVE_P", "DRIVE_P"]),
        "c_par_n": capacitance(y["DRIVE_N", "DRIVE_N"]), "c_par_p": capacitance(y["DRIVE_P", "DRIVE_P"]),
        "c_fb_parallel": capacitance(y["FB", "FB"]),
    }


def followers_parameters(y):
    parameters = {}
    for side in ("n", "p"):
        drive, gate = f"DRIVE_{side.upper()}", f"GATE_{side.upper()}"
        gf = conductance(y[gate, gate])
        cgs = -capacitance(y[drive, gate])
        parameters.update({
            f"gf_{side}": gf, f"a2_{side}": -conductance(y[gate, drive]) / gf, f"cgs_f_{side}": cgs,
            f"c_drive_f_{side}": capacitance(y[drive, drive]) - cgs, f"c_gate_f_{side}": capacitance(y[gate, gate]) - cgs,
        })
    return parameters


def output_stage_parameters(y):
    cm = {f"cm1_{s}": -capacitance(y["PAD", f"DRIVE_{s.upper()}"]) for s in ("n", "p")}
    cm.update({f"cm2_{s}": -capacitance(y[f"GATE_{s.upper()}", "PAD"]) for s in ("n", "p")})
    parameters = {
        "gm3_n": conductance(y["PAD", "GATE_N"]), "gm3_p": conductance(y["PAD", "GATE_P"]),
        "g_out": conductance(y["PAD", "PAD"]),
        **cm,
        "c_pad_out": capacitance(y["PAD", "PAD"]) - sum(cm.values()),
        "gab_nn": conductance(y["DRIVE_N", "GATE_N"]), "gab_np": conductance(y["DRIVE_N", "GATE_P"]),
        "gab_pn": conductance(y["DRIVE_P", "GATE_N"]), "gab_pp": conductance(y["DRIVE_P", "GATE_P"]),
    }
    for side in ("n", "p"):
        drive, gate = f"DRIVE_{side.upper()}", f"GATE_{side.upper()}"
        parameters[f"cgs3_{side}"] = capacitance(y[gate, gate]) - cm[f"cm2_{side}"]
        parameters[f"cdg3_{side}"] = -capacitance(y["PAD", gate]) - cm[f"cm2_{side}"]
        parameters[f"g_drive_out_{side}"] = conductance(y[drive, drive])
        parameters[f"c_drive_out_{side}"] = capacitance(y[drive, drive]) - cm[f"cm1_{side}"]
    return parameters


def pad_network_parameters(y):
    rs = -1 / conductance(y["FB", "PAD"])
    return {"rs": rs, "c_fb_pad": capacitance(y["FB", "FB"]), "c_pad": capacitance(y["PAD", "PAD"])}


def supply_parameters(block, y, nodes):
    parameters = {}
    for node in nodes:
        for supply in ("VDD", "VSS"):
            key = f"{block}.{node.lower()}.{supply.lower()}"
            parameters[f"{key}.g"] = conductance(y[node, supply])
            parameters[f"{key}.c"] = capacitance(y[node, supply])
    return parameters


# NOISE AND MISMATCH

def noise_deck(header, netlist, cell, ports, levels, output):
    """Noise current into one drive node, held through 1 Ohm that makes no noise, referred to IN."""
    lines = [f"* NELPAD model: {cell} noise into {output}", f".include {header}", f".include {netlist}"]
    for port in ports:
        node = port.lower()
        if port in SHORTED:
            continue
        if port.startswith("REF_"):
            lines.append(f"v{node} vdd {node} dc {levels['VDD'] - levels[port]:.9g}")
        elif port == output:
            lines += [f"v{node} {node}_held 0 dc {levels[port]:.9g}", f"rsense {node} {node}_held 1 noisy=0"]
        elif port == "IN":
            lines.append(f"vin in 0 dc {levels[port]:.9g} ac 1")
        else:
            lines.append(f"v{node} {node} 0 dc {levels[port]:.9g}")
    lines += [instance(ports, cell), ".control", "op",
              f"noise v({output.lower()},{output.lower()}_held) vin dec 10 {NOISE_LOW:g} {NOISE_HIGH:g}",
              "setplot noise1", f"write {cell}_noise_{output.lower()}.raw inoise_spectrum", ".endc", ".end", ""]
    return "\n".join(lines)


def noise_fit(frequency, density, gain=None, tolerance=0.1):
    """Fit S(f) = W^2 (1 + (fc / f)^a), plus I^2 (1 + (fci / f)^a) / |gain|^2 where a stage after a gain adds current noise.

    Returns (W, fc, a) or (W, fc, a, I, fci); a spectrum that this shape misses by more than the tolerance fails."""
    frequency = np.asarray(frequency, float)
    power = np.asarray(density, float) ** 2
    behind = None if gain is None else 1 / np.abs(np.asarray(gain)) ** 2

    def shape(x):
        white, corner, exponent = np.exp(x[0]), np.exp(x[1]), x[2]
        value = white * (1 + (corner / frequency) ** exponent)
        if behind is not None:
            value = value + np.exp(x[3]) * (1 + (np.exp(x[4]) / frequency) ** exponent) * behind
        return value

    floor = power.min()
    start = [np.log(floor), np.log(np.sqrt(frequency[0] * frequency[-1])), 1.0]
    if behind is not None:
        start += [np.log(floor / behind.max()), np.log(frequency[0])]
    fit = least_squares(lambda x: np.log(shape(x) / power), start, bounds=(
        [-np.inf, -np.inf, 0.3] + [-np.inf] * (len(start) - 3), [np.inf, np.inf, 2.0] + [np.inf] * (len(start) - 3)))
    worst = np.max(np.abs(np.sqrt(shape(fit.x) / power) - 1))
    if not fit.success or worst > tolerance:
        raise MeasurementError(f"the noise density is not white plus flicker (worst fit {100 * worst:.0f}% off)")
    result = [math.sqrt(np.exp(fit.x[0])), float(np.exp(fit.x[1])), float(fit.x[2])]
    if behind is not None:
        result += [math.sqrt(np.exp(fit.x[3])), float(np.exp(fit.x[4]))]
    return tuple(result)


def block_noise(directory, cell):
    """Input-referred noise density of a block, the mean power of its two drive nodes."""
    powers = []
    for output in ("DRIVE_N", "DRIVE_P"):
        vectors = read_vectors(Path(directory) / f"{cell}_noise_{output.lower()}.raw", ["frequency", "inoise_spectrum"])
        powers.append(vectors["inoise_spectrum"].real ** 2)
        frequency = vectors["frequency"].real
    return frequency, np.sqrt(np.mean(powers, axis=0))


def fet_devices(netlist_text):
    """Every kit FET of the simulated cells: its path in the buffer, model, W, L and multiplier."""
    devices = []
    for cell, instance in MISMATCH_CELLS.items():
        body = subcircuit(netlist_text, cell)
        sizes = {words[0].lower(): {k.lower(): v for k, v in (w.split("=", 1) for w in words[1:] if "=" in w)} for words in body}
        for name, _, model in instances(body):
            if model not in PELGROM:
                continue
            size = sizes[name]
            try:
                w, l = float(size["w"]), float(size["l"])
                mult = float(size.get("mult", size.get("m", 1)))
            except (KeyError, ValueError):
                raise MeasurementError(f"{cell} {name} has no readable W and L") from None
            devices.append((f"xdut.{instance}.{name}", model, w, l, mult))
    if not devices:
        raise MeasurementError("no kit FET found in the simulated cells")
    return devices


def mismatch_deck(header, netlist, devices):
    """PAD after a 1 mV threshold step on each device in turn, the others at their corner values."""
    lines = [".control", "op", "print v(pad)"]
    for k, (path, model, *_) in enumerate(devices):
        parameter = f"@m.{path}.m{model}[delvto]"
        # The step is taken off again by expression, since a vector saved before op is gone after it.
        lines += [f"alter {parameter} = {parameter} + {VTH_STEP:g}", "op", f"let shift{k} = v(pad)",
                  f"print shift{k}", f"alter {parameter} = {parameter} - {VTH_STEP:g}", "destroy all"]
    lines.append(".endc")
    return buffer_deck(header, netlist, lines)


def offset_terms(output, devices, coefficients):
    base = printed(output, ["v(pad)"])["v(pad)"]
    shifts = printed(output, [f"shift{k}" for k in range(len(devices))])
    terms = []
    for k, (path, model, w, l, mult) in enumerate(devices):
        sigma = coefficients[model] * size_factor(model, w, l) / math.sqrt(w * l * mult)
        terms.append({"device": path, "gain": (shifts[f"shift{k}"] - base) / VTH_STEP, "sigma_vth": sigma})
    return terms


# ALL PARAMETERS AT ONE CORNER

def extract(directory, header, netlist):
    directory = Path(directory)
    levels = operating_point(directory, header, netlist)
    netlist_text = Path(netlist).read_text()
    parameters = {}
    for block, (cell, _, ports) in BLOCKS.items():
        ports = ports.split()
        driven = [port for port in ports if not port.startswith("REF_") and port != "ENB" and port not in SHORTED]
        probes = ["X"] if block == "parallel_path" else []
        run_ngspice(directory, f"model_{block}", block_deck(header, netlist, cell, ports, levels, driven, probes))
        y, transfer = admittances(directory, cell, driven, probes)
        if block == "input_stage":
            parameters.update(input_stage_parameters(y))
        elif block == "parallel_path":
            cx = mim_capacitance(directory, header, netlist, cell, ports, levels, netlist_text)
            parameters.update(parallel_path_parameters(y, transfer["X", "IN"], cx))
        elif block == "followers":
            parameters.update(followers_parameters(y))
        elif block == "output_stage":
            parameters.update(output_stage_parameters(y))
        else:
            parameters.update(pad_network_parameters(y))
        signal = [port for port in driven if port not in ("VDD", "VSS", "IN")]
        parameters.update(supply_parameters(block, y, signal))

    for block in ("input_stage", "parallel_path"):
        cell, _, ports = BLOCKS[block]
        for output in ("DRIVE_N", "DRIVE_P"):
            run_ngspice(directory, f"model_{block}_noise_{output.lower()}", noise_deck(header, netlist, cell, ports.split(), levels, output))
    frequency, density = block_noise(directory, "nelpad_input_stage")
    parameters["noise_input_white"], parameters["noise_input_corner"], parameters["noise_input_exponent"] = noise_fit(frequency, density)

    # Above its pole at X the parallel path's own gain falls, and the current noise of its output
    # transconductor, referred through that gain, rises; the fit carries both.
    frequency, density = block_noise(directory, "nelpad_parallel_path")
    gain = parameters["gmy_n"] * parameters["gmx"] / (parameters["gx"] + 2j * np.pi * frequency * parameters["cx"])
    (parameters["noise_parallel_white"], parameters["noise_parallel_corner"], parameters["noise_parallel_exponent"],
     parameters["noise_parallel_out_white"], parameters["noise_parallel_out_corner"]) = noise_fit(frequency, density, gain)

    devices = fet_devices(netlist_text)
    output = run_ngspice(directory, "model_mismatch", mismatch_deck(header, netlist, devices))
    parameters["offset_terms"] = offset_terms(output, devices, pelgrom_coefficients(header))
    return parameters


def mim_capacitance(directory, header, netlist, cell, ports, levels, netlist_text):
    """CX: the MIM capacitor between X and X_REF, as the simulator sizes it."""
    names = [name for name, nets, model in instances(subcircuit(netlist_text, cell))
             if model == "sky130_fd_pr__cap_mim_m3_1" and {net.upper() for net in nets} == {"X", "X_REF"}]
    if not names:
        raise MeasurementError(f"{cell} has no MIM capacitor between X and X_REF")
    lines = [f"* NELPAD model: CX of {cell}", f".include {header}", f".include {netlist}"]
    for port in ports:
        node = port.lower()
        if port.startswith("REF_"):
            lines.append(f"v{node} vdd {node} dc {levels['VDD'] - levels[port]:.9g}")
        else:
            lines.append(f"v{node} {node} 0 dc {levels[port]:.9g}")
    terms = " + ".join(f"@c.xblock.{name}.c1[capacitance]" for name in names)
    lines += ["xblock " + " ".join(port.lower() for port in ports) + f" {cell}", ".control", "op",
              f"let cx = {terms}", "print cx", ".endc", ".end", ""]
    return printed(run_ngspice(directory, "model_cx", "\n".join(lines)), ["cx"])["cx"]
