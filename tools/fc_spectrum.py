#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# fc_spectrum.py    SNDR and in-band error of a code stream
# ------------------------------------------------------------------------------
"""Print the SNDR, the tone level and the in-band error power of a modulator
code stream (one code a line) as name = number. Powers are in FS^2, where a
full-scale sine has power 0.5."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

CODES = (-3, -1, 1, 3)
POINTS = 16384
FACTOR = 16
SIGNAL_BINS = 4
FULL_SCALE_POWER = 0.5
DR_TOP_DBFS = -20.0

# The window's main lobe is 4 bins wide on each side, so bins 0 to 3 hold DC.
DC_BINS = 4

BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)


class SpectrumError(Exception):
    pass


# ==============================================================================
# Record
# ==============================================================================

def read_codes(path, count=None):
    """The codes of a file, clock 0 first; with count, the first count of them."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SpectrumError(f"cannot read {path}: {error}") from error
    while lines and not lines[-1].strip():
        lines.pop()
    codes = np.empty(len(lines), dtype=int)
    for number, line in enumerate(lines, 1):
        try:
            value = int(line.strip())
        except ValueError:
            raise SpectrumError(f"{path}:{number}: not an integer code: {line!r}") from None
        if value not in CODES:
            raise SpectrumError(f"{path}:{number}: {value} is not -3, -1, +1 or +3")
        codes[number - 1] = value
    if not codes.size:
        raise SpectrumError(f"{path} holds no codes")
    if count is not None:
        if codes.size < count:
            raise SpectrumError(f"{path} holds {codes.size} codes, fewer than {count}")
        codes = codes[:count]
    return codes


def filter_delay(factor=FACTOR):
    """Input samples that the sinc^3 filter needs before its first full output."""
    return 3 * (factor - 1)


def record_clocks(points=POINTS, factor=FACTOR):
    """Least number of codes that spectrum_figures accepts."""
    return factor * points + filter_delay(factor)


def as_stream(values):
    try:
        stream = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise SpectrumError(f"the record is not numbers: {error}") from error
    if stream.ndim != 1:
        raise SpectrumError("the record must be one column")
    if not np.all(np.isfinite(stream)):
        raise SpectrumError("the record holds a value that is not finite")
    return stream


# ==============================================================================
# Decimation and window
# ==============================================================================

def sinc3_decimate(stream, factor=FACTOR):
    """Three cascaded boxcars of factor samples (DC gain 1), every factor-th output.

    Outputs that see samples before the record starts are dropped, so output k
    is the filter over input samples k*factor to k*factor + 3*(factor - 1).
    """
    stream = as_stream(stream)
    if int(factor) != factor or factor < 1:
        raise SpectrumError(f"decimation factor {factor} is not a positive integer")
    factor = int(factor)
    if stream.size <= filter_delay(factor):
        raise SpectrumError(f"{stream.size} samples do not fill the sinc^3 filter of {factor}")
    boxcar = np.ones(factor) / factor
    kernel = np.convolve(np.convolve(boxcar, boxcar), boxcar)
    return np.convolve(stream, kernel, mode="valid")[::factor]


def blackman_harris(points):
    """4-term Blackman-Harris window, periodic (for an FFT of points)."""
    if int(points) != points or points < 1:
        raise SpectrumError(f"window length {points} is not a positive integer")
    phase = 2 * np.pi * np.arange(int(points)) / points
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


# ==============================================================================
# Figures
# ==============================================================================

def positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise SpectrumError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise SpectrumError(f"{name} must be positive and finite, not {value}")
    return value


def power_spectrum(stream, points=POINTS, factor=FACTOR):
    """FS^2 in each bin of the windowed FFT of the decimated stream.

    The last record_clocks(points, factor) values are used.
    """
    needed = record_clocks(points, factor)
    if stream.size < needed:
        raise SpectrumError(f"the record holds {stream.size} values, fewer than the {needed} needed")
    decimated = sinc3_decimate(stream[-needed:], factor)
    window = blackman_harris(points)
    return 2 * np.abs(np.fft.rfft(window * decimated)) ** 2 / (points * np.sum(window ** 2))


def spectrum_figures(codes, fs_hz, tone_hz, band_hz, points=POINTS, factor=FACTOR,
                     signal_bins=SIGNAL_BINS):
    """SNDR, tone level and in-band error power of an undecimated stream.

    The last record_clocks(points, factor) values are used. The signal is the
    power of signal_bins bins on each side of the bin nearest the tone. With
    tone_hz None the whole band counts as error and sndr_db and signal_dbfs
    are None.

    A tone between bins leaves the window's far sidelobes in the error power,
    91.3 dB below the tone at 0.2 bin off (100 Hz in mode L) and 86.5 dB below
    at half a bin. A coherent tone avoids this floor.
    """
    stream = as_stream(codes)
    fs_hz = positive("fs_hz", fs_hz)
    band_hz = positive("band_hz", band_hz)
    if int(points) != points or points < 2 * DC_BINS or points % 2:
        raise SpectrumError(f"FFT length {points} is not an even integer of at least {2 * DC_BINS}")
    points = int(points)
    if int(signal_bins) != signal_bins or signal_bins < 0:
        raise SpectrumError(f"signal window of {signal_bins} bins is not a whole number")
    signal_bins = int(signal_bins)
    power = power_spectrum(stream, points, factor)
    resolution = fs_hz / factor / points

    # band bins
    last = int(math.floor(band_hz / resolution * (1 + 1e-12)))
    if last >= points // 2:
        raise SpectrumError(f"band {band_hz:g} Hz reaches the decimated Nyquist frequency {fs_hz / factor / 2:g} Hz")
    if last < DC_BINS:
        raise SpectrumError(f"band {band_hz:g} Hz lies inside the DC lobe (bins of {resolution:g} Hz)")
    in_band = float(np.sum(power[DC_BINS:last + 1]))

    # signal window
    signal = None
    if tone_hz is not None:
        tone_hz = positive("tone_hz", tone_hz)
        centre = int(math.floor(tone_hz / resolution + 0.5))
        low, high = centre - signal_bins, centre + signal_bins
        if low < DC_BINS or high > last:
            raise SpectrumError(
                f"signal bins {low} to {high} of a {tone_hz:g} Hz tone are not inside the band bins {DC_BINS} to {last}")
        signal = float(np.sum(power[low:high + 1]))
        in_band = float(np.sum(power[DC_BINS:low]) + np.sum(power[high + 1:last + 1]))
    if not in_band > 0 or (signal is not None and not signal > 0):
        raise SpectrumError("the band holds no error power or the signal window no power")

    return {
        "sndr_db": None if signal is None else 10 * math.log10(signal / in_band),
        "signal_dbfs": None if signal is None else 10 * math.log10(signal / FULL_SCALE_POWER),
        "error_power_fs2": in_band,
        "band_low_hz": DC_BINS * resolution,
        "band_high_hz": last * resolution,
    }


def dynamic_range_db(levels_dbfs, sndr_db):
    """Median of SNDR minus level over the levels at or below -20 dBFS."""
    levels = as_stream(levels_dbfs)
    ratios = as_stream(sndr_db)
    if levels.size != ratios.size:
        raise SpectrumError(f"{levels.size} levels against {ratios.size} SNDR figures")
    low = levels <= DR_TOP_DBFS
    if not np.any(low):
        raise SpectrumError(f"no level at or below {DR_TOP_DBFS:g} dBFS")
    return float(np.median(ratios[low] - levels[low]))


def textbook_sqnr_db(amplitude_dbfs, osr=128):
    """Second-order shaping of 1-bit error of variance 1/3, ideal brick-wall band."""
    signal = FULL_SCALE_POWER * 10 ** (amplitude_dbfs / 10)
    noise = (1 / 3) * math.pi ** 4 / (5 * osr ** 5)
    return 10 * math.log10(signal / noise)


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", help="code file, one code a line")
    parser.add_argument("--fs", type=float, required=True, help="clock frequency (Hz)")
    parser.add_argument("--tone", type=float, default=None, help="tone frequency (Hz), left out for a run with no tone")
    parser.add_argument("--band", type=float, required=True, help="band edge (Hz)")
    parser.add_argument("--points", type=int, default=POINTS)
    parser.add_argument("--factor", type=int, default=FACTOR)
    args = parser.parse_args(argv)
    try:
        codes = read_codes(args.codes)
        figures = spectrum_figures(codes, args.fs, args.tone, args.band, args.points, args.factor)
    except SpectrumError as error:
        print(f"fc_spectrum: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
