"""Measurements on waveforms, spectra and counts that the model and its bench rely on."""

import pathlib

import numpy as np
from scipy import ndimage, signal


class WaveformError(ValueError):
    """A waveform file that is missing, empty, truncated or unreadable."""


# WRDATA FILES
def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The header must name the scale and then exactly the vectors in names, every row must hold
    one number a column, and the scale must rise. Anything else raises WaveformError.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    text = path.read_text(errors="replace")
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty waveform file")

    header = lines[0].split()
    if header[1:] != list(names):
        raise WaveformError(f"{path}: header {' '.join(header)!r} does not name {' '.join(names)}")
    if len(lines) < 3:
        raise WaveformError(f"{path}: {len(lines) - 1} data rows, too few for a waveform")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected (truncated?)")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: the last row has no line end (truncated?)")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise WaveformError(f"{path}: the scale {header[0]} does not rise")
    return {name: table[:, column] for column, name in enumerate(header)}


# PULSES
def pulse_peak(time, value, baseline_window, search_window):
    """Baseline (mean over baseline_window) and the depth of a falling pulse in search_window."""
    base = (time >= baseline_window[0]) & (time <= baseline_window[1])
    search = (time >= search_window[0]) & (time <= search_window[1])
    if base.sum() < 2 or search.sum() < 2:
        raise WaveformError("the record does not cover the baseline and search windows")
    baseline = float(np.mean(value[base]))
    return baseline, baseline - float(np.min(value[search]))


def relative_error_pct(model, reference):
    """Error of the model against the reference in percent of the reference, as a magnitude."""
    if reference == 0:
        raise ValueError("the reference is zero")
    return abs(model - reference) / abs(reference) * 100.0


def worst(values, sense):
    """The key and value of the worst entry: the largest for sense 'max', the least for 'min'."""
    if not values:
        raise ValueError("no values")
    if sense not in ("max", "min"):
        raise ValueError(f"sense {sense!r} is neither max nor min")
    pick = max if sense == "max" else min
    key = pick(values, key=lambda name: values[name])
    return key, values[key]


# LINEARITY
def line_fit(charge, peak):
    """Least-squares straight line of the peaks, and each peak's signed distance from it in
    percent of the largest peak: (slope, offset, deviations)."""
    charge, peak = np.asarray(charge, dtype=float), np.asarray(peak, dtype=float)
    if charge.size < 3 or charge.size != peak.size:
        raise ValueError("a straight-line fit needs three or more pairs of equal length")
    slope, offset = np.polyfit(charge, peak, 1)
    return slope, offset, (peak - (offset + slope * charge)) / np.max(peak) * 100.0


def line_deviation_pct(charge, peak):
    """Largest distance of the peaks from their straight line, in percent of the largest peak,
    as the linearity bench measures it on the transistors."""
    return float(np.max(np.abs(line_fit(charge, peak)[2])))


# SPECTRA
def spectrum_peaks(amplitudes, bin_width, valley_ratio=0.5, min_count=10):
    """Positions of the separate peaks of a histogram of amplitudes.

    A peak counts when it holds at least min_count events in its bin and the histogram falls
    between it and the next peak to valley_ratio times the lower of the two or less.
    Returns the peak centres in rising order and the histogram (edges, counts).
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.size == 0:
        raise ValueError("no amplitudes")
    edges = np.arange(amplitudes.min() - bin_width, amplitudes.max() + 2 * bin_width, bin_width)
    counts, edges = np.histogram(amplitudes, bins=edges)
    smooth = ndimage.uniform_filter1d(counts.astype(float), size=3, mode="constant")
    candidates, _ = signal.find_peaks(np.concatenate(([0.0], smooth, [0.0])))
    candidates = [index - 1 for index in candidates if smooth[index - 1] >= min_count]

    # Merge neighbours that no deep enough valley divides, keeping the higher one.
    peaks = []
    for index in candidates:
        if peaks:
            previous = peaks[-1]
            valley = smooth[previous:index + 1].min()
            if valley > valley_ratio * min(smooth[previous], smooth[index]):
                if smooth[index] > smooth[previous]:
                    peaks[-1] = index
                continue
        peaks.append(index)
    centres = 0.5 * (edges[:-1] + edges[1:])
    return centres[peaks], (edges, counts)


def photoelectron_peaks(centres, tolerance=0.25):
    """Separate peaks at 1, 2, 3 ... photoelectrons in a row, from peak centres in units of A1.

    The count stops at the first number of photoelectrons with no peak within tolerance of it.
    """
    centres = np.asarray(centres, dtype=float)
    count = 0
    while np.any(np.abs(centres - (count + 1)) <= tolerance):
        count += 1
    return count


# COUNTS
def comparator_sets(wave, depth, hysteresis):
    """Sample indices at which the comparator sets on a falling waveform.

    It sets when wave falls below -depth and resets when it rises above -depth + hysteresis;
    a waveform that starts below -depth sets at its first sample.
    """
    wave = np.asarray(wave, dtype=float)
    sets = wave < -depth
    resets = wave > -depth + hysteresis
    marks = np.where(sets, 1, np.where(resets, -1, 0))
    last = np.maximum.accumulate(np.where(marks != 0, np.arange(wave.size), -1))
    state = np.where(last >= 0, marks[np.maximum(last, 0)] == 1, False)
    rises = np.flatnonzero(state[1:] & ~state[:-1]) + 1
    return np.concatenate(([0], rises)) if state.size and state[0] else rises


def count_crossings(wave, depths, hysteresis):
    """Comparator counts of a falling waveform, one for each threshold depth under zero."""
    return np.array([comparator_sets(wave, depth, hysteresis).size for depth in depths], dtype=int)
