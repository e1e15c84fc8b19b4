"""Tables that ngspice writes with wrdata (wr_vecnames and wr_singlescale set), or echoes in that form."""

import math
import pathlib

import numpy as np


class WaveformError(ValueError):
    pass


def read(path, columns, rising=None, min_rows=1):
    """The named columns of a table as float arrays, keyed by name.

    rising names a column, such as time or a sweep, that must grow at every row.
    """
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveformError(f"{path}: cannot be read ({error.strerror})") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty")

    _, names = lines[0]
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated column name in {' '.join(names)}")
    for name in names:
        if _is_number(name):
            raise WaveformError(f"{path}: first line holds numbers, not vector names")
    missing = [name for name in columns if name not in names]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)}; it has {' '.join(names)}")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields where the header names {len(names)}, "
                                "so the file is cut or garbled")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {' '.join(fields)}") from None
        for name, value in zip(names, values):
            if not math.isfinite(value):
                raise WaveformError(f"{path}:{number}: {name} is {value}")
        rows.append(values)
    if len(rows) < min_rows:
        raise WaveformError(f"{path}: {len(rows)} data rows, need at least {min_rows}")

    table = np.array(rows, dtype=float).reshape(len(rows), len(names))
    result = {name: table[:, names.index(name)] for name in columns}
    if rising is not None:
        if rising not in names:
            raise WaveformError(f"{path}: no column {rising}")
        scale = table[:, names.index(rising)]
        backwards = np.nonzero(np.diff(scale) <= 0)[0]
        if backwards.size:
            number = lines[1 + backwards[0] + 1][0]
            raise WaveformError(f"{path}:{number}: {rising} runs backwards or stalls "
                                f"({scale[backwards[0]]:g} then {scale[backwards[0] + 1]:g})")
        result[rising] = scale
    return result


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
