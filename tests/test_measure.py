import math

import numpy as np
import pytest

from dartpump import DartpumpError, measure

from .conftest import CASES

WAVEFORMS = CASES / "waveforms"
T = 20e-9


def step(at, before, after, end=4 * T):
    """A level that changes within 1 fs at a given time."""
    return np.array([0.0, at, at + 1e-15, end]), np.array([before, before, after, after])


# AVERAGE, RIPPLE AND DRIFT

def test_sine_plus_offset():
    # 1000 points a period, the window starting between whole periods at 0.37 T
    time = np.linspace(0.0, 2.37 * T, 2371)
    values = 0.55 + 0.01 * np.sin(2 * np.pi * time / T)
    assert measure.average(time, values, T) == pytest.approx(0.55, abs=1e-12)
    assert measure.ripple(time, values, T) == pytest.approx(0.02, abs=1e-12)
    assert measure.drift(time, values, T) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("periods", [1, 2])
def test_triangle_cut_inside_a_segment(periods):
    # 0 at every whole period, 4 mV a quarter period later; the window starts at 1.3 T or 2.3 T,
    # where the falling segment stands at 14/15 of the peak
    peak = 4e-3
    time = np.array([0.0, 0.25, 1.0, 1.25, 2.0, 2.25, 3.0, 3.25, 3.3]) * T
    values = 0.5 + np.array([0, peak, 0, peak, 0, peak, 0, peak, peak * 14 / 15])
    assert measure.average(time, values, T, periods) == pytest.approx(0.5 + peak / 2, rel=1e-12)
    assert measure.ripple(time, values, T, periods) == pytest.approx(peak, rel=1e-9)
    assert measure.drift(time, values, T) == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("slope", [2e5, -2e5])
def test_ramp_both_ways(slope):
    # 4 mV a period, rising then falling, so that the least and greatest come in either order
    time = np.linspace(0.0, 5 * T, 11)
    values = 0.5 + slope * time
    assert measure.average(time, values, T) == pytest.approx(0.5 + slope * 4 * T, rel=1e-12)
    assert measure.ripple(time, values, T) == pytest.approx(8e-3, rel=1e-9)
    assert measure.drift(time, values, T) == pytest.approx(slope * T, rel=1e-9)


@pytest.mark.parametrize("before, after", [(0.50, 0.56), (0.56, 0.50)])
def test_step_inside_window(before, after):
    time, values = step(2.5 * T, before, after)
    edge = (before + after) / 2 * 1e-15
    expected = (before * 0.5 * T + edge + after * (1.5 * T - 1e-15)) / (2 * T)
    previous = (before * 0.5 * T + edge + after * (0.5 * T - 1e-15)) / T
    assert measure.average(time, values, T) == pytest.approx(expected, rel=1e-12)
    assert measure.ripple(time, values, T) == pytest.approx(0.06, rel=1e-9)
    assert measure.drift(time, values, T) == pytest.approx(after - previous, rel=1e-9)


@pytest.mark.parametrize("before, after", [(0.50, 0.56), (0.56, 0.50)])
def test_step_at_window_start(before, after):
    # the window starts at 2 T: a step ending 1 fs before is outside, one starting 1 fs after is inside
    time, values = step(2 * T - 2e-15, before, after)
    assert measure.ripple(time, values, T) == 0.0
    assert measure.average(time, values, T) == pytest.approx(after, rel=1e-12)

    time, values = step(2 * T + 1e-15, before, after)
    assert measure.ripple(time, values, T) == pytest.approx(0.06, rel=1e-9)


# LIMITS

FUNCTIONS = [measure.average, measure.ripple]


@pytest.mark.parametrize("function", FUNCTIONS)
def test_window_as_long_as_waveform(function):
    time = np.linspace(0.0, 2 * T, 201)
    values = 0.5 + 1e3 * time
    assert math.isfinite(function(time, values, T, 2))
    with pytest.raises(DartpumpError, match="longer than the waveform"):
        function(time, values, T * (1 + 1e-6), 2)


def test_drift_needs_two_periods():
    time = np.linspace(0.0, 2 * T, 201)
    values = 0.5 + 1e3 * time
    assert measure.drift(time, values, T) == pytest.approx(1e3 * T, rel=1e-9)
    time = np.linspace(0.0, 2 * T * (1 - 1e-6), 201)
    with pytest.raises(DartpumpError, match="longer than the waveform"):
        measure.drift(time, 0.5 + 1e3 * time, T)


@pytest.mark.parametrize("function", FUNCTIONS)
@pytest.mark.parametrize("periods", [0, -1, 1.5])
def test_periods_refused(function, periods):
    time = np.linspace(0.0, 3 * T, 301)
    with pytest.raises(DartpumpError, match="period"):
        function(time, np.ones_like(time), T, periods)


@pytest.mark.parametrize("function", FUNCTIONS + [measure.drift])
@pytest.mark.parametrize("period", [0.0, -T, float("nan")])
def test_period_refused(function, period):
    time = np.linspace(0.0, 3 * T, 301)
    with pytest.raises(DartpumpError, match="period must be positive"):
        function(time, np.ones_like(time), period)


def test_short_period():
    # 1 ps is far inside the last segment of 0.2 ns; 1e-30 s vanishes against the end time
    time = np.linspace(0.0, 3 * T, 301)
    assert measure.average(time, np.ones_like(time), 1e-12) == pytest.approx(1.0, rel=1e-12)
    with pytest.raises(DartpumpError, match="too short"):
        measure.average(time, np.ones_like(time), 1e-30)


@pytest.mark.parametrize("time, values", [
    ([0.0, T, 2 * T], [0.5, 0.5]),                  # one value short
    ([0.0], [0.5]),                                 # one point
    ([0.0, 2 * T, T, 3 * T], [0.5, 0.5, 0.5, 0.5]),  # time going back
    ([0.0, T, T, 3 * T], [0.5, 0.5, 0.5, 0.5]),     # time standing still
    ([0.0, T, 2 * T, 3 * T], [0.5, math.nan, 0.5, 0.5]),
])
def test_bad_waveform_refused(time, values):
    with pytest.raises(DartpumpError):
        measure.average(time, values, T, 1)


# WRDATA FILES

def test_read_two_vectors():
    time, values = measure.read_wrdata(WAVEFORMS / "two_vectors.txt")
    assert time.tolist() == [0.0, 1e-10, 2.5e-10]
    assert values.shape == (3, 2)
    assert values[:, 0].tolist() == [0.55, 0.551, 0.549]
    assert values[:, 1].tolist() == [1.2, 1.1, 1.0]


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty.txt: no data"),
    ("garbled.txt", "garbled.txt, line 3: not a row of numbers"),
    ("backwards.txt", "backwards.txt, line 3: time .* does not follow"),
    ("repeated_time.txt", "repeated_time.txt, line 3: time .* does not follow"),
    ("uneven_columns.txt", "uneven_columns.txt, line 3: 4 columns where 2 were expected"),
    ("time_columns_differ.txt", "time_columns_differ.txt, line 2: the time columns differ"),
])
def test_bad_file_refused(name, message):
    with pytest.raises(DartpumpError, match=message):
        measure.read_wrdata(WAVEFORMS / name)


def test_missing_file_refused(tmp_path):
    with pytest.raises(DartpumpError, match="missing.txt: no such file"):
        measure.read_wrdata(tmp_path / "missing.txt")
