#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_sweeps.py    gain, mismatch, level and overload sweeps of the model
# ------------------------------------------------------------------------------
"""Sweeps the real-number model on the parameter files of model bench runs
and writes the tables and figures of doc/sweeps.rst.

    python3 tools/model_sweeps.py --params tt=DIR --worst ss_hot=DIR --work DIR --out doc
"""

import argparse
import glob
import math
import os
import resource
import shlex
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fc_spectrum as spectrum  # noqa: E402
import model_bench as bench  # noqa: E402
import model_params as mp  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSR = 128
SEED = bench.NOISE_SEED
LEVEL_DBFS = bench.LEVEL_DBFS
SNDR_LIMIT_DB = 78.0
GAIN_POINTS = 9

GAINS_DB = (40.0, 50.0, 60.0, 70.0, 80.0, 90.0)
MISMATCHES_PCT = (0.25, 0.5, 1.0, 1.5, 2.0)
LEVELS_DBFS = (-100.0, -80.0, -60.0, -40.0, -20.0, -10.0, -6.0, -3.0, -1.0, -0.5,
               0.0, 0.1, 0.2, 0.3, 0.5, 1.0, 2.0, 3.0)

# An OTA1 gain this high leaves no leak that the record can resolve, so its
# run is the reference of the finite-gain leakage.
IDEAL_GAIN = 1e12

# a 3-sigma offset of comparator 1, which the architecture's headroom takes
OFFSET_V = 0.030
OFFSET_LEVELS_DBFS = (-3.0, -1.0, -0.5, 0.0, 0.1)

# E1 as the architecture's budget takes it: white, of mean square 1/3
WHITE_E1_BAND = 1.0 / (3 * OSR)
WHITE_SHAPED_E1_BAND = math.pi ** 2 / (9 * OSR ** 3)

# Overload drives. The tone is cut 1.25 periods in, at its positive peak.
OVERLOAD_DC = 1.2
OVERLOAD_DBFS = 3.0
DC_DRIVE_CLOCKS = 1024
RECOVERY_RECORD = 4096

# leakage shape, mode H, two bands an octave
SHAPE_LOW_HZ = 125.0
SHAPE_HIGH_HZ = 8000.0
SHAPE_AT_HZ = 1000.0
BANDS_PER_OCTAVE = 2
HARMONICS = 9

LIMIT_TOLERANCE_V = 1e-9
CODES = sorted(spectrum.CODES)


class SweepError(Exception):
    pass


# ==============================================================================
# Parameter sets
# ==============================================================================

def find_params(folder, mode):
    """params_h.txt or params_l.txt in folder or in exactly one folder below it."""
    name = f"params_{mode}.txt"
    direct = os.path.join(folder, name)
    if os.path.isfile(direct):
        return direct
    found = sorted(glob.glob(os.path.join(folder, "**", name), recursive=True))
    found = [path for path in found if "_sample_" not in path]
    if not found:
        raise SweepError(f"no {name} in {folder}")
    if len(found) > 1:
        raise SweepError(f"{len(found)} files {name} below {folder}: {', '.join(found)}")
    return found[0]


def midscale_gain(params):
    """OTA1's gain at 0 V, from its 1/A table as the model interpolates it."""
    volts = [params[f"ota1_gain_v{k}"] for k in range(GAIN_POINTS)]
    inverse = [1.0 / params[f"ota1_gain_a{k}"] for k in range(GAIN_POINTS)]
    return 1.0 / float(np.interp(0.0, volts, inverse))


def with_gain(params, gain):
    """OTA1's gain table scaled to a mid-scale gain, its shape kept.

    The end points, where the gain has collapsed at the output limits, stay
    as they are, and no inner point is scaled below the collapse gain, so
    the clipping is unchanged.
    """
    if not gain > 0:
        raise SweepError(f"OTA1 gain {gain} is not positive")
    factor = gain / midscale_gain(params)
    scaled = dict(params)
    for k in range(1, GAIN_POINTS - 1):
        name = f"ota1_gain_a{k}"
        scaled[name] = max(factor * params[name], min(params[name], mp.COLLAPSE_GAIN))
    return scaled


def with_mismatch(params, mismatch):
    """Stage 2's weight on V1 times (1 - mismatch), through s2_kv."""
    scaled = dict(params)
    scaled["s2_kv"] = params["s2_kv"] * (1.0 - mismatch)
    return scaled


def with_unit_weight(params):
    """s2_kv set so that c_v is exactly 1."""
    return with_mismatch(params, 1.0 - 1.0 / bench.e1_weight(params))


def leak_factor(params, gain):
    """The model's pole error of integrator 1, (Cs1 + Ctop)/(Ci1 A1).

    The rest of the summing node's parasitic is never reset and moves no
    charge from clock to clock.
    """
    return (params["cs1_f"] + params["ctop1_f"]) / (params["ci1_f"] * gain)


# ==============================================================================
# Estimates
# ==============================================================================

def gain_leak_uv(mu, vref, e1_band=WHITE_E1_BAND):
    """Flat leakage mu z^-1 E1 in the band, referred to the input."""
    return 1e6 * vref * mu * math.sqrt(e1_band)


def mismatch_leak_uv(mismatch, vref, shaped_e1_band=WHITE_SHAPED_E1_BAND):
    """First-order shaped leakage eps (1 - z^-1) E1 in the band, referred to the input."""
    return 1e6 * vref * abs(mismatch) * math.sqrt(shaped_e1_band)


def excess_uv(power, reference, vref):
    """In-band error over that of the reference run, in uV; nan where it is not above it."""
    if not power > reference:
        return math.nan
    return 1e6 * vref * math.sqrt(power - reference)


# ==============================================================================
# States and recovery
# ==============================================================================

def read_states(path):
    """Per-clock v1 v2 y1 y2 code of a model run as an array of five columns."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"cannot read {path}: {error}") from error
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise SweepError(f"{path} holds no states")
    try:
        rows = [[float(field) for field in line.split()] for line in lines]
    except ValueError as error:
        raise SweepError(f"{path}: a line is not five numbers: {error}") from None
    if any(len(row) != 5 for row in rows):
        raise SweepError(f"{path}: every line must hold v1 v2 y1 y2 code")
    states = np.array(rows, dtype=float)
    if not np.all(np.isfinite(states)):
        raise SweepError(f"{path}: a state is not finite")
    if not np.all(np.isin(states[:, 2:4], (-1.0, 1.0))):
        raise SweepError(f"{path}: a decision is not +1 or -1")
    if not np.all(np.isin(states[:, 4], CODES)):
        raise SweepError(f"{path}: a code is not -3, -1, +1 or +3")
    return states


def recovery_clocks(states, release, limit_v1, limit_v2):
    """Clocks from release to the first clock from which |v1| <= limit_v1 and
    |v2| <= limit_v2 hold to the end of the record; None if the last clock is
    still outside."""
    states = np.asarray(states, dtype=float)
    if states.ndim != 2 or states.shape[1] < 2 or not states.shape[0]:
        raise SweepError("the states must be rows of v1 and v2")
    if not np.all(np.isfinite(states[:, :2])):
        raise SweepError("a state is not finite")
    if int(release) != release or not 0 <= release < states.shape[0]:
        raise SweepError(f"release clock {release} is not inside the {states.shape[0]} clocks")
    for name, limit in (("v1", limit_v1), ("v2", limit_v2)):
        if not (math.isfinite(limit) and limit > 0):
            raise SweepError(f"the {name} limit {limit} is not positive")
    after = states[int(release):, :2]
    outside = (np.abs(after[:, 0]) > limit_v1) | (np.abs(after[:, 1]) > limit_v2)
    if outside[-1]:
        return None
    hits = np.flatnonzero(outside)
    return int(hits[-1]) + 1 if hits.size else 0


def swing(states, params):
    """Peak |v1|, |v2| and the clocks at which either stands at its OTA's limit."""
    at_limit = np.zeros(states.shape[0], dtype=bool)
    for column, ota in ((0, "ota1"), (1, "ota2")):
        low, high = params[f"{ota}_vout_min_v"], params[f"{ota}_vout_max_v"]
        at_limit |= (states[:, column] <= low + LIMIT_TOLERANCE_V) | (states[:, column] >= high - LIMIT_TOLERANCE_V)
    return {"v1_peak": float(np.max(np.abs(states[:, 0]))), "v2_peak": float(np.max(np.abs(states[:, 1]))),
            "clipped": int(np.sum(at_limit))}


def e1_stream(states, params):
    """E1 = Y1 - V1/(a1 Vref) per clock, in full-scale units."""
    return states[:, 2] - states[:, 0] / -params["s1_kd_v"]


# ==============================================================================
# Spectra
# ==============================================================================

def power_spectrum(stream, fs_hz, points=bench.POINTS, factor=bench.DECIMATION):
    """Frequencies and FS^2 per bin of the windowed, decimated stream, as spectrum_figures takes it."""
    try:
        power = spectrum.power_spectrum(spectrum.as_stream(stream), points, factor)
    except spectrum.SpectrumError as error:
        raise SweepError(f"spectrum: {error}") from error
    return np.arange(power.size) * fs_hz / factor / points, power


def in_band_power(stream, fs_hz, band_hz):
    try:
        return spectrum.spectrum_figures(stream, fs_hz, None, band_hz, points=bench.POINTS,
                                         factor=bench.DECIMATION)["error_power_fs2"]
    except spectrum.SpectrumError as error:
        raise SweepError(f"in-band power: {error}") from error


def tone_mask(frequencies, tone_hz, harmonics=HARMONICS, bins=spectrum.SIGNAL_BINS):
    """True on bins clear of DC and of the tone and its harmonics."""
    resolution = frequencies[1] - frequencies[0]
    index = np.arange(frequencies.size)
    keep = index >= spectrum.DC_BINS
    for order in range(1, harmonics + 1):
        centre = int(math.floor(order * tone_hz / resolution + 0.5))
        keep &= np.abs(index - centre) > bins
    return keep


def leakage_shape(frequencies, fault, reference, e1, keep=None, low_hz=SHAPE_LOW_HZ, high_hz=SHAPE_HIGH_HZ,
                  at_hz=SHAPE_AT_HZ, bands_per_octave=BANDS_PER_OCTAVE):
    """Slope (dB/decade) and level at at_hz (dB) of the leakage transfer from E1.

    Over log-spaced bands, the mean power of the fault run less that of the
    reference run is divided by the mean power of E1, and a line is fitted
    to the ratio in dB against log frequency. Bands where the fault run is
    not above the reference are left out; fewer than three left fail.
    """
    arrays = [np.asarray(values, dtype=float) for values in (frequencies, fault, reference, e1)]
    if any(values.ndim != 1 or values.shape != arrays[0].shape for values in arrays):
        raise SweepError("frequencies and the three spectra must be columns of one length")
    if not all(np.all(np.isfinite(values)) for values in arrays):
        raise SweepError("a spectrum holds a value that is not finite")
    frequencies, fault, reference, e1 = arrays
    if not (0 < low_hz < high_hz):
        raise SweepError(f"span {low_hz} to {high_hz} Hz is not increasing from above 0")
    keep = np.ones(frequencies.size, dtype=bool) if keep is None else np.asarray(keep, dtype=bool)
    count = max(3, int(round(bands_per_octave * math.log2(high_hz / low_hz))))
    edges = np.geomspace(low_hz, high_hz, count + 1)
    centres, levels = [], []
    for low, high in zip(edges[:-1], edges[1:]):
        chosen = keep & (frequencies >= low) & (frequencies < high)
        if not np.any(chosen):
            continue
        source = float(np.mean(e1[chosen]))
        if not source > 0:
            raise SweepError(f"E1 holds no power between {low:.4g} and {high:.4g} Hz")
        excess = float(np.mean(fault[chosen]) - np.mean(reference[chosen]))
        if excess > 0:
            centres.append(math.log10(math.sqrt(low * high)))
            levels.append(10 * math.log10(excess / source))
    if len(centres) < 3:
        raise SweepError(f"the fault run is above the reference in {len(centres)} bands, fewer than 3")
    slope, intercept = np.polyfit(centres, levels, 1)
    return {"slope": float(slope), "level": float(slope * math.log10(at_hz) + intercept), "bands": len(centres)}


# ==============================================================================
# Model runs
# ==============================================================================

class Runner:
    """Model runs in one work folder, each kept under its tag."""

    def __init__(self, work, program=bench.MODEL):
        self.work = work
        self.program = program
        self.results = {}
        self.overloads = 0
        os.makedirs(work, exist_ok=True)

    def params_file(self, params, tag):
        path = os.path.join(self.work, f"params_{tag}.txt")
        mp.write_params(params, path)
        return path

    def tone(self, tag, params, mode, level_dbfs, noise, states=False, keep=False):
        """Spectrum figures of a tone run; with states, its swing and E1; with keep, its streams."""
        if tag in self.results:
            return self.results[tag]
        settings = bench.MODES[mode]
        codes_path = os.path.join(self.work, f"codes_{tag}.txt")
        states_path = os.path.join(self.work, f"states_{tag}.txt") if states else None
        codes = bench.run_model(self.params_file(params, tag), codes_path, bench.CLOCKS, noise, seed=SEED,
                                amplitude_dbfs=level_dbfs, freq_hz=settings["tone_hz"],
                                states_path=states_path, program=self.program)
        try:
            result = spectrum.spectrum_figures(codes, params["fs_hz"], settings["tone_hz"], settings["band_hz"],
                                               points=bench.POINTS, factor=bench.DECIMATION)
        except spectrum.SpectrumError as error:
            raise SweepError(f"spectrum of {tag}: {error}") from error
        if states:
            recorded = read_states(states_path)
            if recorded.shape[0] != bench.CLOCKS:
                raise SweepError(f"{states_path} holds {recorded.shape[0]} clocks, not {bench.CLOCKS}")
            result.update(swing(recorded, params))
            e1 = e1_stream(recorded, params)
            result["e1_power"] = float(np.mean(e1 ** 2))
            result["e1_band"] = in_band_power(e1, params["fs_hz"], settings["band_hz"])
            result["shaped_e1_band"] = in_band_power(np.diff(e1), params["fs_hz"], settings["band_hz"])
            if keep:
                result["e1"] = e1
            os.remove(states_path)
        if keep:
            result["codes"] = codes
        os.remove(codes_path)
        self.results[tag] = result
        return result

    def overload(self, tag, params, drive, release, clocks):
        """States of a run driven by drive until release, with zero input after it and no noise."""
        codes_path = os.path.join(self.work, f"codes_{tag}.txt")
        states_path = os.path.join(self.work, f"states_{tag}.txt")
        try:
            bench.run_model(self.params_file(params, tag), codes_path, clocks, False, seed=SEED,
                            amplitude_dbfs=drive.get("level_dbfs"), freq_hz=drive.get("freq_hz"),
                            input_dc=drive.get("input_dc"), states_path=states_path, program=self.program,
                            input_clocks=release)
        except bench.BenchError as error:
            raise SweepError(str(error)) from error
        states = read_states(states_path)
        if states.shape[0] != clocks:
            raise SweepError(f"{states_path} holds {states.shape[0]} clocks, not {clocks}")
        os.remove(states_path)
        os.remove(codes_path)
        self.overloads += 1
        return states


# ==============================================================================
# Sweeps
# ==============================================================================

def as_designed(runner, params):
    clean = runner.tone("h_m6_clean", params, "h", LEVEL_DBFS, False, states=True, keep=True)
    noisy = runner.tone("h_m6_noise", params, "h", LEVEL_DBFS, True, states=True)
    return clean, noisy


def gain_sweep(runner, params):
    clean, noisy = as_designed(runner, params)
    ideal = runner.tone("h_gain_ideal", with_gain(params, IDEAL_GAIN), "h", LEVEL_DBFS, False, keep=True)
    vref = params["vref_v"]
    rows = []
    for gain_db in GAINS_DB + (None,):
        if gain_db is None:
            gain = midscale_gain(params)
            gain_db = 20 * math.log10(gain)
            free, with_noise = clean, noisy
        else:
            gain = 10 ** (gain_db / 20)
            tag = f"h_gain_{gain_db:.0f}"
            scaled = with_gain(params, gain)
            free = runner.tone(f"{tag}_clean", scaled, "h", LEVEL_DBFS, False, states=True,
                               keep=gain_db == GAINS_DB[0])
            with_noise = runner.tone(f"{tag}_noise", scaled, "h", LEVEL_DBFS, True)
        rows.append({
            "gain_db": gain_db, "designed": free is clean, "mu": leak_factor(params, gain),
            "sndr_clean": free["sndr_db"], "sndr_noise": with_noise["sndr_db"],
            "leak_uv": excess_uv(free["error_power_fs2"], ideal["error_power_fs2"], vref),
            "budget_uv": gain_leak_uv(params["s1_kx"] / gain, vref),
            "model_uv": gain_leak_uv(leak_factor(params, gain), vref, free["e1_band"]),
        })
    return rows


def mismatch_tag(mismatch_pct):
    return f"h_eps_{bench.signed_tag(mismatch_pct, 2)}"


def mismatch_sweep(runner, params):
    clean, noisy = as_designed(runner, params)
    unit = runner.tone("h_unit_clean", with_unit_weight(params), "h", LEVEL_DBFS, False, keep=True)
    vref = params["vref_v"]
    rows = []
    for mismatch_pct in sorted({0.0} | {sign * value for value in MISMATCHES_PCT for sign in (-1, 1)}):
        scaled = with_mismatch(params, mismatch_pct / 100)
        if mismatch_pct == 0:
            free, with_noise = clean, noisy
        else:
            tag = mismatch_tag(mismatch_pct)
            free = runner.tone(f"{tag}_clean", scaled, "h", LEVEL_DBFS, False, states=True,
                               keep=mismatch_pct == max(MISMATCHES_PCT))
            with_noise = runner.tone(f"{tag}_noise", scaled, "h", LEVEL_DBFS, True)
        error = 1 - bench.e1_weight(scaled)
        rows.append({
            "mismatch_pct": mismatch_pct, "c_v": 1 - error, "sndr_clean": free["sndr_db"],
            "sndr_noise": with_noise["sndr_db"],
            "leak_uv": excess_uv(free["error_power_fs2"], unit["error_power_fs2"], vref),
            "budget_uv": mismatch_leak_uv(error, vref),
            "model_uv": mismatch_leak_uv(error, vref, free["shaped_e1_band"]),
        })
    return rows


def level_sweep(runner, params, mode):
    rows = []
    for level in LEVELS_DBFS:
        if mode == "h" and level == LEVEL_DBFS:
            result = as_designed(runner, params)[1]
        else:
            tag = f"{mode}_level_{bench.signed_tag(level)}"
            result = runner.tone(tag, params, mode, level, True, states=True)
        rows.append({"level": level, "sndr": result["sndr_db"], "v1_peak": result["v1_peak"],
                     "v2_peak": result["v2_peak"], "clipped": result["clipped"]})
    return rows


def offset_sweep(runner, params):
    """Mode H near full scale with comparator 1 offset by +OFFSET_V."""
    shifted = dict(params, cmp1_offset_v=OFFSET_V)
    rows = []
    for level in OFFSET_LEVELS_DBFS:
        tag = f"h_offset_{bench.signed_tag(level)}"
        result = runner.tone(tag, shifted, "h", level, True, states=True)
        rows.append({"level": level, "sndr": result["sndr_db"], "v1_peak": result["v1_peak"],
                     "v2_peak": result["v2_peak"], "clipped": result["clipped"]})
    return rows


def level_summary(rows):
    levels = [row["level"] for row in rows]
    ratios = [row["sndr"] for row in rows]
    peak = int(np.argmax(ratios))
    clipped = [row for row in rows if row["clipped"]]
    return {
        "peak_sndr": ratios[peak], "peak_level": levels[peak], "sndr_0dbfs": ratios[levels.index(0.0)],
        "dr": spectrum.dynamic_range_db(levels, ratios), "first_clip": clipped[0] if clipped else None,
    }


def overload_drives(params, mode):
    tone_hz = bench.MODES[mode]["tone_hz"]
    return [
        (f"DC {OVERLOAD_DC:+g} FS", {"input_dc": OVERLOAD_DC}, DC_DRIVE_CLOCKS),
        (f"DC {-OVERLOAD_DC:+g} FS", {"input_dc": -OVERLOAD_DC}, DC_DRIVE_CLOCKS),
        (f"{OVERLOAD_DBFS:+g} dBFS, {tone_hz:g} Hz", {"level_dbfs": OVERLOAD_DBFS, "freq_hz": tone_hz},
         int(round(1.25 * params["fs_hz"] / tone_hz))),
    ]


def overload_sweep(runner, params, mode):
    if mode == "h":
        reference = as_designed(runner, params)[0]
    else:
        reference = runner.tone(f"{mode}_m6_clean", params, mode, LEVEL_DBFS, False, states=True)
    rows = []
    for name, drive, release in overload_drives(params, mode):
        states = runner.overload(f"{mode}_overload_{len(rows)}", params, drive, release, release + RECOVERY_RECORD)
        driven = swing(states[:release], params)
        rows.append({"mode": mode, "drive": name, "release": release, "v1_peak": driven["v1_peak"],
                     "v2_peak": driven["v2_peak"], "clipped": driven["clipped"],
                     "limit_v1": reference["v1_peak"], "limit_v2": reference["v2_peak"],
                     "recovery": recovery_clocks(states, release, reference["v1_peak"], reference["v2_peak"]),
                     "states": states})
    return rows


def shape_rows(runner, params):
    """Leakage transfer of the finite-gain and c_v runs against their references."""
    results = runner.results
    fs_hz = params["fs_hz"]
    frequencies = power_spectrum(results["h_m6_clean"]["codes"], fs_hz)[0]
    keep = tone_mask(frequencies, bench.MODES["h"]["tone_hz"])
    at = 2 * math.sin(math.pi * SHAPE_AT_HZ / fs_hz)
    low_gain = 10 ** (GAINS_DB[0] / 20)
    designed = midscale_gain(params)
    error = 1 - bench.e1_weight(with_mismatch(params, max(MISMATCHES_PCT) / 100))
    cases = [
        (f"A1 = {GAINS_DB[0]:.0f} dB", f"h_gain_{GAINS_DB[0]:.0f}_clean", "h_gain_ideal",
         "A1 = 1e12", leak_factor(params, low_gain), 0.0),
        (f"A1 as designed, {20 * math.log10(designed):.1f} dB", "h_m6_clean", "h_gain_ideal",
         "A1 = 1e12", leak_factor(params, designed), 0.0),
        (f"eps = {max(MISMATCHES_PCT):+g} %, 1 - c_v = {100 * error:.2f} %",
         f"{mismatch_tag(max(MISMATCHES_PCT))}_clean", "h_unit_clean", "c_v = 1", abs(error) * at, 20.0),
    ]
    rows = []
    for name, tag, reference, reference_name, expected, expected_slope in cases:
        fault = power_spectrum(results[tag]["codes"], fs_hz)[1]
        base = power_spectrum(results[reference]["codes"], fs_hz)[1]
        e1 = power_spectrum(results[tag]["e1"], fs_hz)[1]
        shape = leakage_shape(frequencies, fault, base, e1, keep)
        rows.append({"name": name, "reference": reference_name, "slope": shape["slope"],
                     "level": shape["level"], "expected_level": 20 * math.log10(expected),
                     "expected_slope": expected_slope, "bands": shape["bands"]})
    return rows


# ==============================================================================
# Tables
# ==============================================================================

def number(value, digits=1):
    if value is None or not math.isfinite(value):
        return "not resolved"
    return f"{value:.{digits}f}"


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def marked(name, lines):
    return [f".. {name}-start", ""] + lines + [f".. {name}-end", ""]


def gain_table(rows):
    table = []
    for row in rows:
        label = f"{row['gain_db']:.1f} (as designed)" if row["designed"] else f"{row['gain_db']:.0f}"
        table.append([label, f"{1e6 * row['mu']:.2f}", number(row["sndr_clean"]), number(row["sndr_noise"]),
                      number(row["leak_uv"], 2), number(row["budget_uv"], 2), number(row["model_uv"], 2)])
    return list_table(["A1 at mid-scale (dB)", "mu (ppm)", "SNDR, no noise (dB)", "SNDR, noise (dB)",
                       "E1 leakage, measured (uV)", "Estimate, a1/A1, white E1 (uV)",
                       "Estimate, mu, model's E1 (uV)"], table, [16, 10, 12, 12, 16, 16, 16])


def mismatch_table(rows):
    table = []
    for row in rows:
        table.append([f"{row['mismatch_pct']:+.2f}", f"{row['c_v']:.5f}", f"{100 * (1 - row['c_v']):+.2f}",
                      number(row["sndr_clean"]), number(row["sndr_noise"]), number(row["leak_uv"], 2),
                      number(row["budget_uv"], 2), number(row["model_uv"], 2)])
    return list_table(["eps (%)", "c_v", "1 - c_v (%)", "SNDR, no noise (dB)", "SNDR, noise (dB)",
                       "E1 leakage, measured (uV)", "Estimate, white E1 (uV)", "Estimate, model's E1 (uV)"],
                      table, [8, 10, 10, 12, 12, 16, 16, 16])


def level_table(rows_h, rows_l):
    table = []
    for high, low in zip(rows_h, rows_l):
        table.append([f"{high['level']:+.1f}", number(high["sndr"]), number(low["sndr"]),
                      f"{high['v1_peak']:.3f} / {low['v1_peak']:.3f}",
                      f"{high['v2_peak']:.3f} / {low['v2_peak']:.3f}", f"{high['clipped']} / {low['clipped']}"])
    return list_table(["Level (dBFS)", "SNDR, mode H (dB)", "SNDR, mode L (dB)", "Peak V1, H / L (V)",
                       "Peak V2, H / L (V)", "Clocks at a limit, H / L"], table, [12, 14, 14, 20, 20, 20])


def offset_table(rows, plain):
    table = []
    for row in rows:
        same = next(other for other in plain if other["level"] == row["level"])
        table.append([f"{row['level']:+.1f}", number(same["sndr"]), number(row["sndr"]),
                      f"{row['v1_peak']:.3f}", f"{row['v2_peak']:.3f}", str(row["clipped"])])
    return list_table(["Level (dBFS)", "SNDR, offset as fitted (dB)", f"SNDR, {1e3 * OFFSET_V:+.0f} mV (dB)",
                       "Peak V1 (V)", "Peak V2 (V)", "Clocks at a limit"], table, [12, 18, 18, 14, 14, 14])


def summary_table(summaries):
    table = []
    top = f"{max(LEVELS_DBFS):+.1f}"
    for mode, summary in summaries.items():
        first = summary["first_clip"]
        clip = f"none up to {top} dBFS" if first is None else \
            f"{first['level']:+.1f} dBFS ({number(first['sndr'])} dB)"
        table.append([f"Mode {mode.upper()}", f"{number(summary['peak_sndr'])} dB at {summary['peak_level']:+.1f} dBFS",
                      f"{number(summary['sndr_0dbfs'])} dB", clip, f"{number(summary['dr'])} dB"])
    return list_table(["Mode", "Peak SNDR", "SNDR at 0 dBFS", "First level at a limit (SNDR)", "Dynamic range"],
                      table, [12, 24, 16, 28, 20])


def overload_table(rows):
    table = []
    for row in rows:
        recovery = f"not within {RECOVERY_RECORD}" if row["recovery"] is None else str(row["recovery"])
        table.append([row["mode"].upper(), row["drive"], str(row["release"]),
                      f"{row['v1_peak']:.3f} / {row['v2_peak']:.3f}", str(row["clipped"]),
                      f"{row['limit_v1']:.3f} / {row['limit_v2']:.3f}", recovery])
    return list_table(["Mode", "Drive", "Clocks driven", "Peak V1 / V2 driven (V)", "Clocks at a limit",
                       "Limits, -6 dBFS peaks (V)", "Recovery (clocks)"], table, [8, 18, 12, 18, 12, 18, 14])


def shape_table(rows):
    table = [[row["name"], row["reference"], f"{row['slope']:.1f} ({row['expected_slope']:.0f})",
              f"{row['level']:.1f} ({row['expected_level']:.1f})", str(row["bands"])] for row in rows]
    return list_table(["Leakage (mode H, -6 dBFS, no noise)", "Reference run",
                       "Slope, dB/decade (expected)", f"Level at {SHAPE_AT_HZ:g} Hz, dB (expected)",
                       "Bands fitted"], table, [34, 14, 18, 22, 12])


def e1_table(result):
    rows = [
        ["Mean square of E1", f"{result['e1_power']:.4f}", f"{1 / 3:.4f}", "-"],
        ["In-band power of E1", f"{result['e1_band']:.3e}", f"{WHITE_E1_BAND:.3e}",
         f"{10 * math.log10(result['e1_band'] / WHITE_E1_BAND):+.1f}"],
        ["In-band power of (1 - z^-1) E1", f"{result['shaped_e1_band']:.3e}", f"{WHITE_SHAPED_E1_BAND:.3e}",
         f"{10 * math.log10(result['shaped_e1_band'] / WHITE_SHAPED_E1_BAND):+.1f}"],
    ]
    return list_table(["Figure (FS^2)", "Model", "White E1 of mean square 1/3", "Model against white (dB)"],
                      rows, [34, 20, 26, 20])


def worst_table(rows):
    return list_table(["Mode", "SNDR with noise (dB)", "In-band error (uV)", "Signal (dBFS)"],
                      [[f"Mode {mode.upper()}", number(sndr, 2), number(error, 2), number(signal, 2)]
                       for mode, sndr, error, signal in rows], [16, 24, 24, 20])


# ==============================================================================
# Figures
# ==============================================================================

def load_pyplot():
    try:
        import matplotlib
    except ImportError:
        return None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def finish_plot(plt, figure, axes, path, title, xlabel, ylabel, legend="lower right"):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc=legend, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_spectra(plt, path, title, fs_hz, band_hz, curves):
    resolution = fs_hz / bench.DECIMATION / bench.POINTS
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for label, codes in curves:
        frequencies, power = power_spectrum(codes, fs_hz)
        axes.plot(frequencies[1:], 10 * np.log10(power[1:] / spectrum.FULL_SCALE_POWER + 1e-30),
                  linewidth=0.5, label=label)
    axes.axvline(band_hz, color="k", linestyle="--", linewidth=0.8, label=f"band edge {band_hz:g} Hz")
    axes.set_xscale("log")
    axes.set_xlim(resolution, fs_hz / bench.DECIMATION / 2)
    axes.set_ylim(-200, 0)
    finish_plot(plt, figure, axes, path, title, "Frequency (Hz)", f"Power (dBFS in a {resolution:.3g} Hz bin)")


def plot_levels(plt, path, title, levels):
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for mode, rows in levels.items():
        axes.plot([row["level"] for row in rows], [row["sndr"] for row in rows], marker="o", markersize=3,
                  label=f"mode {mode.upper()}")
    finish_plot(plt, figure, axes, path, title, "Input level (dBFS)", "SNDR (dB)", legend="upper left")


def plot_sweep(plt, path, title, label, points, limit_db=SNDR_LIMIT_DB):
    """SNDR with and without noise against one swept quantity, points as (x, clean, noisy)."""
    points = sorted(points)
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.plot([x for x, _, _ in points], [clean for _, clean, _ in points], marker="o", markersize=4,
              label="without noise")
    axes.plot([x for x, _, _ in points], [noisy for _, _, noisy in points], marker="s", markersize=4,
              label="with noise")
    axes.axhline(limit_db, color="k", linestyle="--", linewidth=0.8, label=f"limit {limit_db:g} dB")
    finish_plot(plt, figure, axes, path, title, label, "SNDR (dB)")


def plot_recovery(plt, path, title, row):
    states = row["states"]
    clocks = np.arange(states.shape[0]) - row["release"]
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.plot(clocks, states[:, 0], linewidth=0.8, marker=".", markersize=3, label="V1")
    axes.plot(clocks, states[:, 1], linewidth=0.8, marker=".", markersize=3, label="V2")
    for limit, style, name in ((row["limit_v1"], ":", "V1"), (row["limit_v2"], "-.", "V2")):
        axes.axhline(limit, color="k", linestyle=style, linewidth=0.6, label=f"{name} peak at -6 dBFS")
        axes.axhline(-limit, color="k", linestyle=style, linewidth=0.6)
    axes.set_xlim(-16, 48)
    finish_plot(plt, figure, axes, path, title, "Clocks after the input is removed",
                "Integrator output, differential (V)", legend="upper right")


def figure_block(name, caption):
    return [f".. figure:: {name}", "   :width: 640px", "", f"   {caption}", ""]


# ==============================================================================
# Run
# ==============================================================================

def source_label():
    """Short commit of the tree, with a note if it holds changes."""
    try:
        commit = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", ROOT, "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    return f"commit {commit}" + (" with local changes" if changed else "")


def corner_folder(text, option):
    corner, equals, folder = text.partition("=")
    if not equals or not corner or not folder:
        raise SweepError(f"{option} takes CORNER=FOLDER, not {text!r}")
    return corner, folder


def cpu_seconds():
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def sweeps(args, argv):
    corner, folder = corner_folder(args.params, "--params")
    worst_corner, worst_folder = corner_folder(args.worst, "--worst")
    paths = {mode: find_params(folder, mode) for mode in ("h", "l")}
    worst_paths = {mode: find_params(worst_folder, mode) for mode in ("h", "l")}
    params = {mode: mp.read_params(path) for mode, path in paths.items()}
    worst = {mode: mp.read_params(path) for mode, path in worst_paths.items()}
    plt = None
    if not args.no_figures:
        plt = load_pyplot()
        if plt is None:
            print("model_sweeps: matplotlib is missing, so the tables are written and the figures are not",
                  file=sys.stderr)
    runner = Runner(args.work, args.model)
    start = cpu_seconds()

    gain = gain_sweep(runner, params["h"])
    mismatch = mismatch_sweep(runner, params["h"])
    levels = {mode: level_sweep(runner, params[mode], mode) for mode in ("h", "l")}
    summaries = {mode: level_summary(rows) for mode, rows in levels.items()}
    offset = offset_sweep(runner, params["h"])
    overloads = overload_sweep(runner, params["h"], "h") + overload_sweep(runner, params["l"], "l")
    shapes = shape_rows(runner, params["h"])
    worst_runs = {mode: runner.tone(f"{mode}_{worst_corner}_noise", worst[mode], mode, LEVEL_DBFS, True, keep=True)
                  for mode in ("h", "l")}

    # figures
    source = source_label()
    command = "python3 tools/model_sweeps.py " + " ".join(shlex.quote(word) for word in argv)
    figures = []
    if plt is not None:
        results = runner.results
        fs_h = params["h"]["fs_hz"]
        designed = f"A1 {20 * math.log10(midscale_gain(params['h'])):.1f} dB, c_v {bench.e1_weight(params['h']):.4f}"
        drawn = [
            ("sweep_gain.png", f"SNDR against OTA1's mid-scale gain, mode H, -6 dBFS, {corner}", corner,
             lambda path, title: plot_sweep(plt, path, title, "OTA1 gain at mid-scale, A1 (dB)", [
                 (row["gain_db"], row["sndr_clean"], row["sndr_noise"]) for row in gain])),
            ("sweep_mismatch.png", f"SNDR against the error of the E1 weight, mode H, -6 dBFS, {corner}", corner,
             lambda path, title: plot_sweep(plt, path, title, "1 - c_v (%)", [
                 (100 * (1 - row["c_v"]), row["sndr_clean"], row["sndr_noise"]) for row in mismatch])),
            ("sweep_gain_spectrum.png", f"Finite OTA1 gain, mode H, -6 dBFS, no noise, {corner}", corner,
             lambda path, title: plot_spectra(plt, path, title, fs_h, 8e3, [
                 (f"as designed ({designed})", results["h_m6_clean"]["codes"]),
                 (f"A1 = {GAINS_DB[0]:.0f} dB", results[f"h_gain_{GAINS_DB[0]:.0f}_clean"]["codes"])])),
            ("sweep_mismatch_spectrum.png", f"E1 weight error, mode H, -6 dBFS, no noise, {corner}", corner,
             lambda path, title: plot_spectra(plt, path, title, fs_h, 8e3, [
                 ("c_v = 1", results["h_unit_clean"]["codes"]),
                 (f"eps = {max(MISMATCHES_PCT):+g} %",
                  results[f"{mismatch_tag(max(MISMATCHES_PCT))}_clean"]["codes"])])),
            ("sweep_level.png", f"SNDR against input level, with noise, {corner}", corner,
             lambda path, title: plot_levels(plt, path, title, levels)),
            ("sweep_recovery.png", f"Recovery after {overloads[0]['drive']}, mode H, no noise, {corner}", corner,
             lambda path, title: plot_recovery(plt, path, title, overloads[0])),
        ]
        for mode, result in worst_runs.items():
            drawn.append((f"sweep_{worst_corner}_{mode}.png",
                          f"Mode {mode.upper()}, -6 dBFS, with noise, {worst_corner}", worst_corner,
                          lambda path, title, mode=mode, result=result: plot_spectra(
                              plt, path, title, worst[mode]["fs_hz"], bench.MODES[mode]["band_hz"],
                              [(f"SNDR {result['sndr_db']:.1f} dB", result["codes"])])))
        os.makedirs(args.out, exist_ok=True)
        for name, title, run_corner, draw in drawn:
            draw(os.path.join(args.out, name), title)
            figures += figure_block(name, f"{title}. From the model with the {run_corner} parameters, "
                                          f"{source}, by ``{command}``.")
    else:
        figures = ["The figures were not drawn, because matplotlib was missing when the tables were made.", ""]
    cpu = cpu_seconds() - start
    runs = len(runner.results) + runner.overloads

    # tables
    lines = [
        ".. " + "-" * 78,
        ".. sweeps_tables.rst    tables of the model sweeps",
        ".. " + "-" * 78,
        "..",
        ".. Generated by make sweeps (tools/model_sweeps.py); do not edit.",
        f".. {command}",
        f".. {runs} model runs, {cpu:.0f} CPU seconds.",
        "",
    ]
    lines += marked("run", [f"``{command}``, {source}, {runs} model runs in {cpu:.0f} CPU seconds. Parameters "
                            f"of {corner} from ``{paths['h']}`` and ``{paths['l']}``, of {worst_corner} from "
                            f"``{worst_paths['h']}`` and ``{worst_paths['l']}``.", ""])
    lines += marked("gain", gain_table(gain))
    lines += marked("mismatch", mismatch_table(mismatch))
    lines += marked("e1", e1_table(as_designed(runner, params["h"])[0]))
    lines += marked("shape", shape_table(shapes))
    lines += marked("levels", level_table(levels["h"], levels["l"]))
    lines += marked("summary", summary_table(summaries))
    lines += marked("offset", offset_table(offset, levels["h"]))
    lines += marked("overload", overload_table(overloads))
    lines += marked("worst", worst_table([(mode, result["sndr_db"],
                                           1e6 * worst[mode]["vref_v"] * math.sqrt(result["error_power_fs2"]),
                                           result["signal_dbfs"]) for mode, result in worst_runs.items()]))
    lines += marked("figures", figures)
    os.makedirs(args.out, exist_ok=True)
    with open(os.path.join(args.out, "sweeps_tables.rst"), "w") as handle:
        handle.write("\n".join(lines))
    print(f"model_sweeps: {runs} model runs, {cpu:.1f} CPU seconds")
    return 1 if plt is None and not args.no_figures else 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--params", required=True, help="CORNER=FOLDER of the model bench run for the sweeps")
    parser.add_argument("--worst", required=True, help="CORNER=FOLDER of the model bench run for the spectra")
    parser.add_argument("--work", required=True, help="folder for the model runs")
    parser.add_argument("--out", required=True, help="folder for sweeps_tables.rst and the figures")
    parser.add_argument("--model", default=bench.MODEL, help="model binary")
    parser.add_argument("--no-figures", action="store_true", help="write the tables alone")
    args = parser.parse_args(argv)
    try:
        return sweeps(args, argv)
    except (SweepError, bench.BenchError, mp.ParamsError, spectrum.SpectrumError) as error:
        print(f"model_sweeps: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
