import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path):
    """Read a file written by ngspice wrdata with wr_singlescale and wr_vecnames set.

    Columns are returned by name as ngspice spells them (time, v(out), i(Vdd))
    and again under the lower-case name. A complex vector of ac data is written
    as two adjacent columns of the same name and is returned as one complex
    column. ngspice can write a time point twice at a breakpoint, so exact
    repeats of time are collapsed to the last row.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror or error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    _, names = lines[0]
    if any(_is_number(name) for name in names):
        raise WaveformError(f"{path}: first line is not a header of column names")

    rows = []
    numbers = []
    for number, tokens in lines[1:]:
        if len(tokens) != len(names):
            raise WaveformError(
                f"{path}:{number}: {len(tokens)} columns, header has {len(names)}")
        rows.append([_finite(token, path, number) for token in tokens])
        numbers.append(number)
    if not rows:
        raise WaveformError(f"{path}: header but no data")
    values = np.array(rows, dtype=float).reshape(len(rows), len(names))

    if names[0].lower() == "time":
        steps = np.diff(values[:, 0])
        if np.any(steps < 0):
            back = int(np.argmax(steps < 0)) + 1
            raise WaveformError(f"{path}:{numbers[back]}: time goes back")
        values = values[np.append(steps > 0, True)]

    if len(values) < 2:
        raise WaveformError(f"{path}: {len(values)} point(s), at least 2 are needed")

    data = {}
    index = 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            vector = values[:, index] + 1j * values[:, index + 1]
            index += 2
        else:
            vector = values[:, index]
            index += 1
        for key in dict.fromkeys((name, name.lower())):
            if key in data:
                raise WaveformError(f"{path}: column {key} appears twice")
            data[key] = vector
    return data


def column(data, name):
    """The column called name, looked up as written and then in lower case."""
    for key in (name, name.lower()):
        if key in data:
            return data[key]
    raise WaveformError(f"no column {name}, the data has {', '.join(data)}")


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _finite(token, path, number):
    try:
        value = float(token)
    except ValueError:
        raise WaveformError(f"{path}:{number}: {token!r} is not a number") from None
    if not math.isfinite(value):
        raise WaveformError(f"{path}:{number}: {token!r} is not finite")
    return value
