#!/usr/bin/env python3
"""Phase noise from edge times"""

import argparse
import math
import pathlib
import sys

import numpy as np

MIN_SAMPLES = 64

# Bins on each side of a peak that hold a Hann-windowed tone
TONE_HALF_WIDTH = 2


class PhaseNoiseError(ValueError):
    """A record that cannot be turned into a spectrum."""


class Spectrum:
    """One-sided L(f) of a sampled time error, with its bin width and window."""

    def __init__(self, frequency_hz, l_dbc, bin_hz, window, carrier_hz, sample_hz, segments):
        self.frequency_hz = frequency_hz
        self.l_dbc = l_dbc
        self.bin_hz = bin_hz
        self.window = window
        self.carrier_hz = carrier_hz
        self.sample_hz = sample_hz
        self.segments = segments

    @property
    def noise_bandwidth_hz(self):
        return 1.5 * self.bin_hz if self.window == "hann" else self.bin_hz


def read_column(path, label):
    """Numbers of a one-column text file, with # comments; any other line stops the read."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PhaseNoiseError("%s: no such file" % path)
    values = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        try:
            value = float(text)
        except ValueError:
            raise PhaseNoiseError("%s line %d: %r is not a %s" % (path, number, line.strip(), label))
        if not math.isfinite(value):
            raise PhaseNoiseError("%s line %d: %s is not finite" % (path, number, text))
        values.append(value)
    if len(values) < MIN_SAMPLES:
        raise PhaseNoiseError("%s holds %d samples, at least %d needed" % (path, len(values), MIN_SAMPLES))
    return np.array(values)


def time_error_of_edges(edges_s):
    """Time error of each edge against the straight line through all of them, and the mean rate."""
    edges = np.asarray(edges_s, dtype=float)
    if edges.size < MIN_SAMPLES:
        raise PhaseNoiseError("%d edges, at least %d needed" % (edges.size, MIN_SAMPLES))
    if np.any(np.diff(edges) <= 0):
        raise PhaseNoiseError("the edge times do not rise")
    count = np.arange(edges.size, dtype=float)
    slope, offset = np.polyfit(count, edges, 1)
    return edges - (offset + slope * count), 1.0 / slope


def window_of(kind, length):
    if kind == "hann":
        return np.hanning(length + 1)[:-1]
    if kind == "rect":
        return np.ones(length)
    raise PhaseNoiseError("unknown window %r" % kind)


def spectrum(time_error_s, sample_hz, carrier_hz, window="hann", segments=1):
    """L(f) in dBc/Hz of a time error sampled at sample_hz, on a carrier of carrier_hz.

    The record is cut into segments that overlap by half (one segment keeps
    the full resolution), each has its straight line removed, and their
    periodograms are averaged.
    """
    error = np.asarray(time_error_s, dtype=float)
    if error.size < MIN_SAMPLES:
        raise PhaseNoiseError("%d samples, at least %d needed" % (error.size, MIN_SAMPLES))
    if not np.all(np.isfinite(error)):
        raise PhaseNoiseError("the record holds a value that is not finite")
    if not (sample_hz > 0 and carrier_hz > 0):
        raise PhaseNoiseError("the sample rate and carrier must be positive")
    length = error.size if segments == 1 else 2 * error.size // (segments + 1)
    if length < MIN_SAMPLES:
        raise PhaseNoiseError("%d segments leave %d samples each" % (segments, length))
    taper = window_of(window, length)
    position = np.arange(length)
    total = np.zeros(length // 2 + 1)
    for index in range(segments):
        piece = error[index * length // 2:index * length // 2 + length] * 2 * math.pi * carrier_hz
        piece = piece - np.polyval(np.polyfit(position, piece, 1), position)
        total += np.abs(np.fft.rfft(piece * taper)) ** 2
    density = 2.0 * total / segments / (sample_hz * np.sum(taper ** 2))
    frequency = np.arange(density.size) * sample_hz / length
    with np.errstate(divide="ignore"):
        l_dbc = 10 * np.log10(density / 2)
    return Spectrum(frequency[1:], l_dbc[1:], sample_hz / length, window, carrier_hz, sample_hz, segments)


def integrated_jitter(result, low_hz, high_hz):
    """Rms time jitter in seconds from the bins whose centres lie in [low_hz, high_hz]."""
    if not 0 < low_hz < high_hz:
        raise PhaseNoiseError("the band %g to %g Hz is empty" % (low_hz, high_hz))
    if result.bin_hz > low_hz:
        raise PhaseNoiseError("bins of %.4g Hz cannot resolve the band's lower edge at %.4g Hz"
                              % (result.bin_hz, low_hz))
    if high_hz > result.sample_hz / 2 * (1 + 1e-9):
        raise PhaseNoiseError("the band's upper edge %.4g Hz is above half the sample rate" % high_hz)
    inside = (result.frequency_hz >= low_hz * (1 - 1e-9)) & (result.frequency_hz <= high_hz * (1 + 1e-9))
    phase_power = 2 * np.sum(10 ** (result.l_dbc[inside] / 10)) * result.bin_hz
    return math.sqrt(phase_power) / (2 * math.pi * result.carrier_hz)


def largest_spur(time_error_s, sample_hz, carrier_hz, low_hz=None, high_hz=None):
    """Level in dBc and offset in Hz of the strongest tone between low_hz and high_hz.

    The tone's power is summed over its Hann main lobe, so a tone between
    two bins reads its full level, and its offset is the lobe's centroid.
    """
    error = np.asarray(time_error_s, dtype=float)
    if error.size < MIN_SAMPLES:
        raise PhaseNoiseError("%d samples, at least %d needed" % (error.size, MIN_SAMPLES))
    phase = error * 2 * math.pi * carrier_hz
    position = np.arange(phase.size)
    phase = phase - np.polyval(np.polyfit(position, phase, 1), position)
    taper = window_of("hann", phase.size)
    power = np.abs(np.fft.rfft(phase * taper)) ** 2
    bin_hz = sample_hz / phase.size
    frequency = np.arange(power.size) * bin_hz
    low = max(low_hz if low_hz is not None else 0.0, (TONE_HALF_WIDTH + 1) * bin_hz)
    high = min(high_hz if high_hz is not None else sample_hz / 2, frequency[-1 - TONE_HALF_WIDTH])
    inside = np.nonzero((frequency >= low) & (frequency <= high))[0]
    if inside.size == 0:
        raise PhaseNoiseError("no bin between %.4g and %.4g Hz" % (low, high))
    peak = int(inside[np.argmax(power[inside])])
    lobe = slice(peak - TONE_HALF_WIDTH, peak + TONE_HALF_WIDTH + 1)
    energy = float(np.sum(power[lobe]))
    amplitude = math.sqrt(4 * energy / (phase.size * np.sum(taper ** 2)))
    offset = float(np.sum(frequency[lobe] * power[lobe]) / energy)
    level = 20 * math.log10(amplitude / 2) if amplitude > 0 else -math.inf
    return level, offset, bin_hz


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase noise, integrated jitter and largest spur of a record")
    parser.add_argument("record", help="one number a line: edge times, or time error in seconds")
    parser.add_argument("--kind", choices=("edges", "phase"), default="edges")
    parser.add_argument("--rate", type=float, help="sample rate of a time error record, Hz")
    parser.add_argument("--carrier", type=float, help="carrier, Hz (the edges' own rate by default)")
    parser.add_argument("--band", type=float, nargs=2, default=(10e3, 50e6), metavar=("LOW", "HIGH"))
    parser.add_argument("--segments", type=int, default=1)
    options = parser.parse_args(argv)

    try:
        if options.kind == "edges":
            error, rate = time_error_of_edges(read_column(options.record, "time"))
        else:
            if not options.rate:
                raise PhaseNoiseError("a time error record needs --rate")
            error, rate = read_column(options.record, "time error"), options.rate
        carrier = options.carrier or rate
        print("read %d samples at %.6g Hz, carrier %.6g Hz" % (error.size, rate, carrier), flush=True)
        result = spectrum(error, rate, carrier, segments=options.segments)
        print("bin width %.4g Hz, %s window, noise bandwidth %.4g Hz, %d segments"
              % (result.bin_hz, result.window, result.noise_bandwidth_hz, result.segments))
        decade = 10 ** math.ceil(math.log10(result.frequency_hz[0]))
        while decade <= rate / 2:
            index = int(np.argmin(abs(result.frequency_hz - decade)))
            print("L(%.4g Hz) = %.1f dBc/Hz" % (result.frequency_hz[index], result.l_dbc[index]))
            decade *= 10
        jitter = integrated_jitter(result, *options.band)
        print("jitter_ps = %.4f (%.4g to %.4g Hz)" % (jitter * 1e12, options.band[0], options.band[1]))
        level, offset, _ = largest_spur(error, rate, carrier, *options.band)
        print("spur_dbc = %.2f at %.6g Hz" % (level, offset))
    except PhaseNoiseError as error:
        print("phase_noise: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
