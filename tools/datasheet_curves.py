import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.ticker import LogLocator, NullFormatter, ScalarFormatter

# The script is run by path, so the project root is put on the import path for nelpad.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nelpad import MeasurementError, model, require_unit_source
from nelpad.rawfile import read_vectors

SIZE_INCHES = (6.4, 4.0)
DPI = 100
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
STEP_LOADS = {"10p": "10 pF", "150p": "150 pF"}


def bench(runs):
    # signoff writes each run to .../spec/BENCH/CORNER, so the parent folder names the bench.
    names = sorted({run.parent.name for run in runs})
    return ", ".join(names)


def colour(run, index):
    return COLOURS.get(run.name, f"C{index}")


def new_figure():
    figure, axes = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
    axes.grid(True, which="both", linewidth=0.3)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# STEP RESPONSE
def step_curves(runs, output):
    for load, load_text in STEP_LOADS.items():
        figure, axes = new_figure()
        for index, run in enumerate(runs):
            vectors = read_vectors(run / f"step_curve_{load}.raw", ["time", "pad_mv", "src_mv"])
            axes.plot(vectors["time"] * 1e6, vectors["pad_mv"], color=colour(run, index), linewidth=1,
                      label=f"PAD, {run.name}")
            if index == 0:
                source = vectors
        axes.plot(source["time"] * 1e6, source["src_mv"], color="grey", linewidth=0.8, linestyle="--", label="source")
        axes.set_xlabel("time (us)")
        axes.set_ylabel("PAD - VDD/2 (mV)")
        axes.set_title(f"20 mV step at VDD/2 into {load_text}, bench {bench(runs)}", fontsize=10)
        axes.legend(fontsize=8)
        save(figure, output / f"datasheet_step_{load}.png")


# SUPPLY REJECTION
def model_parameters(models, corner):
    # the model run of the same corner, when one is given
    for run in models:
        if run.name == corner:
            return model.load_parameters(run / "model_parameters.json")
    return None


def rejection(runs, output, models):
    figure, axes = new_figure()
    for index, run in enumerate(runs):
        p = model_parameters(models, run.name)
        for supply, style in (("vdd", "-"), ("vss", "--")):
            path = run / f"psrr_{supply}_0.raw"
            node = f"v({supply})"
            vectors = read_vectors(path, ["frequency", "v(pad)", node])
            require_unit_source(path, vectors, node)
            rejection_db = -20 * np.log10(np.abs(vectors["v(pad)"] / vectors[node]))
            axes.semilogx(vectors["frequency"].real, rejection_db, color=colour(run, index), linestyle=style,
                          linewidth=1, label=f"{supply.upper()}, {run.name}")
            if p is not None:
                axes.semilogx(vectors["frequency"].real, model.rejection_db(p, vectors["frequency"].real, supply),
                              color=colour(run, index), linestyle=":", linewidth=1.5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("rejection (dB)")
    axes.set_title(f"Supply rejection, unloaded at VDD/2, bench {bench(runs)}" + (", model dotted" if models else ""), fontsize=10)
    axes.legend(fontsize=8, ncol=2)
    save(figure, output / "datasheet_supply_rejection.png")


# INPUT NOISE
def noise(runs, output, models):
    figure, axes = new_figure()
    for index, run in enumerate(runs):
        vectors = read_vectors(run / "noise.raw", ["frequency", "inoise_spectrum"])
        axes.loglog(vectors["frequency"].real, vectors["inoise_spectrum"].real * 1e9, color=colour(run, index),
                    linewidth=1, label=run.name)
        p = model_parameters(models, run.name)
        if p is not None:
            axes.loglog(vectors["frequency"].real, model.input_noise_density(p, vectors["frequency"].real) * 1e9,
                        color=colour(run, index), linestyle=":", linewidth=1.5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.yaxis.set_major_locator(LogLocator(subs=(1, 2, 5)))
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.set_title(f"Input-referred noise, unloaded at VDD/2, bench {bench(runs)}" + (", model dotted" if models else ""), fontsize=10)
    axes.legend(fontsize=8)
    save(figure, output / "datasheet_input_noise.png")


def main():
    parser = argparse.ArgumentParser(description="Datasheet curves from the raw files of signoff runs.")
    parser.add_argument("output", type=Path, help="folder for the PNG files")
    parser.add_argument("--step", type=Path, nargs="+", default=[], help="run folders of the step_curves bench")
    parser.add_argument("--psrr", type=Path, nargs="+", default=[], help="run folders of the psrr bench")
    parser.add_argument("--noise", type=Path, nargs="+", default=[], help="run folders of the noise bench")
    parser.add_argument("--model", type=Path, nargs="+", default=[], help="run folders of the model bench, drawn dotted")
    arguments = parser.parse_args()
    if not (arguments.step or arguments.psrr or arguments.noise):
        parser.error("give at least one of --step, --psrr and --noise")

    for run in arguments.step + arguments.psrr + arguments.noise + arguments.model:
        if not run.is_dir():
            sys.exit(f"error: run folder {run} does not exist")
    arguments.output.mkdir(parents=True, exist_ok=True)

    try:
        if arguments.step:
            step_curves(arguments.step, arguments.output)
        if arguments.psrr:
            rejection(arguments.psrr, arguments.output, arguments.model)
        if arguments.noise:
            noise(arguments.noise, arguments.output, arguments.model)
    except MeasurementError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
