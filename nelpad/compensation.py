import os
import re
import subprocess
import sys
from pathlib import Path

from nelpad import MeasurementError

CELL = "nelpad_output_stage"
INSTANCE = "xdut.xoutput"

# Output devices: kit model, gate net, and the two nets on drain and source.
DEVICES = {
    "p": ("sky130_fd_pr__pfet_01v8_lvt", "GATE_P", {"PAD", "VDD"}),
    "n": ("sky130_fd_pr__nfet_01v8_lvt", "GATE_N", {"PAD", "VSS"}),
}

# Compensation capacitors: the nets they join, and the output device they sit around.
CAPACITORS = {
    "cm1p": ({"DRIVE_P", "PAD"}, "p"),
    "cm2p": ({"GATE_P", "PAD"}, "p"),
    "cm1n": ({"DRIVE_N", "PAD"}, "n"),
    "cm2n": ({"GATE_N", "PAD"}, "n"),
}
MIM = "sky130_fd_pr__cap_mim_m3_1"

FIXTURE = """\
vdd vdd 0 {vdd}
ibias vdd ibias 10u
ven en_drive 0 {vdd}
ren en_drive en 1k
vsrc src 0 {vdd/2}
rsrc src in 10k
xdut in pad en ibias vdd 0 nelpad
"""


def subcircuit(text, name):
    # Continuation lines are joined and quoted expressions (xschem's junction areas) dropped;
    # the body runs from .subckt NAME to its .ends.
    lines = re.sub(r"'[^']*'", "0", re.sub(r"\n\+", " ", text)).splitlines()
    body = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            body = []
        elif body is not None and words[0].lower() == ".ends":
            return body
        elif body is not None:
            body.append(words)
    raise MeasurementError(f"no subcircuit {name} in the netlist")


def instances(body):
    # Kit devices are subcircuit calls: name, nets, then the model, then parameters.
    found = []
    for words in body:
        if not words[0].lower().startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2:
            raise MeasurementError(f"instance {words[0]} has no nets")
        found.append((words[0].lower(), plain[:-1], plain[-1]))
    return found


def compensation_parts(body):
    parts = {key: [] for key in (*DEVICES, *CAPACITORS)}
    for name, nets, model in instances(body):
        for key, (device_model, gate, channel) in DEVICES.items():
            if model == device_model and len(nets) == 4 and nets[1] == gate and {nets[0], nets[2]} == channel:
                parts[key].append(name)
        for key, (joined, _) in CAPACITORS.items():
            if model == MIM and len(nets) == 2 and set(nets) == joined:
                parts[key].append(name)
    missing = [key for key, names in parts.items() if not names]
    if missing:
        raise MeasurementError(f"{CELL} lacks {', '.join(missing)}")
    return parts


def probe_lines(parts):
    lines = []
    for key, (model, _, _) in DEVICES.items():
        terms = [f"abs(@m.{INSTANCE}.{name}.m{model}[cgs])" for name in parts[key]]
        lines.append(f"let cgs_{key} = " + " + ".join(terms))
    for key in CAPACITORS:
        terms = [f"@c.{INSTANCE}.{name}.c1[capacitance]" for name in parts[key]]
        lines.append(f"let {key} = " + " + ".join(terms))
    return lines


def ratios(values):
    return {key: values[key] / values[f"cgs_{device}"] for key, (_, device) in CAPACITORS.items()}


def deck(header, netlist, top, parts):
    names = ["cgs_p", "cgs_n", *CAPACITORS]
    return "\n".join([
        "* NELPAD compensation capacitors against the Cgs of their output devices",
        f".include {header}",
        f".include {netlist}",
        f".include {top}",
        FIXTURE,
        ".control",
        "set num_threads=1",
        "op",
        *probe_lines(parts),
        "print " + " ".join(names),
        ".endc",
        ".end",
        "",
    ])


def printed_values(output, names):
    values = {}
    for name in names:
        match = re.search(rf"^{name} = (\S+)$", output, re.MULTILINE)
        if not match:
            raise MeasurementError(f"ngspice printed no {name}")
        values[name] = float(match.group(1))
    return values


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        root = Path(__file__).parents[1]
        parts = compensation_parts(subcircuit(Path(netlist).read_text(), CELL))
        path = directory / "compensation.sp"
        path.write_text(deck(header, netlist, root / "spice/nelpad.spice", parts))
        run = subprocess.run(["ngspice", "-b", str(path)], cwd=directory, capture_output=True, text=True)
        (directory / "compensation.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise MeasurementError(f"ngspice failed (exit {run.returncode}), see compensation.log")
        values = printed_values(run.stdout, ["cgs_p", "cgs_n", *CAPACITORS])
    except KeyError as error:
        sys.exit(f"error: {error} is not set; run this under signoff")
    except (MeasurementError, OSError) as error:
        sys.exit(f"error: {error}")
    for key, ratio in ratios(values).items():
        print(f"{key}: {values[key] * 1e15:.1f} fF")
        print(f"cap_ratio = {ratio:.5f}")


if __name__ == "__main__":
    main()
