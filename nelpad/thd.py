import numpy as np
from scipy.interpolate import CubicSpline

from nelpad import MeasurementError, command
from nelpad.rawfile import read_vectors

FREQUENCY = 10e3
PERIODS = 3
SAMPLES = 1024  # a period


def harmonics(time, signal, frequency=FREQUENCY):
    period = 1 / frequency
    if time[-1] - time[0] < (PERIODS + 1) * period * (1 - 1e-6):
        raise MeasurementError(f"the record lasts {(time[-1] - time[0]) / period:.2f} periods, fewer than {PERIODS + 1}")

    # ngspice can repeat a time point at a breakpoint, which the spline refuses.
    time, first = np.unique(time, return_index=True)
    grid = time[-1] - PERIODS * period + np.arange(PERIODS * SAMPLES) * period / SAMPLES
    uniform = CubicSpline(time, signal[first])(grid)

    spectrum = np.fft.rfft(uniform) / (PERIODS * SAMPLES / 2)
    return np.abs(spectrum[::PERIODS])


def thd(time, signal, frequency=FREQUENCY):
    power = harmonics(time, signal, frequency) ** 2
    if power[1] == 0:
        raise MeasurementError("the output carries no fundamental")
    return 10 * np.log10(power[2:11].sum() / power[1])


def measure(path):
    vectors = read_vectors(path, ["time", "v(pad)", "v(src)"])
    time = vectors["time"].real
    try:
        source = harmonics(time, vectors["v(src)"].real) ** 2
        if source[1] <= 0.9 * source[1:].sum():
            raise MeasurementError(f"v(src) is not a {FREQUENCY / 1e3:g} kHz sine")
        return thd(time, vectors["v(pad)"].real), harmonics(time, vectors["v(pad)"].real)[1]
    except MeasurementError as error:
        raise MeasurementError(f"{path.name}: {error}") from None


def report(directory):
    value, amplitude = measure(directory / "thd.raw")
    print(f"thd_db = {value:.3f}")
    print(f"fundamental at the pad: {amplitude:.4f} V peak, last {PERIODS} periods")


if __name__ == "__main__":
    command(report)
