import math
from pathlib import Path

import numpy as np

GRID_S = 1e-12           # linearisation step
RESOLUTION_HZ = 5e6      # zero-padded spectral resolution
MINUS_10DB = 10 ** (-10 / 20)
BASELINE_S = 200e-12     # span of the rest level taken before a window
LOW_FREQUENCY_HZ = 1e9   # the low-frequency lobe is reported below this


class MeasureError(ValueError):
    """A waveform or figure that cannot be measured."""


# READING

def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by the requested vector names plus "time".
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: vectors {missing} not in header {header}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {line!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite sample")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    waves = {"time": time}
    for name in names:
        waves[name] = data[:, header.index(name)]
    return waves


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    return time, value


# SPECTRUM

def linearise(time, value, start, stop, step=GRID_S):
    time, value = _check(time, value)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:.4g}..{stop:.4g} s lies outside the waveform")
    grid = np.arange(start, stop, step)
    return grid, np.interp(grid, time, value)


def level_before(time, value, start, span=BASELINE_S):
    """Mean of value over the span that ends at start, the rest level that a pulse departs from."""
    _, samples = linearise(time, value, start - span, start)
    return float(samples.mean())


def spectrum(time, value, start, stop, baseline, step=GRID_S, resolution=RESOLUTION_HZ):
    """Magnitude spectrum of the window against the baseline, zero-padded to the given resolution."""
    grid, samples = linearise(time, value, start, stop, step)
    if not math.isfinite(baseline):
        raise MeasureError("non-finite baseline")
    samples = samples - baseline
    points = int(round(1.0 / (resolution * step)))
    if points < samples.size:
        raise MeasureError("window longer than the resolution allows")
    magnitude = np.abs(np.fft.rfft(samples, n=points)) * step
    frequency = np.fft.rfftfreq(points, step)
    return frequency, magnitude


def _check_spectrum(frequency, magnitude):
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.ndim != 1 or frequency.size < 3 or frequency.shape != magnitude.shape:
        raise MeasureError("spectrum too short")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise MeasureError("non-finite spectrum")
    if np.any(np.diff(frequency) <= 0) or frequency[0] < 0:
        raise MeasureError("spectrum frequencies must rise from zero or above")
    if magnitude.max() <= 0:
        raise MeasureError("spectrum is empty")
    return frequency, magnitude


def minus_10db_band(frequency, magnitude):
    """Lowest and highest frequency at which the spectrum lies within 10 dB of its peak.

    Every lobe above that level belongs to the band, however far from the peak. A band that reaches the
    first bin starts at its frequency.
    """
    frequency, magnitude = _check_spectrum(frequency, magnitude)
    level = magnitude.max() * MINUS_10DB
    above = np.nonzero(magnitude >= level)[0]
    low, high = int(above[0]), int(above[-1])
    if high == magnitude.size - 1:
        raise MeasureError("the upper -10 dB point lies outside the spectrum")

    def crossing(outside, inside):
        share = (level - magnitude[outside]) / (magnitude[inside] - magnitude[outside])
        return frequency[outside] + share * (frequency[inside] - frequency[outside])

    lowest = frequency[0] if low == 0 else crossing(low - 1, low)
    return float(lowest), float(crossing(high + 1, high))


def low_frequency_dbc(frequency, magnitude, below=LOW_FREQUENCY_HZ):
    """Largest level under the given frequency against the spectral peak."""
    frequency, magnitude = _check_spectrum(frequency, magnitude)
    under = frequency < below
    if under.sum() < 2:
        raise MeasureError(f"fewer than two bins under {below:.3g} Hz")
    return 20.0 * math.log10(float(magnitude[under].max()) / float(magnitude.max()))


def rest_spectrum(time, value, start, stop):
    """Spectrum of the window against the level just before it."""
    return spectrum(time, value, start, stop, level_before(time, value, start))


def centre_and_bandwidth(time, value, start, stop):
    """Centre and width of the -10 dB band of the window, against the level just before it."""
    low, high = minus_10db_band(*rest_spectrum(time, value, start, stop))
    return 0.5 * (low + high), high - low


def harmonic_dbc(frequency, magnitude, centre, width, order=2):
    """Largest magnitude within one width of order times the centre, against the spectral peak."""
    if not (centre > 0 and width > 0):
        raise MeasureError("harmonic needs a positive centre and width")
    band = np.abs(frequency - order * centre) <= width
    if not band.any() or order * centre + width > frequency[-1]:
        raise MeasureError(f"harmonic {order} lies outside the spectrum")
    return 20.0 * math.log10(float(magnitude[band].max()) / float(magnitude.max()))


# EDGES AND LEVELS

def crossings(time, value, level, direction=0):
    """Interpolated times where value crosses level: +1 rising, -1 falling, 0 both."""
    time, value = _check(time, value)
    above = value >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if direction > 0:
        index = index[rising]
    elif direction < 0:
        index = index[~rising]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def swing(time, value, start, stop):
    time, value = _check(time, value)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError("no samples in the swing window")
    return float(value[inside].max() - value[inside].min())


def half_cycles(time, value, level, start, stop, hysteresis=0.0):
    """Durations between successive crossings of level inside the window.

    A crossing counts only once value has gone beyond level by the hysteresis on the new side, so ripple
    smaller than that makes no half-cycle.
    """
    time, value = _check(time, value)
    if not hysteresis >= 0:
        raise MeasureError("hysteresis must be zero or more")
    edges = crossings(time, value, level)
    if hysteresis > 0:
        # the value changes side when it leaves the band, and its half-cycle starts at the last
        # crossing before that
        side = np.where(value > level + hysteresis, 1, np.where(value < level - hysteresis, -1, 0))
        held = side[side != 0]
        moments = time[side != 0][1:][held[1:] != held[:-1]]
        edges = edges[np.searchsorted(edges, moments) - 1]
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        raise MeasureError("fewer than two crossings in the window")
    return np.diff(edges)


def duty(time, value, level, start, stop):
    """Share of whole periods, from the first rising crossing, that value spends above level."""
    rising = crossings(time, value, level, +1)
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 2:
        raise MeasureError("fewer than two rising crossings in the window")
    falling = crossings(time, value, level, -1)
    high = 0.0
    for begin, end in zip(rising[:-1], rising[1:]):
        fall = falling[(falling > begin) & (falling < end)]
        if fall.size != 1:
            raise MeasureError("period without exactly one falling crossing")
        high += fall[0] - begin
    return high / (rising[-1] - rising[0])


def periods(time, value, level, start=-math.inf):
    rising = crossings(time, value, level, +1)
    rising = rising[rising >= start]
    if rising.size < 2:
        raise MeasureError("fewer than two rising crossings")
    return np.diff(rising)


def carrier_periods(time, lines, level, start=-math.inf):
    """Carrier periods from the three phase lines, whose every edge is a carrier edge.

    The edges of all lines after start are merged in time, and each period runs from one carrier edge
    to the next but one, starting at the first edge after start.
    """
    if len(lines) != 3:
        raise MeasureError(f"three phase lines expected, got {len(lines)}")
    edges = np.sort(np.concatenate([crossings(time, line, level) for line in lines]))
    edges = edges[edges >= start]
    if edges.size < 3:
        raise MeasureError("fewer than three carrier edges")
    return np.diff(edges[::2])


def settle_count(period_list, tolerance=0.02, least=6):
    """Periods from the start until every later period lies within tolerance of the settled one.

    The settled period is the median of the whole list, which the few start-up periods cannot move.
    """
    period_list = np.asarray(period_list, dtype=float)
    if period_list.size < least:
        raise MeasureError(f"need {least} or more periods to judge settling")
    settled = float(np.median(period_list))
    outside = np.nonzero(np.abs(period_list / settled - 1.0) > tolerance)[0]
    return 0 if outside.size == 0 else int(outside[-1]) + 1


def envelope_edges(time, value, level):
    """First rising and last falling crossing of an envelope line."""
    rises = crossings(time, value, level, +1)
    falls = crossings(time, value, level, -1)
    if rises.size == 0 or falls.size == 0:
        raise MeasureError("envelope never rises or never falls")
    if falls[-1] <= rises[0]:
        raise MeasureError("envelope falls before it rises")
    return float(rises[0]), float(falls[-1])


# ENERGY

def energy(time, voltage, current, start, stop):
    """Energy delivered by a supply over the window: integral of v * i."""
    time, voltage = _check(time, voltage)
    _, current = _check(time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("energy window lies outside the waveform")
    grid = np.linspace(start, stop, max(2, int((stop - start) / GRID_S) + 1))
    power = np.interp(grid, time, voltage) * np.interp(grid, time, current)
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid)))


# WORST CASE

def worst(values, reference=0.0):
    """Key of the value farthest from the reference."""
    if not values:
        raise MeasureError("nothing to pick a worst from")
    return max(values, key=lambda key: abs(values[key] - reference))
