import numbers
import re
from pathlib import Path

import numpy as np

from . import DartpumpError

NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")

# relative slack on a window that spans the whole waveform, for the rounding of the period sums
SLACK = 1e-9


# WAVEFORM FILES

def read_wrdata(path):
    """Times and vectors of an ngspice wrdata file, as an array and an array of one column per vector.

    wrdata writes each vector beside its own copy of the time, so a line holds pairs of numbers,
    and the copies must agree.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DartpumpError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DartpumpError(f"{path}: cannot read it ({error})") from None

    rows = []
    width = None
    for count, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if not all(NUMBER.match(word) for word in words):
            raise DartpumpError(f"{path}, line {count}: not a row of numbers: {line.strip()[:80]!r}")
        row = [float(word) for word in words]
        if len(row) % 2 or (width is not None and len(row) != width):
            raise DartpumpError(f"{path}, line {count}: {len(row)} columns where "
                                f"{width or 'pairs of time and value'} were expected")
        width = len(row)
        if any(time != row[0] for time in row[2::2]):
            raise DartpumpError(f"{path}, line {count}: the time columns differ")
        if rows and row[0] <= rows[-1][0]:
            raise DartpumpError(f"{path}, line {count}: time {row[0]:.12g} s does not follow "
                                f"{rows[-1][0]:.12g} s")
        rows.append(row)
    if not rows:
        raise DartpumpError(f"{path}: no data")

    table = np.array(rows)
    return table[:, 0], table[:, 1::2]


# WINDOWS OF WHOLE PERIODS

def average(time, values, period, periods=2):
    """Average over the last whole periods of a waveform, ending at its last time point."""
    time, values = waveform(time, values)
    end = time[-1]
    return mean(time, values, end - span(time, period, periods), end)


def ripple(time, values, period, periods=2):
    """Peak-to-peak value over the same window as average."""
    time, values = waveform(time, values)
    end = time[-1]
    _, window = cut(time, values, end - span(time, period, periods), end)
    return float(window.max() - window.min())


def drift(time, values, period):
    """Average over the last period less the average over the period before it."""
    time, values = waveform(time, values)
    end = time[-1]
    start = end - span(time, period, 2)
    middle = end - span(time, period, 1)
    return mean(time, values, middle, end) - mean(time, values, start, middle)


# HELPERS

def waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise DartpumpError(f"a waveform needs one value for each time point, got {values.shape} "
                            f"values for {time.shape} times")
    if len(time) < 2:
        raise DartpumpError(f"a waveform needs at least two time points, got {len(time)}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise DartpumpError("the waveform holds a value that is not a finite number")
    if np.any(np.diff(time) <= 0):
        raise DartpumpError("the time points of the waveform do not rise")
    return time, values


def span(time, period, periods):
    """Length of a window of whole periods, checked against the waveform."""
    if isinstance(period, bool) or not isinstance(period, numbers.Real) or not period > 0:
        raise DartpumpError(f"the period must be positive, got {period}")
    if isinstance(periods, bool) or not isinstance(periods, numbers.Integral):
        raise DartpumpError(f"the window must be a whole number of periods, got {periods}")
    if periods < 1:
        raise DartpumpError(f"the window must hold at least one period, got {periods}")
    length = periods * period
    duration = time[-1] - time[0]
    if length > duration * (1 + SLACK):
        raise DartpumpError(f"a window of {periods} periods ({length:.6g} s) is longer than "
                            f"the waveform ({duration:.6g} s)")
    if not time[-1] - length < time[-1]:
        raise DartpumpError(f"a window of {periods} periods ({length:.6g} s) is too short to be "
                            f"told apart from its end at {time[-1]:.6g} s")
    return min(length, duration)


def cut(time, values, start, end):
    """The points strictly inside a window, with the values interpolated at both of its ends."""
    inside = (time > start) & (time < end)
    ends = np.interp([start, end], time, values)
    return (np.concatenate(([start], time[inside], [end])),
            np.concatenate((ends[:1], values[inside], ends[1:])))


def mean(time, values, start, end):
    window_time, window = cut(time, values, start, end)
    return float(np.trapezoid(window, window_time) / (end - start))
