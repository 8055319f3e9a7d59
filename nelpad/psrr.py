import numpy as np

from nelpad import MeasurementError, command, require_unit_source
from nelpad.rawfile import read_vectors

LOADS = ("unloaded", "5 kOhm with 50 pF")
FIGURES = (("db", 10e3, "10 kHz"), ("1mhz_db", 1e6, "1 MHz"))


def transfer(path, source):
    vectors = read_vectors(path, ["frequency", "v(pad)", source])

    # A stimulus on the other supply, where the deck wrote it, means the files were swapped.
    other = {"v(vdd)": "v(vss)", "v(vss)": "v(vdd)"}.get(source)
    if other in vectors and np.max(np.abs(vectors[other])) > 0.01:
        raise MeasurementError(f"{path.name} carries the AC stimulus on {other}, not on {source}")

    require_unit_source(path, vectors, source)
    return vectors["frequency"].real, vectors["v(pad)"] / vectors[source]


def gain_db(path, frequency, gain, at):
    if not frequency.min() <= at <= frequency.max():
        raise MeasurementError(f"{path.name} does not reach {at:.3g} Hz")
    return np.interp(np.log10(at), np.log10(frequency), 20 * np.log10(np.abs(gain)))


def rejections(directory, supply, at):
    results = []
    for load in range(len(LOADS)):
        signal_path = directory / f"psrr_sig_{load}.raw"
        supply_path = directory / f"psrr_{supply}_{load}.raw"
        signal = gain_db(signal_path, *transfer(signal_path, "v(src)"), at)
        leak = gain_db(supply_path, *transfer(supply_path, f"v({supply})"), at)
        results.append(signal - leak)
    return results


def report(directory):
    lines = []
    for supply in ("vdd", "vss"):
        for suffix, at, label in FIGURES:
            results = rejections(directory, supply, at)
            worst = int(np.argmin(results))
            lines += [f"psrr_{supply}_{suffix} = {results[worst]:.3f}", f"worst {supply} at {label}: {LOADS[worst]}"]
    print("\n".join(lines))


if __name__ == "__main__":
    command(report)
