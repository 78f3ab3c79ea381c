"""Reader for ngspice raw files (binary or ascii real data, binary complex data)."""

import numpy as np


class RawError(Exception):
    pass


def read(path):
    """Return {vector name in lower case: numpy array} for the first plot of a raw file."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise RawError(f"{path}: cannot read the raw file ({error.strerror})") from None
    header, names, count, points, binary, offset = {}, [], None, None, None, 0
    while offset < len(data):
        end = data.find(b"\n", offset)
        if end < 0:
            break
        line = data[offset:end].decode("latin-1").rstrip("\r")
        offset = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            binary = key == "binary"
            break
        if key == "no. variables":
            count = int(value)
        elif key == "no. points":
            points = int(value)
        elif key == "flags":
            header["flags"] = value.strip().lower()
        elif key == "variables":
            for _ in range(count or 0):
                end = data.find(b"\n", offset)
                words = data[offset:end].decode("latin-1").split()
                offset = end + 1
                if len(words) < 2:
                    raise RawError(f"{path}: garbled variable list")
                names.append(words[1].lower())
    if binary is None or count is None or points is None or len(names) != count:
        raise RawError(f"{path}: not an ngspice raw file (header incomplete)")
    complex_data = "complex" in header.get("flags", "")
    if complex_data and not binary:
        raise RawError(f"{path}: ascii complex data is not read here")
    if binary:
        width = 16 if complex_data else 8
        need = count * points * width
        if len(data) - offset < need:
            raise RawError(f"{path}: truncated, {len(data) - offset} bytes of data for {need}")
        table = np.frombuffer(data, dtype="<c16" if complex_data else "<f8", count=count * points, offset=offset)
        table = table.reshape(points, count)
    else:
        words = data[offset:].decode("latin-1").split()
        numbers = [float(word) for index, word in enumerate(words) if index % (count + 1) != 0]
        if len(numbers) < count * points:
            raise RawError(f"{path}: truncated ascii data")
        table = np.array(numbers[: count * points]).reshape(points, count)
    vectors = {}
    for index, name in enumerate(names):
        bare = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        vectors[bare] = table[:, index].copy()
    return vectors


def need(vectors, name, path="raw file"):
    try:
        return vectors[name.lower()]
    except KeyError:
        raise RawError(f"{path}: no vector {name}") from None
