from nelpad import MeasurementError, command, require_unit_source
from nelpad.peaking import peaking
from nelpad.rawfile import read_vectors

LOADS_PF = ("1", "3.3", "10", "33", "100", "330", "1000", "3300", "10000")
RESISTORS = ("alone", "with 5 kOhm")


def map_peaking(directory):
    """Peaking at each load of the map, keyed by (load in pF, 0 alone or 1 with 5 kOhm)."""
    points = {}
    for resistor in range(2):
        for load in LOADS_PF:
            path = directory / f"peaking_map_{load}pf_{resistor}.raw"
            vectors = read_vectors(path, ["frequency", "v(pad)", "v(src)"])
            require_unit_source(path, vectors, "v(src)")
            try:
                points[float(load), resistor] = peaking(vectors["frequency"].real, vectors["v(pad)"] / vectors["v(src)"])
            except MeasurementError as error:
                raise MeasurementError(f"{path.name}: {error}") from None
    return points


def report(directory):
    for (load, resistor), value in map_peaking(directory).items():
        print(f"{load:g} pF {RESISTORS[resistor]}")
        print(f"peaking_map_db = {value:.3f}")


if __name__ == "__main__":
    command(report)
