"""ngspice raw files."""
import numpy as np

from . import MeasurementError


def read_raw(path):
    """Read the first real plot of an ngspice raw file, binary or ASCII, into a dict of arrays."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read raw file {path}: {error}") from error

    # Parse the header
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise MeasurementError(f"{path}: header ends before the data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _count(header, "no. variables", path)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise MeasurementError(f"{path}: variable list cut short")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise MeasurementError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
            continue
        if key in ("binary", "values"):
            header["format"] = key
            break
        header[key] = value.strip()

    if "complex" in header.get("flags", "").lower():
        raise MeasurementError(f"{path}: complex plots are not supported")
    variables = len(names)
    points = _count(header, "no. points", path)
    if variables == 0 or points == 0:
        raise MeasurementError(f"{path}: no data")

    # Read the values
    if header["format"] == "binary":
        needed = variables * points * 8
        if len(data) - position < needed:
            raise MeasurementError(f"{path}: binary data cut short")
        table = np.frombuffer(data, dtype="<f8", count=variables * points, offset=position)
        table = table.reshape(points, variables)
    else:
        tokens = data[position:].decode("latin-1").split()
        try:
            numbers = [float(token) for index, token in enumerate(tokens) if index % (variables + 1) != 0]
        except ValueError as error:
            raise MeasurementError(f"{path}: garbled ASCII values") from error
        if len(numbers) < variables * points:
            raise MeasurementError(f"{path}: ASCII data cut short")
        table = np.array(numbers[: variables * points]).reshape(points, variables)

    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: data holds NaN or infinity")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def _count(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"{path}: header lacks a valid '{key}'") from error


def vector(waves, name):
    """Return one vector by its ngspice name, v(node) or the bare node name."""
    key = name.lower()
    for candidate in (key, f"v({key})", key[2:-1] if key.startswith("v(") and key.endswith(")") else None):
        if candidate and candidate in waves:
            return waves[candidate]
    raise MeasurementError(f"vector {name} is missing from the waveforms")
