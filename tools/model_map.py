import argparse
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parents[1]))

from datasheet_curves import COLOURS  # noqa: E402
from nelpad import MeasurementError, model  # noqa: E402
from nelpad.peaking_map import map_peaking  # noqa: E402
from nelpad.rawfile import read_vectors  # noqa: E402

CORNERS = ("tt", "slow", "fast")
MAP_LOADS = np.geomspace(1e-12, 10e-9, 61)
RESISTOR = 5e3


def parameters(runs, corner):
    return model.load_parameters(runs / "spec/model" / corner / "model_parameters.json")


def model_map(p):
    return {r: [model.peaking_db(p, model.capacitive_load(c, RESISTOR if r else None), points_per_decade=100)
                for c in MAP_LOADS] for r in (0, 1)}


def transistor_points(runs, corner):
    return map_peaking(runs / "spec/peaking_map" / corner)


def zout_curves(runs, corner, p):
    vectors = read_vectors(runs / "spec/model" / corner / "model_zout.raw", ["frequency", "v(pad)"])
    frequency = vectors["frequency"].real
    return frequency, np.abs(vectors["v(pad)"]), np.abs(model.closed_loop_zout(p, frequency))


def draw(maps, points, zouts, run, directory):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner in CORNERS:
        for r, style in ((0, "-"), (1, "--")):
            axes.semilogx(MAP_LOADS * 1e12, maps[corner][r], style, color=COLOURS[corner],
                          label=f"{corner}, model" + (", with 5 kOhm" if r else ""))
            loads = [load for load, rr in points[corner] if rr == r]
            axes.semilogx(loads, [points[corner][load, r] for load in loads], "o" if r == 0 else "s",
                          color=COLOURS[corner], fillstyle="full" if r == 0 else "none")
    axes.axhline(3, color="grey", linewidth=0.8)
    axes.axvspan(10, 150, color="grey", alpha=0.1)
    axes.set_xlabel("load capacitance (pF)")
    axes.set_ylabel("peaking (dB)")
    axes.set_title(f"Peaking at VDD/2: model lines, transistor points ({run})", fontsize=8)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(directory / "datasheet_peaking_map.png")
    plt.close(figure)

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner in CORNERS:
        frequency, transistors, modelled = zouts[corner]
        axes.loglog(frequency, transistors, color=COLOURS[corner], label=f"{corner}, transistors")
        axes.loglog(frequency, modelled, ":", color=COLOURS[corner], linewidth=2, label=f"{corner}, model")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|Zout| (Ohm)")
    axes.set_title(f"Closed-loop output impedance, unloaded ({run})", fontsize=8)
    axes.legend(fontsize=6)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(directory / "datasheet_zout.png")
    plt.close(figure)


def comparison(maps, points):
    rows = []
    for corner in CORNERS:
        for (load, r), measured in sorted(points[corner].items(), key=lambda item: (item[0][1], item[0][0])):
            p = maps["parameters"][corner]
            modelled = model.peaking_db(p, model.capacitive_load(load * 1e-12, RESISTOR if r else None), points_per_decade=100)
            rows.append({"corner": corner, "load_pf": load, "with_5k": bool(r), "model_db": modelled, "transistors_db": measured})
    return rows


def main():
    parser = argparse.ArgumentParser(description="Peaking map and |Zout| of the model against transistor runs.")
    parser.add_argument("runs", type=Path, help="the --out folder of signoff sim with the model and peaking_map benches")
    parser.add_argument("directory", type=Path, help="where the pictures and the comparison go")
    parser.add_argument("--commit", help="the commit the runs were made on, where it is not HEAD")
    args = parser.parse_args()

    commit = args.commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    run = f"make model-map, commit {commit}"
    try:
        p = {corner: parameters(args.runs, corner) for corner in CORNERS}
        maps = {corner: model_map(p[corner]) for corner in CORNERS}
        points = {corner: transistor_points(args.runs, corner) for corner in CORNERS}
        zouts = {corner: zout_curves(args.runs, corner, p[corner]) for corner in CORNERS}
    except MeasurementError as error:
        sys.exit(f"error: {error}")

    draw(maps, points, zouts, run, args.directory)
    rows = comparison({"parameters": p}, points)
    summary = {"generator": "tools/model_map.py", "run": run, "peaking": rows}
    (args.directory / "model_map.json").write_text(json.dumps(summary, indent=1) + "\n")
    for row in rows:
        print(f"{row['corner']:5s} {row['load_pf']:8g} pF {'5k' if row['with_5k'] else '  '}: "
              f"model {row['model_db']:6.2f} dB, transistors {row['transistors_db']:6.2f} dB")


if __name__ == "__main__":
    main()
