# ------------------------------------------------------------------------------
# test_fc_spectrum.py    SNDR and error power on known streams
# ------------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "tools", "fc_spectrum.py")
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import fc_spectrum as spectrum  # noqa: E402

MODES = {
    "h": (2.048e6, 8e3),
    "l": (128e3, 500.0),
}
CLOCKS = spectrum.record_clocks()
HALF_BIN_HZ = 128.5 * 2.048e6 / 16 / 16384


def sine(fs_hz, tone_hz, peak, clocks=CLOCKS):
    return peak * np.sin(2 * np.pi * tone_hz / fs_hz * np.arange(clocks))


def amplitude(level):
    return 10 ** (level / 20)


def sinc3_power_gain(frequency_hz, fs_hz, factor=16):
    ratio = np.asarray(frequency_hz, dtype=float) / fs_hz
    return (np.sin(np.pi * ratio * factor) / (factor * np.sin(np.pi * ratio))) ** 6


def white_error_power(sigma, fs_hz, tone_hz, band_hz, points=16384, factor=16):
    """In-band power of white noise of sigma after the sinc^3 filter, over the measured bins."""
    resolution = fs_hz / factor / points
    bins = np.arange(4, int(round(band_hz / resolution)) + 1)
    if tone_hz is not None:
        centre = int(math.floor(tone_hz / resolution + 0.5))
        bins = bins[np.abs(bins - centre) > 4]
    return sigma ** 2 * 2 / fs_hz * resolution * float(np.sum(sinc3_power_gain(bins * resolution, fs_hz)))


def signal_power(level):
    return 0.5 * 10 ** (level / 10)


# ==============================================================================
# Ideal 1-1 cascade
# ==============================================================================

def first_order(drive, start):
    """Decisions and states of v[n+1] = v[n] + u[n] - y[n] with y[n] = +1 if v[n] > 0 else -1.

    For |u| <= 1 the loop keeps v in (-2, 2], and the running count of +1
    decisions is the ceiling of (v[0] + sum of u + n) / 2, so cumsum and ceil
    replace the clock loop, which takes 0.3 s for a full record.
    """
    total = start / 2 + np.concatenate(([0.0], np.cumsum((drive + 1) / 2)[:-1]))
    count = np.ceil(total)
    before = np.concatenate(([0.0], count[:-1]))
    return 2 * (count - before) - 1, 2 * (total - before)


def ideal_cascade(drive, start1=0.0, start2=0.0):
    """Codes y1[n-1] - y2[n] + y2[n-1] of an ideal cascade whose stage 2 integrates E1 = y1 - v1."""
    y1, v1 = first_order(drive, start1)
    y2, _ = first_order(y1 - v1, start2)
    return (y1[:-1] - y2[1:] + y2[:-1]).astype(int)


def clocked_cascade(drive, start1=0.0, start2=0.0):
    v1, v2 = start1, start2
    y1_last = y2_last = None
    codes = []
    for value in drive:
        y1 = 1 if v1 > 0 else -1
        y2 = 1 if v2 > 0 else -1
        if y1_last is not None:
            codes.append(y1_last - y2 + y2_last)
        v1, v2 = v1 + value - y1, v2 + (y1 - v1) - y2
        y1_last, y2_last = y1, y2
    return np.array(codes)


@pytest.mark.parametrize("start1, start2", [(0.0, 0.0), (0.6, -1.3), (-1.7, 0.2)])
def test_vector_cascade_matches_the_clock_loop(start1, start2):
    drive = sine(2.048e6, 1000.0, amplitude(-6), 2000)
    codes = ideal_cascade(drive, start1, start2)
    assert np.array_equal(codes, clocked_cascade(drive, start1, start2))
    assert set(np.unique(codes)) <= {-3, -1, 1, 3}


# ==============================================================================
# Window and decimation
# ==============================================================================

def test_window_is_periodic_blackman_harris():
    window = spectrum.blackman_harris(16)
    assert window[0] == pytest.approx(0.35875 - 0.48829 + 0.14128 - 0.01168, abs=1e-12)
    assert window[8] == pytest.approx(1.0, abs=1e-12)
    assert window[1] == pytest.approx(window[15], abs=1e-12)
    assert np.sum(window) == pytest.approx(0.35875 * 16, abs=1e-12)


def test_decimator_passes_dc_and_drops_its_start_up():
    out = spectrum.sinc3_decimate(np.full(16 * 10 + 45, 0.25))
    assert len(out) == 10
    assert np.allclose(out, 0.25, atol=1e-15)

    # output k spans input samples 16k to 16k + 45
    step = np.where(np.arange(16 * 20 + 45) >= 96, 1.0, 0.0)
    out = spectrum.sinc3_decimate(step)
    assert out[3] == pytest.approx(0.0, abs=1e-15)
    assert 0.0 < out[4] < 0.5 < out[5] < 1.0
    assert out[6] == pytest.approx(1.0, abs=1e-15)


def test_decimator_nulls_the_output_rate():
    tone = np.cos(2 * np.pi * np.arange(16 * 64 + 45) / 16)
    assert np.max(np.abs(spectrum.sinc3_decimate(tone))) < 1e-12


# ==============================================================================
# Tone level and white noise
# ==============================================================================

@pytest.mark.parametrize("mode, tone_hz", [("h", 1000.0), ("l", 100.0), ("h", HALF_BIN_HZ)])
def test_half_scale_tone_reads_minus_6_02(mode, tone_hz):
    fs_hz, band_hz = MODES[mode]
    noise = 1e-4 * np.random.default_rng(3).standard_normal(CLOCKS)
    figures = spectrum.spectrum_figures(sine(fs_hz, tone_hz, 0.5) + noise, fs_hz, tone_hz, band_hz)
    assert figures["signal_dbfs"] == pytest.approx(-6.02, abs=0.05)


@pytest.mark.parametrize("mode, tone_hz", [("h", 1000.0), ("l", 100.0), ("h", HALF_BIN_HZ)])
def test_white_noise_reads_its_variance(mode, tone_hz):
    fs_hz, band_hz = MODES[mode]
    sigma = 3e-3
    noise = sigma * np.random.default_rng(11).standard_normal(CLOCKS)
    figures = spectrum.spectrum_figures(sine(fs_hz, tone_hz, amplitude(-6)) + noise, fs_hz, tone_hz, band_hz)
    expected = white_error_power(sigma, fs_hz, tone_hz, band_hz)
    assert 10 * math.log10(figures["error_power_fs2"] / expected) == pytest.approx(0.0, abs=0.5)
    assert figures["sndr_db"] == pytest.approx(10 * math.log10(signal_power(-6) / expected), abs=0.5)
    assert figures["band_high_hz"] == pytest.approx(band_hz)
    assert figures["band_low_hz"] == pytest.approx(4 * fs_hz / 16 / 16384)


@pytest.mark.parametrize("mode, tone_hz", [("h", 1000.0), ("l", 100.0)])
def test_doubled_noise_voltage_costs_6_db(mode, tone_hz):
    fs_hz, band_hz = MODES[mode]
    tone = sine(fs_hz, tone_hz, amplitude(-6))
    noise = 2e-3 * np.random.default_rng(5).standard_normal(CLOCKS)
    once = spectrum.spectrum_figures(tone + noise, fs_hz, tone_hz, band_hz)
    twice = spectrum.spectrum_figures(tone + 2 * noise, fs_hz, tone_hz, band_hz)
    assert once["sndr_db"] - twice["sndr_db"] == pytest.approx(6.02, abs=0.3)
    assert 10 * math.log10(twice["error_power_fs2"] / once["error_power_fs2"]) == pytest.approx(6.02, abs=0.3)


def test_idle_run_counts_the_whole_band():
    fs_hz, band_hz = MODES["h"]
    sigma = 3e-3
    noise = sigma * np.random.default_rng(13).standard_normal(CLOCKS)
    figures = spectrum.spectrum_figures(noise, fs_hz, None, band_hz)
    assert figures["sndr_db"] is None and figures["signal_dbfs"] is None
    expected = white_error_power(sigma, fs_hz, None, band_hz)
    assert 10 * math.log10(figures["error_power_fs2"] / expected) == pytest.approx(0.0, abs=0.5)


@pytest.mark.parametrize("tone_hz", [None, 1000.0])
def test_band_edge_bin_is_counted(tone_hz):
    # A coherent tone on either edge bin (4 and 1024) leaves its centre bin
    # and three bins on one side in the band. The upper one is lowered by the
    # sinc^3 droop of 0.17 dB.
    fs_hz, band_hz = MODES["h"]
    a0, a1, a2, a3 = 0.35875, 0.48829, 0.14128, 0.01168
    lobe = [a0 ** 2, (a1 / 2) ** 2, (a2 / 2) ** 2, (a3 / 2) ** 2]
    inside = (lobe[0] + sum(lobe[1:])) / (lobe[0] + 2 * sum(lobe[1:]))
    low_hz = 4 * fs_hz / 16 / 16384
    stream = (sine(fs_hz, low_hz, 2e-3) + sine(fs_hz, band_hz, 1e-3)
              + sine(fs_hz, 1000.0, 0.5 if tone_hz else 0.0))
    figures = spectrum.spectrum_figures(stream, fs_hz, tone_hz, band_hz)
    expected = inside * (2e-6 * sinc3_power_gain(low_hz, fs_hz) + 0.5e-6 * sinc3_power_gain(band_hz, fs_hz))
    assert figures["error_power_fs2"] == pytest.approx(expected, rel=1e-3)


def test_long_record_is_measured_on_its_last_codes():
    fs_hz, band_hz = MODES["h"]
    stream = sine(fs_hz, 1000.0, amplitude(-6), CLOCKS + 20000)
    noise = 3e-3 * np.random.default_rng(11).standard_normal(CLOCKS)
    stream[20000:] += noise
    stream[:20000] = 3.0
    figures = spectrum.spectrum_figures(stream, fs_hz, 1000.0, band_hz)
    expected = white_error_power(3e-3, fs_hz, 1000.0, band_hz)
    assert 10 * math.log10(figures["error_power_fs2"] / expected) == pytest.approx(0.0, abs=0.5)


def test_window_leakage_floor_of_a_tone_off_the_bins():
    # The window's far sidelobes, summed over the band, set a floor that the
    # +-4 signal bins do not remove: 91.3 dBc at 0.2 bin off (100 Hz in mode L)
    # and 86.5 dBc at half a bin. A coherent tone has no such floor.
    cases = [("l", 100.0, 91.3), ("h", HALF_BIN_HZ, 86.5)]
    for mode, tone_hz, floor_db in cases:
        fs_hz, band_hz = MODES[mode]
        figures = spectrum.spectrum_figures(sine(fs_hz, tone_hz, amplitude(-6)), fs_hz, tone_hz, band_hz)
        assert figures["sndr_db"] == pytest.approx(floor_db, abs=0.3)
    figures = spectrum.spectrum_figures(sine(2.048e6, 1000.0, amplitude(-6)), 2.048e6, 1000.0, 8e3)
    assert figures["sndr_db"] > 200


# ==============================================================================
# Shaped quantization noise
# ==============================================================================

def test_shaped_noise_reads_the_textbook_figure():
    # (1 - z^-1)^2 E with E uniform of variance 1/3, eight records of mode H.
    # Against the textbook figure the sinc^3 droop takes 0.12 dB of noise at
    # the band edge, where the noise lies, and aliasing adds 0.04 dB back, so
    # 0.07 dB above 88.2 dB is expected. The DC lobe and the signal bins hold
    # under 0.001 dB of the shaped noise.
    fs_hz, band_hz = MODES["h"]
    tone = sine(fs_hz, 1000.0, amplitude(-6))
    generator = np.random.default_rng(1)
    powers = []
    for _ in range(8):
        error = generator.uniform(-1, 1, CLOCKS + 2)
        shaped = error[2:] - 2 * error[1:-1] + error[:-2]
        powers.append(spectrum.spectrum_figures(tone + shaped, fs_hz, 1000.0, band_hz)["error_power_fs2"])
    sndr = 10 * math.log10(signal_power(-6) / np.mean(powers))
    assert spectrum.textbook_sqnr_db(-6) == pytest.approx(88.23, abs=0.01)
    assert sndr - spectrum.textbook_sqnr_db(-6) == pytest.approx(0.07, abs=0.5)


@pytest.mark.xfail(strict=True, reason="the cascade from reset on a coherent 1 kHz tone reads 91.8 dB, "
                                       "and its figure moves by several dB with the start state")
def test_ideal_cascade_from_reset_reads_90_3():
    fs_hz, band_hz = MODES["h"]
    codes = ideal_cascade(sine(fs_hz, 1000.0, amplitude(-6), CLOCKS + 1))
    assert spectrum.spectrum_figures(codes, fs_hz, 1000.0, band_hz)["sndr_db"] == pytest.approx(90.3, abs=0.5)


@pytest.mark.parametrize("mode, tone_hz, sndr_db", [("h", 1000.0, 88.9), ("l", 100.0, 87.0)])
def test_ideal_cascade_over_start_states(mode, tone_hz, sndr_db):
    # One record of the ideal cascade reads anywhere from 85 to 92 dB in mode H
    # with the integrator states it starts from, because the error of an
    # undithered cascade is tonal rather than white. The mean error power over
    # eight start states is held instead. Mode L reads about 1.5 dB lower
    # because of the window leakage of the 100 Hz tone.
    fs_hz, band_hz = MODES[mode]
    drive = sine(fs_hz, tone_hz, amplitude(-6), CLOCKS + 1)
    starts = np.random.default_rng(1).uniform(-2, 2, (8, 2))
    powers = [spectrum.spectrum_figures(ideal_cascade(drive, *start), fs_hz, tone_hz, band_hz)["error_power_fs2"]
              for start in starts]
    assert 10 * math.log10(signal_power(-6) / np.mean(powers)) == pytest.approx(sndr_db, abs=0.5)


# ==============================================================================
# Dynamic range
# ==============================================================================

LEVELS = [-60.0, -40.0, -20.0, -14.0, -10.0, -6.0, -3.0, -1.0, -0.5]
COMPRESSED = {-14.0: 70.0, -10.0: 73.0, -6.0: 72.0, -3.0: 60.0, -1.0: 30.0, -0.5: 10.0}


@pytest.mark.parametrize("order", [1, -1])
def test_dynamic_range_ignores_the_top_end(order):
    levels = LEVELS[::order]
    sndr = [COMPRESSED.get(level, level + 85.0) for level in levels]
    assert spectrum.dynamic_range_db(levels, sndr) == pytest.approx(85.0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_dynamic_range_takes_the_median(order):
    levels = LEVELS[:5][::order]
    margins = [84.0, 86.5, 85.0, 70.0, 85.5][::order]
    assert spectrum.dynamic_range_db(levels, np.add(levels, margins)) == pytest.approx(85.0, abs=1e-9)


@pytest.mark.parametrize("levels, sndr", [
    ([-10.0, -6.0], [70.0, 72.0]),
    ([-60.0, -40.0], [25.0]),
    ([-60.0, -40.0], [25.0, float("nan")]),
])
def test_dynamic_range_rejects_what_it_cannot_judge(levels, sndr):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.dynamic_range_db(levels, sndr)


# ==============================================================================
# Missing and garbled input
# ==============================================================================

@pytest.mark.parametrize("mode, tone_hz", [("h", 9e3), ("l", 600.0), ("h", 20.0), ("h", 40.0), ("h", 7990.0),
                                           ("l", 2.5), ("l", 499.0)])
def test_tone_outside_the_band_or_its_window_fails(mode, tone_hz):
    fs_hz, band_hz = MODES[mode]
    stream = sine(fs_hz, 1000.0, 0.5)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.spectrum_figures(stream, fs_hz, tone_hz, band_hz)


def test_short_record_fails():
    stream = sine(2.048e6, 1000.0, 0.5, CLOCKS - 1)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.spectrum_figures(stream, 2.048e6, 1000.0, 8e3)


def test_value_that_is_not_finite_fails():
    stream = sine(2.048e6, 1000.0, 0.5)
    stream[CLOCKS // 2] = np.nan
    with pytest.raises(spectrum.SpectrumError):
        spectrum.spectrum_figures(stream, 2.048e6, 1000.0, 8e3)


def test_band_past_the_decimated_nyquist_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.spectrum_figures(sine(128e3, 100.0, 0.5), 128e3, 100.0, 4e3)


@pytest.mark.parametrize("name", ["codes_garbled.txt", "codes_two.txt", "codes_nan.txt", "missing.txt"])
def test_bad_code_file_fails(name):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_codes(os.path.join(CASES, name))


def test_blank_lines_only_at_the_end():
    assert len(spectrum.read_codes(os.path.join(CASES, "codes_trailing_blank.txt"))) == 64
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_codes(os.path.join(CASES, "codes_blank_line.txt"))


def test_short_code_file_fails_a_count():
    path = os.path.join(CASES, "codes_short.txt")
    assert len(spectrum.read_codes(path)) == 64
    assert list(spectrum.read_codes(path, 3)) == [1, -1, 3]
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_codes(path, 65)


# ==============================================================================
# Command line
# ==============================================================================

def run_script(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


def test_command_line_prints_the_figures(tmp_path):
    codes = ideal_cascade(sine(2.048e6, 1000.0, amplitude(-6), CLOCKS + 1), 0.6, -1.3)
    path = tmp_path / "codes.txt"
    np.savetxt(path, codes, fmt="%d")
    result = run_script(str(path), "--fs", "2.048e6", "--tone", "1000", "--band", "8000")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    figures = spectrum.spectrum_figures(codes, 2.048e6, 1000.0, 8e3)
    for name in ("sndr_db", "signal_dbfs", "error_power_fs2"):
        assert float(printed[name]) == pytest.approx(figures[name], rel=1e-5)


@pytest.mark.parametrize("name", ["codes_short.txt", "codes_garbled.txt", "codes_two.txt", "codes_nan.txt", "missing.txt"])
def test_command_line_fails_on_bad_input(name):
    result = run_script(os.path.join(CASES, name), "--fs", "2.048e6", "--tone", "1000", "--band", "8000")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "fc_spectrum:" in result.stderr
