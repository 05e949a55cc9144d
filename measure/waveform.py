import numpy as np


class MeasureError(Exception):
    pass


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path, columns):
    try:
        with open(path) as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    numbered = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path} is empty")

    names = numbered[0][1]
    if all(is_number(name) for name in names):
        raise MeasureError(f"{path} has no header line of column names")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a column name is repeated in the header")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)}")
    rows = numbered[1:]
    if not rows:
        raise MeasureError(f"{path} has a header and no data")

    for number, fields in rows:
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number}: ragged row, {len(fields)} fields under {len(names)} columns")
    try:
        values = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            for field in fields:
                if not is_number(field):
                    raise MeasureError(f"{path} line {number}: non-numeric field '{field}'")
        raise MeasureError(f"{path}: numbers that numpy cannot read") from None
    bad = np.flatnonzero(~np.isfinite(values).all(axis=1))
    if len(bad):
        raise MeasureError(f"{path} line {rows[bad[0]][0]}: NaN or infinite value")

    return {name: values[:, k] for k, name in enumerate(names)}


def read_wrdata(path, columns=()):
    data = read_table(path, ("time",) + tuple(columns))
    if next(iter(data)) != "time":
        raise MeasureError(f"{path}: the first column must be time")

    time = data["time"]
    if len(time) < 2:
        raise MeasureError(f"{path} holds a single time point")
    backwards = np.flatnonzero(np.diff(time) <= 0)
    if len(backwards):
        raise MeasureError(f"{path}: time does not increase after t = {time[backwards[0]]:.8e} s")
    return data


def clip(time, values, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(
            f"window {start:.4g} to {stop:.4g} s does not fit in the record, {time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate((ends[:1], values[inside], ends[1:])))


def mean(time, values, start, stop):
    t, x = clip(time, values, start, stop)
    return np.sum((x[1:] + x[:-1]) / 2 * np.diff(t)) / (stop - start)


def resample(time, values, count):
    uniform = np.linspace(time[0], time[-1], count)
    return uniform, np.interp(uniform, time, values)


def stress_peaks(data, start, stop):
    peaks = {}
    for name in data:
        if name.startswith("stress_"):
            peaks[f"{name}_v"] = np.max(np.abs(clip(data["time"], data[name], start, stop)[1]))
    return peaks
