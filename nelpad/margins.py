from pathlib import Path

from nelpad import MeasurementError, command

LOW_MV = 50
OFF_A = 1e-9
SWITCH_V = 0.01
ROWS = ("id", "vds", "vdsat")


def device_table(text):
    # ngspice's "show m : id : vds : vdsat" prints blocks of columns, one block per row of devices,
    # and a deck may show several operating points.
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
    if not table:
        raise MeasurementError("no device table (show m : id : vds : vdsat) in the log")
    return table


def margins(table):
    # The least margin of each device over the operating points. Devices carrying no current
    # (pull-offs) and switches that are fully on (under 10 mV across them, passing leakage)
    # have no saturation to keep.
    found = {}
    for name, values in table:
        if abs(values["id"]) >= OFF_A and values["vds"] >= SWITCH_V:
            margin = (values["vds"] - values["vdsat"]) * 1e3
            found[name] = min(margin, found.get(name, margin))
    return found


def report(directory):
    log = Path(directory) / "run.log"
    if not log.is_file():
        raise MeasurementError(f"run.log is missing from {directory}")
    found = margins(device_table(log.read_text()))
    if not found:
        raise MeasurementError("no device carries current")
    lines = [f"low margin: {name} {margin:.1f} mV" for name, margin in sorted(found.items(), key=lambda item: item[1])
             if margin < LOW_MV]
    lines.append(f"margin_min_mv = {min(found.values()):.2f}")
    print("\n".join(lines))


if __name__ == "__main__":
    command(report)
