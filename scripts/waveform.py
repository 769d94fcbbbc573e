"""Waveform measurements."""

import io
import weakref
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    """A waveform file or a measurement on it cannot give a figure."""


# Arrays read from a file remember their vector and file here, so that an
# error raised on them later can name both.
_labels = {}


def _remember(array, label):
    key = id(array)

    def forget(_reference, key=key):
        _labels.pop(key, None)

    _labels[key] = (weakref.ref(array, forget), label)


def _label(array, fallback):
    entry = _labels.get(id(array))
    if entry is not None and entry[0]() is array:
        return entry[1]
    return fallback


class Waveforms(dict):
    """Vectors of one wrdata file by name, with 'time' for the scale."""

    def __init__(self, path):
        super().__init__()
        self.path = path

    def __missing__(self, name):
        # ngspice writes lower-case names
        for key in self:
            if key.lower() == str(name).lower():
                return self[key]
        vectors = ", ".join(key for key in self if key != "time")
        raise WaveformError(f"{self.path}: no vector {name!r} (the file has {vectors or 'none'})")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _find_bad_row(path, names, rows):
    for number, line in rows:
        cells = line.split()
        if len(cells) != len(names):
            return (f"{path}: line {number} has {len(cells)} cells but the header names "
                    f"{len(names)} (ragged or truncated row)")
        for name, cell in zip(names, cells):
            if not _is_number(cell):
                return f"{path}: line {number}, {name}: {cell!r} is not a number"
    return None


def read_wrdata(path):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such waveform file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot read the waveform file ({error})") from None

    # Split header and rows
    rows = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not rows:
        raise WaveformError(f"{path}: empty waveform file")
    names = rows[0][1].split()
    rows = rows[1:]
    if all(_is_number(name) for name in names):
        raise WaveformError(f"{path}: no header line of vector names (set wr_vecnames before wrdata)")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise WaveformError(f"{path}: column names repeat ({', '.join(repeated)}); "
                            f"write with set wr_singlescale")
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data rows, at least 2 are needed")

    # Parse the table, then look for the bad row if numpy refuses it
    body = "\n".join(line for _, line in rows)
    try:
        table = np.loadtxt(io.StringIO(body), dtype=float, comments=None, ndmin=2)
    except ValueError as error:
        message = _find_bad_row(path, names, rows)
        raise WaveformError(message or f"{path}: unreadable table ({error})") from None
    if table.shape[1] != len(names):
        raise WaveformError(_find_bad_row(path, names, rows))

    # Reject non-finite cells
    bad = np.argwhere(~np.isfinite(table))
    if bad.size:
        row, column = bad[0]
        raise WaveformError(f"{path}: line {rows[row][0]}, {names[column]}: "
                            f"{table[row, column]} is not a finite number")

    # Check the time axis
    time = np.ascontiguousarray(table[:, 0])
    step = np.flatnonzero(np.diff(time) <= 0)
    if step.size:
        row = step[0] + 1
        message = (f"{path}: {names[0]} is not increasing at line {rows[row][0]} "
                   f"({time[row]:.9g} s after {time[row - 1]:.9g} s)")
        if time[row] == time[row - 1]:
            message += "; set numdgt=15 before wrdata, because 8 digits merge short time steps"
        raise WaveformError(message)

    waves = Waveforms(path)
    waves["time"] = time
    _remember(time, f"time in {path}")
    for column, name in enumerate(names[1:], 1):
        values = np.ascontiguousarray(table[:, column])
        waves[name] = values
        _remember(values, f"{name} in {path}")
    if names[0] != "time":
        waves[names[0]] = time
    return waves


def _signal(time, values, label):
    time_label = _label(time, "time")
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise WaveformError(f"{label}: {values.shape} samples against a time axis of {time.shape}")
    if time.size < 2:
        raise WaveformError(f"{label}: {time.size} samples, at least 2 are needed")
    if not np.all(np.isfinite(time)):
        raise WaveformError(f"{time_label}: contains a value that is not finite")
    if not np.all(np.isfinite(values)):
        raise WaveformError(f"{label}: contains a value that is not finite")
    step = np.flatnonzero(np.diff(time) <= 0)
    if step.size:
        row = step[0] + 1
        raise WaveformError(f"{time_label}: not increasing at sample {row} "
                            f"({time[row]:.9g} s after {time[row - 1]:.9g} s)")
    return time, values


def _edges(edge_times, minimum, measure):
    edges = np.asarray(edge_times, dtype=float)
    if edges.ndim != 1:
        raise WaveformError(f"{measure}: edge times must be a 1-D array")
    if edges.size < minimum:
        raise WaveformError(f"{measure}: needs at least {minimum} edges, got {edges.size}")
    if not np.all(np.isfinite(edges)):
        raise WaveformError(f"{measure}: an edge time is not finite")
    step = np.flatnonzero(np.diff(edges) <= 0)
    if step.size:
        raise WaveformError(f"{measure}: edge times are not increasing at index {step[0] + 1}")
    return edges


def _level(level, label):
    level = float(level)
    if not np.isfinite(level):
        raise WaveformError(f"{label}: level {level} is not finite")
    return level


def crossings(time, values, level, edge, *, name=None):
    """Times where values cross level on edge 'rise' or 'fall', interpolated linearly."""
    label = name or _label(values, "signal")
    if edge not in ("rise", "fall"):
        raise WaveformError(f"{label}: edge must be 'rise' or 'fall', not {edge!r}")
    time, values = _signal(time, values, label)
    level = _level(level, label)
    low, high = values.min(), values.max()
    if not low < level < high:
        raise WaveformError(f"{label}: level {level:g} is outside its range {low:g} to {high:g}")

    # Find sample pairs on either side of the level
    above = values > level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    # Interpolate inside each pair
    start, stop = values[index], values[index + 1]
    return time[index] + (level - start) / (stop - start) * (time[index + 1] - time[index])


def frequency(edge_times):
    """Frequency in Hz from the first and last of at least 3 edges."""
    edges = _edges(edge_times, 3, "frequency")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def period_jitter_pp(edge_times):
    """Peak-to-peak spread of successive periods in s."""
    periods = np.diff(_edges(edge_times, 3, "period_jitter_pp"))
    return float(periods.max() - periods.min())


def tie(edge_times, period):
    """Time interval error of every edge against an ideal clock of exactly period."""
    edges = _edges(edge_times, 3, "tie")
    period = float(period)
    if not (np.isfinite(period) and period > 0):
        raise WaveformError(f"tie: period must be positive and finite, not {period}")

    # Take the ideal phase as the mean error
    errors = (edges - edges[0]) - period * np.arange(edges.size)
    return errors - errors.mean()


def tie_pp(edge_times, period):
    """Peak-to-peak time interval error in s against an ideal clock of exactly period."""
    errors = tie(edge_times, period)
    return float(errors.max() - errors.min())


def duty_range(rise_times, fall_times):
    """Smallest and largest high time over period, one value a cycle from rise to rise."""
    rises = _edges(rise_times, 2, "duty_range (rising edges)")
    falls = _edges(fall_times, 1, "duty_range (falling edges)")

    # Require exactly one falling edge inside every cycle
    first = np.searchsorted(falls, rises[:-1], side="right")
    count = np.searchsorted(falls, rises[1:], side="left") - first
    wrong = np.flatnonzero(count != 1)
    if wrong.size:
        cycle = wrong[0]
        raise WaveformError(f"duty_range: {count[cycle]} falling edges in the cycle from "
                            f"{rises[cycle]:.9g} s to {rises[cycle + 1]:.9g} s")

    duty = (falls[first] - rises[:-1]) / np.diff(rises)
    return float(duty.min()), float(duty.max())


def held_from(time, values, level, t_end, *, name=None):
    """First time from which values stays above level up to t_end, or None.

    A signal that is not above level at t_end gives None, because a flag that
    never asserted is a result and not a failure.
    """
    label = name or _label(values, "signal")
    time, values = _signal(time, values, label)
    level = _level(level, label)
    t_end = float(t_end)
    if not time[0] < t_end <= time[-1]:
        raise WaveformError(f"{label}: t_end {t_end:.9g} s is outside the data "
                            f"({time[0]:.9g} s to {time[-1]:.9g} s)")

    # Check the end of the window
    if not np.interp(t_end, time, values) > level:
        return None

    # Walk back to the last sample at or below the level
    last = np.searchsorted(time, t_end, side="right")
    low = np.flatnonzero(values[:last] <= level)
    if low.size == 0:
        return float(time[0])
    index = low[-1]
    start, stop = values[index], values[index + 1]
    return float(time[index] + (level - start) / (stop - start) * (time[index + 1] - time[index]))


def average_power(time, current, volts, t_start, t_stop):
    """Time average in W of -current*volts from t_start to t_stop.

    ngspice gives a source's current as flowing into its + node, so a supply
    that delivers power shows a negative current.
    """
    label = _label(current, "current")
    time, current = _signal(time, current, label)
    volts = np.asarray(volts, dtype=float)
    if volts.ndim != 0 and volts.shape != time.shape:
        raise WaveformError(f"average_power: voltage has {volts.shape} samples "
                            f"against a time axis of {time.shape}")
    if not np.all(np.isfinite(volts)):
        raise WaveformError(f"{_label(volts, 'voltage')}: contains a value that is not finite")
    t_start, t_stop = float(t_start), float(t_stop)
    if not t_start < t_stop:
        raise WaveformError(f"{label}: empty window {t_start:.9g} s to {t_stop:.9g} s")
    if not (time[0] <= t_start and t_stop <= time[-1]):
        raise WaveformError(f"{label}: window {t_start:.9g} s to {t_stop:.9g} s is outside "
                            f"the data ({time[0]:.9g} s to {time[-1]:.9g} s)")

    # Integrate by trapezoids with the window ends interpolated
    power = -current * volts
    inside = (time > t_start) & (time < t_stop)
    points = np.concatenate(([t_start], time[inside], [t_stop]))
    samples = np.concatenate(([np.interp(t_start, time, power)], power[inside],
                              [np.interp(t_stop, time, power)]))
    energy = np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2
    return float(energy / (t_stop - t_start))


def nearest_offsets(ring_edges, ref_edges):
    """For each reference edge the nearest ring edge minus it, with no range check."""
    ring = _edges(ring_edges, 1, "nearest_offsets (ring edges)")
    ref = _edges(ref_edges, 1, "nearest_offsets (reference edges)")
    after = np.searchsorted(ring, ref)
    before = np.clip(after - 1, 0, ring.size - 1)
    after = np.clip(after, 0, ring.size - 1)
    late = ring[after] - ref
    early = ring[before] - ref
    return np.where(np.abs(early) <= np.abs(late), early, late)


def phase_errors(ring_edges, ref_edges, per_frame=8):
    """For each reference edge the nearest ring edge minus it, in s.

    Every reference edge must have a ring edge within half a ring period,
    taken as the median reference period over per_frame.
    """
    ring = _edges(ring_edges, 1, "phase_errors (ring edges)")
    ref = _edges(ref_edges, 2, "phase_errors (reference edges)")
    if int(per_frame) != per_frame or per_frame < 1:
        raise WaveformError(f"phase_errors: per_frame must be a positive integer, not {per_frame}")

    offsets = nearest_offsets(ring, ref)
    limit = 0.5 * np.median(np.diff(ref)) / per_frame
    far = np.flatnonzero(np.abs(offsets) > limit)
    if far.size:
        raise WaveformError(f"phase_errors: no ring edge within half a ring period "
                            f"({limit * 1e12:.0f} ps) of the reference edge at {ref[far[0]]:.9g} s")
    return offsets


def injected_offsets(osc_rises, ref_edges, per_frame=8):
    """For each reference edge the injected ring period minus the mean of the frame's other periods, in s.

    The injected edge is the first osc rise within half a ring period after the
    reference edge, and its frame is the per_frame periods that end with it.
    Every one of those periods must lie within half a ring period of the ring
    period, taken as the median reference period over per_frame.
    """
    osc = _edges(osc_rises, 2, "injected_offsets (osc rises)")
    ref = _edges(ref_edges, 2, "injected_offsets (reference edges)")
    if int(per_frame) != per_frame or per_frame < 2:
        raise WaveformError(f"injected_offsets: per_frame must be an integer of 2 or more, not {per_frame}")
    per_frame = int(per_frame)
    ring_period = np.median(np.diff(ref)) / per_frame

    offsets = []
    for edge in ref:
        # Find the injected edge
        index = int(np.searchsorted(osc, edge))
        if index >= osc.size or osc[index] - edge > ring_period / 2:
            raise WaveformError(f"injected_offsets: no osc rise within half a ring period "
                                f"({ring_period / 2 * 1e12:.0f} ps) after the reference edge at {edge:.9g} s")
        if index < per_frame:
            raise WaveformError(f"injected_offsets: fewer than {per_frame} osc periods before the reference "
                                f"edge at {edge:.9g} s")

        # Take the frame that ends with it
        periods = np.diff(osc[index - per_frame:index + 1])
        odd = np.flatnonzero(np.abs(periods - ring_period) > ring_period / 2)
        if odd.size:
            raise WaveformError(f"injected_offsets: a period of {periods[odd[0]] * 1e12:.0f} ps in the frame "
                                f"before the reference edge at {edge:.9g} s, against a ring period of "
                                f"{ring_period * 1e12:.0f} ps")
        offsets.append(periods[-1] - np.mean(periods[:-1]))
    return np.array(offsets)
