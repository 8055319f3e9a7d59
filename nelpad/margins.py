import re
import sys
from pathlib import Path

from nelpad import MeasurementError, command
from nelpad.compensation import instances, subcircuit

LOW_MV = 50
OFF_A = 1e-9
SWITCH_V = 0.01
ROWS = ("id", "vds", "vdsat")
TOP = "nelpad"
DUT = "xdut"
POINT = re.compile(r"^operating point: (.*)$", re.MULTILINE)
SUPPLY = re.compile(r"\bvdd ([0-9.]+)\b")

# Devices in triode by design, each with its reason beside it in the schematic.
TRIODE = {
    ("nelpad_input_stage", "M9"),
    ("nelpad_input_stage", "M11"),
}

# Output devices: kind, gate net, and the nets on drain and source, in the top cell.
OUTPUTS = {
    "nmos": ("nfet", "gate_n", {"pad", "vss"}),
    "pmos": ("pfet", "gate_p", {"pad", "vdd"}),
}


def device_table(text):
    # ngspice's "show m : id : vds : vdsat" prints blocks of columns, one block per row of devices.
    table = []
    block = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            block = {"device": words[1:]}
            continue
        if block is None or words[0] not in ROWS:
            continue
        if len(words) - 1 != len(block["device"]):
            raise MeasurementError(f"the {words[0]} row has {len(words) - 1} values for {len(block['device'])} devices")
        try:
            block[words[0]] = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasurementError(f"the {words[0]} row holds a value that is not a number") from None
        if all(row in block for row in ROWS):
            for index, name in enumerate(block["device"]):
                table.append((name, {row: block[row][index] for row in ROWS}))
            block = None
    if block is not None:
        raise MeasurementError(f"the device table ends inside a block ({block['device'][0]} and on)")
    if not table:
        raise MeasurementError("no device table (show m : id : vds : vdsat) in the log")
    return table


def operating_points(text):
    # The deck echoes "operating point: LABEL" before each show; a log without labels is one point.
    marks = list(POINT.finditer(text))
    if not marks:
        return [("op", device_table(text))]
    points = []
    for index, mark in enumerate(marks):
        end = marks[index + 1].start() if index + 1 < len(marks) else len(text)
        points.append((mark.group(1).strip(), device_table(text[mark.end():end])))
    return points


def margin_mv(values):
    # Magic picks drain and source by position, so a device may show a negative vds and id;
    # BSIM4 gives vdsat for the way the current really flows.
    if abs(values["id"]) < OFF_A or abs(values["vds"]) < SWITCH_V:
        return None
    return (abs(values["vds"]) - values["vdsat"]) * 1e3


def margins(table):
    # Least margin of each conducting device; pull-offs and closed switches have none to keep.
    found = {}
    for name, values in table:
        margin = margin_mv(values)
        if margin is not None:
            found[name] = min(margin, found.get(name, margin))
    return found


# NETLIST THAT WAS SIMULATED
def flatten(text, cell, path, net_path, nets, definitions, found):
    # Nets inside the top cell keep their own names (PAD, GATE_N); deeper ones carry their instance path.
    for name, local, model in instances(subcircuit(text, cell)):
        resolved = [nets.get(net.lower(), f"{net_path}{net.lower()}") for net in local]
        if model in definitions:
            if len(local) != len(definitions[model]):
                raise MeasurementError(f"{cell} calls {model} with {len(local)} nets for {len(definitions[model])} ports")
            flatten(text, model, f"{path}{name}.", f"{net_path}{name}.", dict(zip(definitions[model], resolved)),
                    definitions, found)
        elif len(local) == 4 and "fet" in model:
            found.append({"path": f"{path}{name}", "cell": cell, "name": name, "model": model,
                          "nets": resolved, "local": [net.lower() for net in local]})


def subcircuit_ports(text):
    joined = re.sub(r"\n\+", " ", text)
    return {words[1]: [port.lower() for port in words[2:] if "=" not in port]
            for words in (line.split() for line in joined.splitlines())
            if len(words) > 1 and words[0].lower() == ".subckt"}


def simulated_devices(directory):
    # The top cell is in the run's deck and the cells beside it; the devices are named from
    # the top cell down, as ngspice names them.
    parts = [Path(directory) / "run.sp", Path(directory) / "cells.spice"]
    missing = [part.name for part in parts if not part.is_file()]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} missing from {directory}")
    text = "\n".join(part.read_text() for part in parts)
    definitions = subcircuit_ports(text)
    if TOP not in definitions:
        raise MeasurementError(f"no subcircuit {TOP} in the simulated netlist")
    found = []
    nets = {port: port for port in definitions[TOP]}
    flatten(text, TOP, f"{DUT}.", "", nets, definitions, found)
    if not found:
        raise MeasurementError("no transistors in the simulated netlist")
    return found


def schematic_names(devices, schematics):
    # An extracted device takes the name of the schematic device with the same model, gate, channel
    # nets and length; LVS matched exactly these. Fingers share one name.
    keys = {}
    for cell, text in schematics.items():
        for name, local, model in instances(subcircuit(text, cell)):
            if len(local) == 4 and "fet" in model:
                key = (cell, model, local[1].lower(), frozenset(net.lower() for net in (local[0], local[2])))
                keys.setdefault(key, []).append(name[1:].upper())
    for device in devices:
        local = device["local"]
        key = (device["cell"], device["model"], local[1], frozenset((local[0], local[2])))
        names = keys.get(key)
        device["label"] = "/".join(names) if names else device["name"].upper()


def show_name(device):
    return f"m.{device['path']}.m"


def match_table(table, devices):
    # ngspice cuts device names to 21 characters, so each shown name must lead to exactly one device.
    matched = []
    for shown, values in table:
        candidates = [device for device in devices
                      if shown.startswith(show_name(device)) or show_name(device).startswith(shown)]
        if len(candidates) != 1:
            word = "no device" if not candidates else f"{len(candidates)} devices"
            raise MeasurementError(f"{shown} matches {word} in the simulated netlist")
        matched.append((candidates[0], values))
    return matched


def output_devices(devices):
    found = {}
    for kind, (fet, gate, channel) in OUTPUTS.items():
        found[kind] = [device for device in devices
                       if fet in device["model"] and device["nets"][1] == gate
                       and {device["nets"][0], device["nets"][2]} == channel]
        if not found[kind]:
            raise MeasurementError(f"no {kind} output device (gate on {gate.upper()}, channel to PAD) in the netlist")
    return found


def output_currents(matched, outputs):
    paths = {kind: {device["path"] for device in group} for kind, group in outputs.items()}
    currents = {}
    for kind, group in paths.items():
        shown = [values["id"] for device, values in matched if device["path"] in group]
        if len(shown) != len(group):
            raise MeasurementError(f"{len(group) - len(shown)} of the {len(group)} {kind} output devices are not shown")
        currents[kind] = sum(abs(current) for current in shown)
    return currents


def device_margins(matched):
    found = {}
    for device, values in matched:
        margin = margin_mv(values)
        if margin is not None:
            key = (device["cell"], device["label"])
            found[key] = min(margin, found.get(key, margin))
    return found


def read_run(directory, schematic_folder):
    directory = Path(directory)
    log = directory / "run.log"
    if not log.is_file():
        raise MeasurementError(f"run.log is missing from {directory}")
    points = operating_points(log.read_text())
    devices = simulated_devices(directory)
    cells = sorted({device["cell"] for device in devices})
    schematics = {}
    for cell in cells:
        path = Path(schematic_folder) / f"{cell}.spice"
        if not path.is_file():
            raise MeasurementError(f"the schematic netlist {path} is missing (make netlist)")
        schematics[cell] = path.read_text()
    schematic_names(devices, schematics)
    named = {(device["cell"], device["label"]) for device in devices}
    absent = sorted(key for key in TRIODE - named if key[0] in cells)
    if absent:
        raise MeasurementError(f"{', '.join(f'{cell} {name}' for cell, name in absent)} not in the netlist")
    outputs = output_devices(devices)
    return [(label, match_table(table, devices)) for label, table in points], outputs


# REPORTS
def report(directory, schematic_folder="build/netlist"):
    points, outputs = read_run(directory, schematic_folder)
    least = {}
    for label, matched in points:
        currents = output_currents(matched, outputs)
        print(f"operating point {label}: NMOS output {currents['nmos'] * 1e6:.2f} uA, "
              f"PMOS output {currents['pmos'] * 1e6:.2f} uA")
        if label == points[0][0]:
            print(f"iq_ua = {currents['nmos'] * 1e6:.4g}")
        for key, margin in device_margins(matched).items():
            least[key] = min(margin, least.get(key, margin))
    if not least:
        raise MeasurementError("no device carries current")
    for (cell, label), margin in sorted(least.items(), key=lambda item: item[1]):
        note = " (triode by design)" if (cell, label) in TRIODE else " (low)" if margin < LOW_MV else ""
        print(f"margin: {cell} {label} {margin:.1f} mV{note}")
    kept = [margin for key, margin in least.items() if key not in TRIODE]
    if not kept:
        raise MeasurementError("every conducting device is excused")
    print(f"margin_min_mv = {min(kept):.2f}")


def crossing(curve, level):
    # Supply at which the margin first falls below level, going down; interpolated between points.
    ordered = sorted(curve.items(), reverse=True)
    if ordered[0][1] < level:
        return ordered[0][0]
    for (upper, above), (lower, below) in zip(ordered, ordered[1:]):
        if below < level:
            return lower + (upper - lower) * (level - below) / (above - below)
    return None


def sweep_report(directory, schematic_folder="build/netlist"):
    points, _ = read_run(directory, schematic_folder)
    curves = {}
    for label, matched in points:
        supply = SUPPLY.search(label)
        if not supply:
            raise MeasurementError(f"operating point '{label}' names no vdd")
        vdd = float(supply.group(1))
        for key, margin in device_margins(matched).items():
            if key in TRIODE:
                continue
            curve = curves.setdefault(key, {})
            curve[vdd] = min(margin, curve.get(vdd, margin))
    supplies = {vdd for curve in curves.values() for vdd in curve}
    if len(supplies) < 2:
        raise MeasurementError("the sweep has fewer than two supplies")

    # A device that stops conducting inside the sweep reads as no margin there.
    for curve in curves.values():
        for vdd in supplies - curve.keys():
            curve[vdd] = float("-inf")
    needs = []
    for (cell, label), curve in curves.items():
        at_zero, at_low = crossing(curve, 0), crossing(curve, LOW_MV)
        if at_low is not None:
            needs.append((at_low, at_zero, cell, label))
    needs.sort(reverse=True, key=lambda need: (need[0], need[1] or 0))
    for at_low, at_zero, cell, label in needs:
        zero = f"{at_zero:.3f} V" if at_zero is not None else f"under {min(supplies):.2f} V"
        print(f"supply need: {cell} {label} below {LOW_MV} mV at {at_low:.3f} V, below 0 mV at {zero}")
    if not needs:
        print(f"supply need: every device keeps {LOW_MV} mV down to {min(supplies):.2f} V")
        return
    zeros = [need[1] for need in needs if need[1] is not None]
    print(f"vdd_margin_low = {needs[0][0]:.4f}")
    if zeros:
        print(f"vdd_margin_zero = {max(zeros):.4f}")


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "--sweep":
        del sys.argv[1]
        command(sweep_report)
    else:
        command(report)


if __name__ == "__main__":
    main()
