# ----------------------------------------------------------------------------
# waves.py  reading ngspice wrdata files, edges and samples
# ----------------------------------------------------------------------------
import numpy as np


class WaveError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"{path}: {error}") from error
    if not header or header[0] != "time":
        raise WaveError(f"{path}: no header line starting with time")
    missing = [name for name in names if name not in header]
    if missing:
        raise WaveError(f"{path}: no column {', '.join(missing)}")
    if len(rows) < 2 or any(len(row) != len(header) for row in rows):
        raise WaveError(f"{path}: rows missing or of the wrong length")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveError(f"{path}: {error}") from error
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveError(f"{path}: time does not increase")
    return {name: data[:, header.index(name)] for name in ["time", *names]}


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, by linear interpolation."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, at):
    """Values at the given times, by linear interpolation, inside the record only."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise WaveError("a sample time lies outside the record")
    return np.interp(at, time, value)
