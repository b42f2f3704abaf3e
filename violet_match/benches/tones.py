"""Phasors of the whole-period transient records that tb_twotone and tb_p1db write with wrdata."""

from pathlib import Path

import numpy as np

from . import BenchDataError, read_table

# a record must span a whole number of periods to within this fraction of one period
PERIOD_TOLERANCE = 1e-3
STEP_TOLERANCE = 1e-6


def read_record(path, names):
    """Time and the named real vectors of a file written after linearize, with wr_singlescale and wr_vecnames."""
    path = Path(path)
    header, data = read_table(path)
    if not header or header[0] != "time":
        raise BenchDataError(f"{path}: no wrdata header starting with time")
    missing = [name for name in names if name not in header[1:]]
    if missing:
        raise BenchDataError(f"{path}: no vector {missing[0]}")
    if len(data) < 3:
        raise BenchDataError(f"{path}: fewer than three samples")
    if not np.isfinite(data).all():
        raise BenchDataError(f"{path}: NaN or infinite value")
    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0) or np.ptp(steps) > STEP_TOLERANCE * np.mean(steps):
        raise BenchDataError(f"{path}: samples are not evenly spaced in time, linearize the record first")
    return time, {name: data[:, header.index(name)] for name in names}


def whole_periods(time, frequencies, path):
    """The record without its last sample, which must repeat the first one period later for every frequency.

    linearize writes both ends of the window, so the last sample is where the first period starts again.
    """
    span = time[-1] - time[0]
    for frequency in frequencies:
        periods = frequency * span
        if abs(periods - round(periods)) > PERIOD_TOLERANCE or round(periods) < 1:
            raise BenchDataError(f"{path}: {span * 1e9:.6g} ns is not a whole number of periods "
                                 f"of {frequency / 1e6:.6g} MHz ({periods:.4f})")
    return slice(0, len(time) - 1)


def phasor(time, values, frequency):
    """Complex amplitude at one frequency over a whole-period record, with no window."""
    return 2 * np.mean(values * np.exp(-2j * np.pi * frequency * (time - time[0])))


def db(value):
    return 20 * np.log10(np.abs(value))


def dbm(amplitude, resistance):
    """Available power of a source of this amplitude (peak) and resistance, in dBm."""
    return 10 * np.log10(np.abs(amplitude) ** 2 / (8 * resistance) / 1e-3)
