"""Waveform reading and edge measurements"""

import numpy as np


class WaveformError(RuntimeError):
    """A waveform file or signal that cannot be measured."""


def read_raw(path):
    """Read an ngspice raw file (binary or ASCII, real) into a dict of arrays."""
    with open(path, "rb") as handle:
        data = handle.read()
    names = []
    points = None
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise WaveformError("%s: no data section" % path)
        line = data[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags" and "complex" in value.lower():
            raise WaveformError("%s: complex data is not read" % path)
        elif key == "no. points":
            points = int(value)
        elif key == "variables":
            while True:
                end = data.find(b"\n", position)
                row = data[position:end].decode("ascii", "replace")
                if not row.startswith(("\t", " ")) or not row.strip():
                    break
                position = end + 1
                fields = row.split()
                names.append(fields[1].lower())
        elif key == "binary":
            if points is None or not names:
                raise WaveformError("%s: header has no points or variables" % path)
            width = len(names)
            count = width * points
            if len(data) - position < 8 * count:
                raise WaveformError("%s: %d bytes of data, %d expected"
                                    % (path, len(data) - position, 8 * count))
            values = np.frombuffer(data, dtype="<f8", count=count, offset=position)
            table = values.reshape(points, width)
            return {name: table[:, index].copy() for index, name in enumerate(names)}
        elif key == "values":
            return _read_ascii_values(path, data[position:].decode("ascii"), names, points)


def _read_ascii_values(path, text, names, points):
    if points is None or not names:
        raise WaveformError("%s: header has no points or variables" % path)
    numbers = text.split()
    width = len(names)
    rows = []
    index = 0
    try:
        for _ in range(points):
            index += 1
            rows.append([float(numbers[index + k]) for k in range(width)])
            index += width
    except (IndexError, ValueError):
        raise WaveformError("%s: ASCII values are cut short or garbled" % path)
    table = np.array(rows)
    return {name: table[:, k] for k, name in enumerate(names)}


def signal(waves, name):
    """One signal by name, with an error that names what is missing."""
    key = name.lower()
    if key not in waves:
        raise WaveformError("signal %s is not in the waveform (has %s)"
                            % (name, ", ".join(sorted(waves))))
    values = np.asarray(waves[key], dtype=float)
    if not np.all(np.isfinite(values)):
        raise WaveformError("signal %s has values that are not finite" % name)
    return values


def crossings(time, values, level, rising=True):
    """Interpolated times at which values cross level in one direction."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise WaveformError("time and values differ in length or are too short")
    if np.any(np.diff(time) < 0):
        raise WaveformError("time is not monotonic")
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0 = values[index]
    v1 = values[index + 1]
    t0 = time[index]
    t1 = time[index + 1]
    share = (level - v0) / (v1 - v0)
    return t0 + share * (t1 - t0)


def frequency(time, values, start, stop, level=0.0):
    """Mean frequency from the rising crossings of level within [start, stop]."""
    edges = crossings(time, values, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise WaveformError("%d rising crossings between %.4g s and %.4g s, at least 3 needed"
                            % (edges.size, start, stop))
    return (edges.size - 1) / (edges[-1] - edges[0])


def pair_errors(reference, feedback, window):
    """For every feedback edge, the time by which it trails the nearest reference edge.

    Positive values mean the feedback is late.  Edges with no reference edge within
    window are left out, and their count is returned too.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise WaveformError("no edges to pair")
    slot = np.clip(np.searchsorted(reference, feedback), 1, reference.size - 1)
    before = reference[slot - 1]
    after = reference[slot]
    nearest = np.where(np.abs(feedback - before) <= np.abs(feedback - after), before, after)
    errors = feedback - nearest
    keep = np.abs(errors) <= window
    return feedback[keep], errors[keep], int(np.count_nonzero(~keep))


def edges_between(edges, start, stop):
    """Number of edges in each half-open interval (start[k], stop[k]]."""
    edges = np.asarray(edges, dtype=float)
    return (np.searchsorted(edges, stop, side="right")
            - np.searchsorted(edges, start, side="right"))


def trailing_run(flags):
    """Length of the run of true values at the end of a sequence."""
    flags = np.asarray(flags, dtype=bool)
    if flags.size == 0:
        return 0
    falses = np.nonzero(~flags)[0]
    return int(flags.size if falses.size == 0 else flags.size - 1 - falses[-1])


def bus_value(waves, time_points, names, threshold):
    """Integer value of a bus (names MSB first) sampled at time_points."""
    time = signal(waves, "time")
    value = np.zeros(len(time_points), dtype=int)
    for name in names:
        bit = np.interp(time_points, time, signal(waves, name)) > threshold
        value = value * 2 + bit.astype(int)
    return value


def mean_power(time, current, voltage, start, stop):
    """Mean power (W) delivered by a supply over [start, stop]; current flows into the source's plus node."""
    time = np.asarray(time, dtype=float)
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 2:
        raise WaveformError("power window holds fewer than two points")
    energy = np.trapezoid(-np.asarray(current)[mask] * voltage, time[mask])
    return energy / (time[mask][-1] - time[mask][0])
