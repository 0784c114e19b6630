"""Reading ngspice wrdata files"""

import math
from pathlib import Path


class WaveError(Exception):
    pass


def read_columns(path, names, minimum_rows, header=None):
    """Columns of a wrdata file as {name: [values]}, with the scale under "scale".

    wrdata writes a scale and a value for every vector, or one scale where wr_singlescale
    is set; both forms are read. A first line that holds `header` is skipped.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path} does not exist")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if number == 1 and header and header in line.lower():
                continue
            raise WaveError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < minimum_rows:
        raise WaveError(f"{path} holds {len(rows)} rows, fewer than {minimum_rows}")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise WaveError(f"{path} has rows of unequal length")

    # A file of scale and value pairs repeats its scale in every even column
    paired = width % 2 == 0 and all(row[index] == row[0] for row in rows for index in range(0, width, 2))
    if paired and width != 2 * len(names):
        raise WaveError(f"{path} holds {width // 2} vectors, expected {len(names)}")
    if width == 2 * len(names) and not paired:
        raise WaveError(f"{path} has pairs whose scales differ")
    if width == 2 * len(names):
        columns = [[row[2 * index + 1] for row in rows] for index in range(len(names))]
    elif width == len(names) + 1:
        columns = [[row[index + 1] for row in rows] for index in range(len(names))]
    else:
        raise WaveError(f"{path} has {width} columns, expected {2 * len(names)} or {len(names) + 1}")
    found = dict(zip(names, columns))
    found["scale"] = [row[0] for row in rows]
    return found


def read_transient(path, names, minimum_rows=100):
    """A transient wrdata file whose time only moves forward."""
    found = read_columns(path, names, minimum_rows)
    time = found["scale"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveError(f"{path}: time does not move forward through the file")
    return found


def crossings(scale, signal, level, start=-math.inf, stop=math.inf):
    """Points of the scale where a signal crosses a level, by linear interpolation."""
    found = []
    for index in range(len(scale) - 1):
        if not (start <= scale[index] and scale[index + 1] <= stop):
            continue
        first, second = signal[index] - level, signal[index + 1] - level
        if first == 0:
            found.append(scale[index])
        elif first * second < 0:
            found.append(scale[index] + (scale[index + 1] - scale[index]) * first / (first - second))
    return found


def value_at(scale, signal, point):
    """A signal at one point of the scale, interpolated between samples."""
    for index in range(len(scale) - 1):
        low, high = sorted((scale[index], scale[index + 1]))
        if low <= point <= high:
            if scale[index + 1] == scale[index]:
                return signal[index]
            share = (point - scale[index]) / (scale[index + 1] - scale[index])
            return signal[index] + share * (signal[index + 1] - signal[index])
    raise WaveError(f"the file does not reach {point:.6g} on its scale")
