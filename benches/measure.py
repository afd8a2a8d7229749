# ----------------------------------------------------------------------------
# measure.py  waveform measurements behind the channel's figures
# ----------------------------------------------------------------------------
"""Measurements that the benches make outside ngspice.

Every function raises MeasureError on input it cannot judge, so that a bench
stops with a non-zero exit instead of printing a figure.
"""

import math
import re
from pathlib import Path

import numpy as np

ELECTRON = 1.602176634e-19

# Detector current shape
T0 = 5e-9
RISE = 0.5e-9
CHARGE_WINDOW = 20e-9


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Input files
# ----------------------------------------------------------------------------

def read_wrdata(path, columns):
    """Read an ngspice wrdata file holding `columns` vectors against one scale.

    wrdata writes the scale before every vector, so a file of n vectors has
    2n numeric columns. Returns (scale, [vector, ...]).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {2 * columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if len(rows) < 3:
        raise MeasureError(f"{path}: fewer than 3 rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: scale is not monotonic")
    return scale, [data[:, 2 * index + 1] for index in range(columns)]


def read_figures(path):
    """Read 'name = number' lines written by a deck."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        if not equals:
            raise MeasureError(f"{path}:{number}: no '=' in '{line.strip()}'")
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    return figures


LOGGED_FIGURE = re.compile(r"([a-z_0-9]+) = (.*)")


def read_logged_figures(path):
    """Figures of a bench's log, 'name = number' lines among its messages."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = LOGGED_FIGURE.fullmatch(line.strip())
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    return figures


# ----------------------------------------------------------------------------
# Detector
# ----------------------------------------------------------------------------

def detector_k(charge, t0=T0, rise=RISE, window=CHARGE_WINDOW):
    """k of i(t) = k/(t+t0), with a linear rise, whose first `window` carries `charge`."""
    ramp = (rise - t0 * math.log((rise + t0) / t0)) / rise
    return charge / (ramp + math.log((window + t0) / (rise + t0)))


def detector_current(time, charge, start=0.0, cut=1e-6, t0=T0, rise=RISE):
    """Sampled detector current, positive out of the tube node."""
    age = np.asarray(time, dtype=float) - start
    ramp = np.clip(age / rise, 0.0, 1.0)
    live = (age > 0) & (age < cut)
    return np.where(live, detector_k(charge, t0, rise) * ramp / (np.maximum(age, 0) + t0), 0.0)


# ----------------------------------------------------------------------------
# Pulse shape at SO
# ----------------------------------------------------------------------------

def pulse_excursion(time, v_out, v_base, start):
    """Distance of a negative-going pulse below its baseline, from `start` on.

    The shaper output falls with a hit. A pulse whose largest excursion is
    upward means a swapped polarity, and is refused.
    """
    time = np.asarray(time, dtype=float)
    distance = np.asarray(v_base, dtype=float) - np.asarray(v_out, dtype=float)
    after = time >= start
    if not np.any(after):
        raise MeasureError("no samples after the pulse start")
    baseline = np.median(distance[~after]) if np.any(~after) else 0.0
    distance = distance - baseline
    low, high = distance[after].min(), distance[after].max()
    if high <= 0 or -low > high:
        raise MeasureError("the pulse at SO rises: wrong polarity")
    return time[after], distance[after]


def pulse_peak(time, v_out, v_base, start):
    """Peak height (V) and its time after `start`."""
    times, distance = pulse_excursion(time, v_out, v_base, start)
    index = int(np.argmax(distance))
    return distance[index], times[index] - start


def charge_gain_mv_fc(time, v_out, v_base, start, charge):
    """Peak per unit charge, in mV/fC."""
    if charge <= 0:
        raise MeasureError("charge must be positive")
    peak, _ = pulse_peak(time, v_out, v_base, start)
    return peak * 1e3 / (charge * 1e15)


def tail_pct(time, v_out, v_base, start, at=100e-9, until=300e-9):
    """Distance from baseline `at` after the start, and the largest from `at` to `until`, in % of the peak."""
    times, distance = pulse_excursion(time, v_out, v_base, start)
    if times[-1] < start + until:
        raise MeasureError("the waveform ends before the tail window")
    peak = distance.max()
    age = times - start
    at_value = np.interp(at, age, distance)
    window = (age >= at) & (age <= until)
    return 100 * abs(at_value) / peak, 100 * np.abs(distance[window]).max() / peak


def linearity_err_pct(peak_small, peak_large, ratio=10.0):
    """Deviation of the large peak from `ratio` times the small one, in %."""
    if peak_small <= 0 or peak_large <= 0:
        raise MeasureError("peaks must be positive")
    return 100 * abs(peak_large - ratio * peak_small) / (ratio * peak_small)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def enc_electrons(noise_rms_v, gain_mv_fc):
    """Equivalent noise charge: output noise over the charge gain."""
    if not noise_rms_v > 0 or not gain_mv_fc > 0:
        raise MeasureError("noise and gain must be positive")
    volts_per_electron = gain_mv_fc * 1e-3 / 1e-15 * ELECTRON
    return noise_rms_v / volts_per_electron


def noise_rms(frequency, density):
    """Integrated rms of a noise density (V/rtHz) over its frequency points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise MeasureError("noise spectrum is not usable")
    return math.sqrt(np.trapezoid(density ** 2, frequency))


# ----------------------------------------------------------------------------
# Digital edges
# ----------------------------------------------------------------------------

def crossings(time, v, level):
    """Times of rising and falling crossings of `level`, interpolated."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(v, dtype=float) > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    rising, falling = [], []
    for index in change:
        v0, v1 = v[index], v[index + 1]
        t = time[index] + (level - v0) * (time[index + 1] - time[index]) / (v1 - v0)
        (rising if above[index + 1] else falling).append(t)
    return rising, falling


def pulses(time, v, level):
    """(rise, fall) pairs of high pulses; one still high at the end gets fall = inf."""
    rising, falling = crossings(time, v, level)
    if v[0] > level:
        rising = [time[0]] + rising
    result = []
    for rise in rising:
        later = [fall for fall in falling if fall > rise]
        result.append((rise, later[0] if later else math.inf))
    return result


def high_time(time, v, level, start, stop):
    """Total time that `v` is above `level` between `start` and `stop`."""
    total = 0.0
    for rise, fall in pulses(time, v, level):
        total += max(0.0, min(fall, stop) - max(rise, start))
    return total


def walk_ns(delays):
    """Spread of the output delays over the charges, in ns."""
    values = np.asarray(list(delays.values()) if isinstance(delays, dict) else delays, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("every charge needs one positive, finite delay")
    return (values.max() - values.min()) * 1e9


def settle_time(time, v, window=20e-6, tolerance=1e-3, start=0.0):
    """First time from `start` after which `v` moves less than `tolerance` in any `window`.

    Returns inf when the waveform never settles for one whole window.
    """
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    if time[-1] - start < window:
        raise MeasureError("the waveform is shorter than one settling window")
    keep = time >= start
    time, v = time[keep], v[keep]
    # Running max and min from each point to the end, so that a point settles
    # only when every later window is quiet as well.
    settled = math.inf
    for index in range(len(time) - 1, -1, -1):
        end = np.searchsorted(time, time[index] + window, side="right")
        if time[index] + window > time[-1]:
            continue
        span = v[index:end]
        if span.max() - span.min() < tolerance:
            settled = time[index]
        else:
            break
    return settled - start
