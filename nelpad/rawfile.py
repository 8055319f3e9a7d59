from pathlib import Path

import numpy as np
from spicelib import RawRead

from nelpad import MeasurementError


def read_plots(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name} is missing from {path.parent}")

    # spicelib refuses a cut-off or garbled file, but with several exception types.
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
        plots = [{name.lower(): np.asarray(plot.get_wave(name)) for name in plot.get_trace_names()} for plot in raw.plots]
    except Exception as error:
        raise MeasurementError(f"{path.name} is unreadable ({error})") from None
    if not plots:
        raise MeasurementError(f"{path.name} holds no plot (empty, or cut off in its header)")
    return plots


def read_vectors(path, names):
    # Take the last plot that holds every vector asked for, as ngspice appends.
    plots = read_plots(path)
    holding = [plot for plot in plots if all(name in plot for name in names)]
    if not holding:
        missing = [name for name in names if name not in plots[-1]]
        raise MeasurementError(f"{Path(path).name} lacks {', '.join(missing)}")
    vectors = holding[-1]
    for name in names:
        if not np.all(np.isfinite(vectors[name])):
            raise MeasurementError(f"{Path(path).name}: {name} holds values that are not finite")
    return vectors


def write(path, plotname, vectors, binary=True, append=False):
    """Write vectors in ngspice's raw format, the scale first; used by the tests."""
    names = list(vectors)
    columns = np.array([np.asarray(vectors[name]) for name in names])
    complex_data = np.iscomplexobj(columns)
    kinds = {"frequency": "frequency grid=3", "time": "time"}

    header = [
        "Title: nelpad",
        "Date: none",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if complex_data else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {columns.shape[1]}",
        "Variables:",
        *(f"\t{index}\t{name}\t{kinds.get(name, 'voltage')}" for index, name in enumerate(names)),
        "Binary:" if binary else "Values:",
    ]
    text = "\n".join(header) + "\n"

    with open(path, "ab" if append else "wb") as file:
        file.write(text.encode())
        points = columns.T
        if binary:
            data = points.astype(complex if complex_data else float)
            file.write(data.astype("<c16" if complex_data else "<f8").tobytes())
            return
        for index, point in enumerate(points):
            values = [f"{value.real:.15e},{value.imag:.15e}" if complex_data else f"{value.real:.15e}" for value in point]
            file.write((f" {index}\t" + "\n\t".join(values) + "\n\n").encode())
