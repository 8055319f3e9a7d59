import numpy as np

from nelpad import MeasurementError, command, require_unit_source
from nelpad.rawfile import read_vectors

COMMON_MODES = ("0.4 V", "VDD/2", "VDD-0.4 V")
LOADS_PF = (*np.geomspace(10, 150, 16), *np.geomspace(150, 1000, 8)[1:])
RESISTORS = ("capacitor alone", "5 kOhm")

BINDING = [(mode, load, resistor) for mode in range(3) for load in range(16) for resistor in range(2)]
STRETCH = [(1, load, resistor) for load in range(23) for resistor in range(2)]


def peaking(frequency, transfer):
    magnitude = np.abs(transfer)
    if magnitude[0] == 0:
        raise MeasurementError("the response is zero at the lowest frequency")
    level = 20 * np.log10(magnitude)
    top = np.argmax(level)
    if top == len(level) - 1:
        raise MeasurementError("the response still rises at the top of the sweep")

    # The largest sample misses a sharp peak that falls between points, so a parabola in log frequency
    # is fitted through the three samples around it.
    peak = level[top]
    if top > 0:
        a, b, c = np.polyfit(np.log10(frequency[top - 1:top + 2]), level[top - 1:top + 2], 2)
        if a < 0:
            peak = c - b**2 / (4 * a)
    return max(0.0, peak - level[0])


def point_peaking(directory, point):
    path = directory / "peaking_{}_{:02d}_{}.raw".format(*point)
    vectors = read_vectors(path, ["frequency", "v(pad)", "v(src)"])
    require_unit_source(path, vectors, "v(src)")
    try:
        return peaking(vectors["frequency"].real, vectors["v(pad)"] / vectors["v(src)"])
    except MeasurementError as error:
        raise MeasurementError(f"{path.name}: {error}") from None


def worst_peaking(directory, points):
    results = {point: point_peaking(directory, point) for point in points}
    worst = max(results, key=results.get)
    return results[worst], worst


def describe(point):
    mode, load, resistor = point
    return f"{COMMON_MODES[mode]}, {LOADS_PF[load]:.4g} pF, {RESISTORS[resistor]}"


def report(directory):
    binding = worst_peaking(directory, BINDING)
    stretch = worst_peaking(directory, STRETCH)
    print(f"peaking_db = {binding[0]:.3f}")
    print(f"worst up to 150 pF: {describe(binding[1])}")
    print(f"peaking_1n_db = {stretch[0]:.3f}")
    print(f"worst up to 1 nF: {describe(stretch[1])}")


if __name__ == "__main__":
    command(report)
