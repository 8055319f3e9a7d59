import argparse
import hashlib
import json
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nelpad import MeasurementError, model  # noqa: E402

CORNERS = ("tt", "slow", "fast")
MODEL_ROW = "Model against transistors"


def values(path, name, count=None):
    """Every value that a run log prints as `name = number`, in order."""
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    found = [float(value) for value in re.findall(rf"^{re.escape(name)} = (\S+)$", path.read_text(), re.MULTILINE)]
    if not found or (count is not None and len(found) != count):
        raise MeasurementError(f"{path} prints {name} {len(found)} times, not {count or 'at least once'}")
    return found


def current_commit():
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()


def check_report(report):
    """The report must be of this tree: every input it records still has the same hash."""
    data = json.loads((report / "report.json").read_text())
    changed = [path for path, digest in data["inputs"].items()
               if not (ROOT / path).is_file() or hashlib.sha256((ROOT / path).read_bytes()).hexdigest() != digest]
    if changed:
        raise MeasurementError(f"the sign-off report is of another tree ({', '.join(changed[:3])} changed)")
    return data


def specification_table(report):
    lines = (report / "spec/table.md").read_text().strip().splitlines()
    if not lines or not lines[0].startswith("| Row"):
        raise MeasurementError(f"{report / 'spec/table.md'} is not a sign-off table")
    out = [lines[0] + " Source |", lines[1] + "---|"]
    for line in lines[2:]:
        out.append(line + (" model |" if line.startswith(f"| {MODEL_ROW}") else " extracted core |"))
    return "\n".join(out)


def corner_run(runs, bench, corner, log="run.log"):
    return runs / "spec" / bench / corner / log


def figure_rows(runs, models):
    rows = []

    def row(label, unit, per_corner):
        rows.append(f"| {label} | " + " | ".join(per_corner(corner) for corner in CORNERS) + f" | {unit} |")

    vdd = {"tt": 1.8, "slow": 1.62, "fast": 1.98}
    row("Supply current, enabled and unloaded, with IBIAS", "uA",
        lambda c: f"{values(corner_run(runs, 'power', c), 'power_mw', 1)[0] / vdd[c] * 1e3:.0f}")
    row("Supply current, disabled", "uA",
        lambda c: f"{values(corner_run(runs, 'disabled', c), 'disabled_supply_ua', 3)[0]:.1f}")
    row("Pad current, disabled", "uA",
        lambda c: f"{values(corner_run(runs, 'disabled', c), 'disabled_pad_ua', 3)[0]:.3f}")
    for k, load in enumerate(("150 pF with 5 kOhm", "50 pF alone")):
        row(f"Slew rate, rising / falling, {load}", "V/us", lambda c, k=k: " / ".join(
            f"{values(corner_run(runs, 'slew', c), name, 2)[k]:.2f}" for name in ("slew_rise_v_per_us", "slew_fall_v_per_us")))
    settle = {c: values(corner_run(runs, "settling", c), "settle_1mv_us") for c in CORNERS}
    row("Settling to 1 mV, 0.4 V to VDD-0.4 V, worst edge and load", "us", lambda c: f"{max(settle[c]):.2f}")
    row("Recovery from PAD forced above VDD / below VSS", "us", lambda c: " / ".join(
        f"{value:.2f}" for value in values(corner_run(runs, "recovery", c), "recovery_us", 2)))
    row("Input noise at 1 kHz, transistors / model", "nV/rtHz", lambda c: (
        f"{values(corner_run(runs, 'noise', c), 'noise_1khz_nv', 1)[0]:.0f} / "
        f"{model.input_noise_density(models[c], [1e3])[0] * 1e9:.0f}"))
    row("Input noise at 100 kHz, transistors / model", "nV/rtHz", lambda c: (
        f"{values(corner_run(runs, 'noise', c), 'noise_100khz_nv', 1)[0]:.0f} / "
        f"{model.input_noise_density(models[c], [1e5])[0] * 1e9:.0f}"))
    row("Input noise, 10 Hz to 1 MHz, transistors / model", "uV rms", lambda c: (
        f"{values(corner_run(runs, 'noise', c), 'noise_rms_uv', 1)[0]:.0f} / {model.integrated_noise(models[c]) * 1e6:.0f}"))
    row("Supply rejection at 1 MHz, VDD / VSS, transistors", "dB", lambda c: " / ".join(
        f"{values(corner_run(runs, 'psrr', c, 'post.log'), name, 1)[0]:.1f}" for name in ("psrr_vdd_1mhz_db", "psrr_vss_1mhz_db")))
    row("Supply rejection at 1 MHz, VDD / VSS, model", "dB", lambda c: " / ".join(
        f"{model.rejection_db(models[c], [1e6], supply)[0]:.1f}" for supply in ("vdd", "vss")))
    row("Input offset sigma, model", "mV", lambda c: f"{model.offset_sigma(models[c]) * 1e3:.2f}")
    header = "| Figure | tt | slow | fast | Unit |\n|---|---|---|---|---|"
    return header + "\n" + "\n".join(rows)


def mismatch_summary(mismatch):
    logs = sorted((mismatch / "spec/mismatch").glob("tt_sample_*/run.log"))
    if not logs:
        raise MeasurementError(f"no mismatch samples under {mismatch}")
    iq = [values(log, "iq_ua", 1)[0] for log in logs]
    power = [values(log, "power_mw", 1)[0] for log in logs]
    offset = [values(log, "offset_mv", 1)[0] for log in logs]
    return "\n".join([
        f"Over {len(logs)} mismatch samples at typical (seed 1), the output pair's quiescent current is "
        f"{statistics.mean(iq):.0f} uA with a sigma of {statistics.stdev(iq):.1f} uA "
        f"({100 * statistics.stdev(iq) / statistics.mean(iq):.1f}%), from {min(iq):.0f} to {max(iq):.0f} uA. "
        f"Quiescent power reaches {max(power):.3f} mW in the worst sample. "
        f"The input offset sigma is {statistics.stdev(offset):.2f} mV, and the largest offset is "
        f"{max(abs(value) for value in offset):.2f} mV."])


def model_section(report, summary):
    lines = ["| Corner | Model against transistors, Zout at 100 kHz (%) |", "|---|---|"]
    csv = (report / "spec/values.csv").read_text().splitlines()
    found = {line.split(",")[1]: line.split(",")[2] for line in csv[1:] if line.startswith("model_zout,")}
    if set(found) != set(CORNERS):
        raise MeasurementError("the sign-off report lacks the model row at some corner")
    lines += [f"| {corner} | {float(found[corner]):.2f} |" for corner in CORNERS]
    lines += ["", f"Peaking map against transistors at VDD/2 ({summary['run']}):", "",
              "| Load (pF) | Load resistor | " + " | ".join(f"{c} model / transistors (dB)" for c in CORNERS) + " |",
              "|---|---|---|---|---|"]
    by_point = {}
    for entry in summary["peaking"]:
        by_point.setdefault((entry["load_pf"], entry["with_5k"]), {})[entry["corner"]] = entry
    for (load, with_5k), entries in sorted(by_point.items(), key=lambda item: (item[0][1], item[0][0])):
        cells = " | ".join(f"{entries[c]['model_db']:.2f} / {entries[c]['transistors_db']:.2f}" for c in CORNERS)
        lines.append(f"| {load:g} | {'5 kOhm' if with_5k else 'none'} | {cells} |")
    return "\n".join(lines)


def fill(text, name, body):
    begin, end = f"<!-- {name} begin -->", f"<!-- {name} end -->"
    if begin not in text or end not in text:
        raise MeasurementError(f"the datasheet has no {name} markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return f"{head}{begin}\n{body}\n{end}{tail}"


def main():
    parser = argparse.ArgumentParser(description="Fill the generated tables of the datasheet.")
    parser.add_argument("datasheet", type=Path)
    parser.add_argument("--report", type=Path, required=True, help="the sign-off run folder of signoff/nelpad.toml")
    parser.add_argument("--runs", type=Path, required=True, help="the --out folder of the datasheet benches")
    parser.add_argument("--mismatch", type=Path, required=True, help="the --out folder of the mismatch run")
    parser.add_argument("--map", type=Path, required=True, help="model_map.json of tools/model_map.py")
    parser.add_argument("--models", type=Path, default=ROOT / "build/model-map", help="the --out folder of the model bench")
    parser.add_argument("--commit", help="the commit the runs were made on, where it is not HEAD")
    args = parser.parse_args()

    commit = args.commit or current_commit()
    try:
        check_report(args.report)
        models = {c: model.load_parameters(args.models / "spec/model" / c / "model_parameters.json") for c in CORNERS}
        summary = json.loads(args.map.read_text())
        text = args.datasheet.read_text()
        text = fill(text, "specification",
                    f"From `make check` (sign-off of every configuration, as CI runs it) on commit {commit}.\n\n"
                    + specification_table(args.report))
        text = fill(text, "curves",
                    f"From `make model-map` and `make datasheet` on commit {commit}: transistors on the extracted core, "
                    "the model dotted or drawn as lines where it covers the curve.")
        text = fill(text, "figures",
                    f"From `make datasheet` on commit {commit}.\n\n" + figure_rows(args.runs, models)
                    + "\n\n" + mismatch_summary(args.mismatch))
        text = fill(text, "model", f"From `make check` and `make model-map` on commit {commit}.\n\n"
                    + model_section(args.report, summary))
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        sys.exit(f"error: {error}")
    args.datasheet.write_text(text)


if __name__ == "__main__":
    main()
