import numpy as np


class WaveError(ValueError):
    pass


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        names = handle.readline().split()
        if len(names) < 2:
            raise WaveError(f"{path}: no column names")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise WaveError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise WaveError(f"{path}: {data.shape[1]} columns of data for {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value is not a number")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_columns(path, columns):
    """Time and the named columns, in the order written, of a wrdata file."""
    waves = read_wrdata(path)
    names = list(waves)
    if len(names) != len(columns) + 1:
        raise WaveError(f"{path} has {names}, expected time and {columns}")
    return waves[names[0]], {column: waves[names[index + 1]] for index, column in enumerate(columns)}


def column(waves, name):
    for key, values in waves.items():
        if key.lower() == name.lower():
            return values
    raise WaveError(f"no column {name} among {', '.join(waves)}")


def crossings(time, value, level, rising=True, hysteresis=0.05):
    """Interpolated times at which value passes level in one direction.

    A crossing counts only if the signal has been past level by the hysteresis, on the
    starting side, since the last one counted, so ringing at the threshold adds no edges.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not rising:
        value = -value
        level = -level
    index = np.arange(len(value))
    last_low = np.maximum.accumulate(np.where(value < level - hysteresis, index, -1))
    result = []
    counted = -1
    for i in np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]:
        if last_low[i] <= counted:
            continue
        fraction = (level - value[i]) / (value[i + 1] - value[i])
        result.append(time[i] + fraction * (time[i + 1] - time[i]))
        counted = i
    return np.array(result)


def mean_between(time, value, start, stop):
    """Time average of value over [start, stop], by the trapezoid rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"average over {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def release_time(time, signal, vdd):
    """Time of the one fall of a power-down or hold signal."""
    falls = crossings(time, signal, vdd / 2, rising=False)
    if len(falls) != 1:
        raise WaveError(f"power-down falls {len(falls)} times, expected once")
    return float(falls[0])


def first_after(times, start):
    later = times[times > start]
    if len(later) == 0:
        raise WaveError(f"no edge after {start:g} s")
    return float(later[0])

