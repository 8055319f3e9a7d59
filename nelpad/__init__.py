import os
import sys
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def require_unit_source(path, vectors, node):
    # A swapped sign, a stimulus on another node or none at all fails here.
    values = vectors[node]
    wrong = np.flatnonzero(np.abs(values - 1) > 0.01)
    if wrong.size:
        value, frequency = values[wrong[0]], vectors["frequency"][wrong[0]].real
        phase = 180 - (180 - np.angle(value, deg=True)) % 360
        raise MeasurementError(
            f"{Path(path).name}: {node} is {abs(value):.3g} at {phase:.0f} deg "
            f"at {frequency:.3g} Hz, not +1 (stimulus missing, on the wrong node or of the wrong sign)")


def command(report):
    directory = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not directory:
        sys.exit("error: give the run folder or set SIGNOFF_DIR")
    try:
        report(Path(directory))
    except MeasurementError as error:
        sys.exit(f"error: {error}")
