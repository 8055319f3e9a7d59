import json
import os
import sys
from pathlib import Path

import numpy as np

from nelpad import MeasurementError
from nelpad import model
from nelpad.blocks import extract, transistor_zout

ROW_FREQUENCY = 100e3


def error_pct(modelled, simulated):
    if simulated <= 0 or not np.isfinite(simulated):
        raise MeasurementError(f"the transistor |Zout| is {simulated}, so no error can be taken")
    return 100 * abs(modelled - simulated) / simulated


def summary(p):
    """Model figures for the log, beside the row's own figure."""
    lines = []
    for capacitance in (10e-12, 150e-12, 1e-9):
        lines.append(f"model peaking into {capacitance * 1e12:g} pF: {model.peaking_db(p, model.capacitive_load(capacitance)):.2f} dB")
    for frequency in (10e3, 1e6):
        for supply in ("vdd", "vss"):
            lines.append(f"model rejection of {supply.upper()} at {frequency:g} Hz: {model.rejection_db(p, [frequency], supply)[0]:.1f} dB")
    for supply in ("vdd", "vss"):
        paths = model.supply_paths(p, [1e6], supply)
        shares = ", ".join(f"{block} {20 * np.log10(abs(value[0])):.1f} dB" for block, value in paths.items())
        lines.append(f"model {supply.upper()} to PAD at 1 MHz by path: {shares}")
    lines.append(f"model offset sigma: {model.offset_sigma(p) * 1e3:.2f} mV from {len(p['offset_terms'])} devices")
    lines.append(f"model input noise at 1 kHz: {model.input_noise_density(p, [1e3])[0] * 1e9:.0f} nV/rtHz")
    lines.append(f"model input noise, 10 Hz to 1 MHz: {model.integrated_noise(p) * 1e6:.0f} uV rms")
    return lines


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        sys.exit(f"error: {error} is not set; run this under signoff")
    try:
        path = directory / "model_parameters.json"
        path.write_text(json.dumps(extract(directory, header, netlist), indent=1))
        parameters = model.load_parameters(path)
        modelled = abs(model.closed_loop_zout(parameters, [ROW_FREQUENCY])[0])
        simulated = transistor_zout(directory, header, netlist)
        error = error_pct(modelled, simulated)
        lines = summary(parameters)
    except (MeasurementError, OSError) as error:
        sys.exit(f"error: {error}")
    print(f"unloaded |Zout| at 100 kHz: model {modelled:.4g} Ohm, transistors {simulated:.4g} Ohm")
    for line in lines:
        print(line)
    print(f"zout_error_pct = {error:.3f}")


if __name__ == "__main__":
    main()
