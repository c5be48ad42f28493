#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_params.py    block characterisation for the real-number model
# ------------------------------------------------------------------------------
"""Runs the decks of benches/model at the corner or sample of a command bench,
fits the parameters of the real-number model and writes its parameter file.

    python3 tools/model_params.py --mode h|l --out FILE
"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fc_measure as fm  # noqa: E402
import noise_post  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

BOLTZMANN = 1.380649e-23
VREF = 0.6
OSR = 128
CLOCK_HZ = {"h": 2.048e6, "l": 128e3}

# An OTA's output limit is where its incremental gain has fallen to 20 dB.
COLLAPSE_GAIN = 10.0
GAIN_LEVELS = 9

# The flicker term is fitted over the band of the SNDR figures, from the
# first bin above the window's DC lobe to the band edge (bins 4 to 1024 of
# the decimated FFT: 31.25 Hz in mode H, 1.95 Hz in mode L). The fit is then
# held to the density over a band a decade wider below and four times wider
# above, where its power may differ by no more than FLICKER_CHECK_DB.
FLICKER_SPAN = 256.0
FLICKER_CHECK_BELOW = 10.0
FLICKER_CHECK_ABOVE = 4.0
FLICKER_CHECK_DB = 1.0


NAMES = (
    ["fs_hz", "temp_c", "vref_v", "p2_width_s",
     "s1_k0_v", "s1_kx", "s1_kd_v", "cs1_f", "ctop1_f", "cp1_f", "ci1_f",
     "s2_k0_v", "s2_kv", "s2_ky_v", "s2_kf_v", "c2v_f", "c2y_f", "c2f_f", "ci2_f"]
    + [f"ota1_gain_v{k}" for k in range(GAIN_LEVELS)]
    + [f"ota1_gain_a{k}" for k in range(GAIN_LEVELS)]
    + ["ota1_vout_min_v", "ota1_vout_max_v", "ota1_loop_ugf_hz", "ota1_slew_v_per_s",
       "ota1_white_v2_per_hz", "ota1_flicker_v2", "ota1_nbw_hz"]
    + [f"ota2_gain_v{k}" for k in range(GAIN_LEVELS)]
    + [f"ota2_gain_a{k}" for k in range(GAIN_LEVELS)]
    + ["ota2_vout_min_v", "ota2_vout_max_v", "ota2_loop_ugf_hz", "ota2_slew_v_per_s",
       "cmp1_offset_v", "cmp2_offset_v"]
)

# parameters that mode L takes from the mode H runs
SHARED = ["p2_width_s", "s1_k0_v", "s1_kx", "s1_kd_v", "s2_k0_v", "s2_kv", "s2_ky_v", "s2_kf_v",
          "cmp1_offset_v", "cmp2_offset_v"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ParamsError(Exception):
    pass


# ==============================================================================
# Parameter file
# ==============================================================================

def check_params(params):
    names = set(params)
    missing = [name for name in NAMES if name not in names]
    unknown = sorted(names - set(NAMES))
    if missing:
        raise ParamsError(f"missing parameters: {', '.join(missing)}")
    if unknown:
        raise ParamsError(f"unknown parameters: {', '.join(unknown)}")
    for name in NAMES:
        value = params[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParamsError(f"{name} = {value!r} is not a finite number")


def write_params(params, path):
    check_params(params)
    lines = ["# firstcascade model parameters, SI units, voltages differential"]
    lines += [f"{name} = {float(params[name]):.9g}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParamsError(f"cannot read {path}: {error}") from error
    params = {}
    for number, line in enumerate(text.splitlines(), 1):
        body = line.split("#", 1)[0].strip()
        if not body:
            continue
        match = re.fullmatch(rf"(\w+)\s*=\s*({NUMBER})", body)
        if not match:
            raise ParamsError(f"{path}:{number}: expected 'name = number', got {line.strip()!r}")
        name, value = match[1], float(match[2])
        if name in params:
            raise ParamsError(f"{path}:{number}: {name} is given twice")
        params[name] = value
    try:
        check_params(params)
    except ParamsError as error:
        raise ParamsError(f"{path}: {error}") from error
    return params


# ==============================================================================
# Deck runs
# ==============================================================================

def deck_text(name, mode, header, netlist):
    text = (DECKS / f"{name}.sp").read_text()
    text = text.replace("$SIGNOFF_HEADER", str(header)).replace("$SIGNOFF_NETLIST", str(netlist))
    text = text.replace("$ROOT", str(ROOT))
    if re.search(r"(?im)^\.param\s+modeh\s*=", text):
        text, count = re.subn(r"(?im)^\.param\s+modeh\s*=\s*1\s*$",
                              f".param modeh = {1 if mode == 'h' else 0}", text)
        if count != 1:
            raise ParamsError(f"{name}.sp: expected one '.param modeh = 1' line")
    return text


def run_deck(name, folder, mode, environment, outputs):
    """Run one deck with ngspice in folder; its CPU seconds go to cpu.txt."""
    (folder / f"{name}.sp").write_text(
        deck_text(name, mode, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]))
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    with open(folder / "cpu.txt", "a") as cpu:
        cpu.write(f"{name} = {seconds:.2f}\n")
    if result.returncode != 0:
        raise ParamsError(f"{name}.sp: ngspice exited with {result.returncode}, see {folder / name}.log")
    for output in outputs:
        if not (folder / output).exists():
            raise ParamsError(f"{name}.sp wrote no {output}, see {folder / name}.log")


def read_columns(path, count, header=True):
    try:
        with open(path) as handle:
            if header:
                handle.readline()
            rows = [line.split() for line in handle if line.strip()]
        data = np.array([[float(value) for value in row] for row in rows])
    except (OSError, ValueError) as error:
        raise ParamsError(f"cannot read {path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != count or len(data) < 3:
        raise ParamsError(f"{path}: expected {count} columns and at least 3 rows")
    if not np.all(np.isfinite(data)):
        raise ParamsError(f"{path} holds a value that is not finite")
    return data


def read_figures(path, names):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParamsError(f"cannot read {path}: {error}") from error
    figures = {}
    for name in names:
        found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if not found or not re.fullmatch(NUMBER, found[-1]):
            raise ParamsError(f"{path}: no number for {name}")
        figures[name] = float(found[-1])
    return figures


# ==============================================================================
# Integrator coefficients
# ==============================================================================

COEFFICIENT_COLUMNS = ["time", "clock", "reset", "phase2", "phase2d", "vin", "v1", "v2",
                       "dec1", "dec2", "supply"]


def fit_coefficients(vin, v1, v2, y1, y2):
    """dV1 = k0 + kx vin + kd Y1 + l1 V1 and dV2 = k0 + kv V1 + ky Y1 + kf Y2 + l2 V2."""
    vin, v1, v2 = (np.asarray(x, float) for x in (vin, v1, v2))
    y1, y2 = np.asarray(y1, float), np.asarray(y2, float)
    if not (len(vin) == len(v1) == len(v2) == len(y1) == len(y2)):
        raise ParamsError("stage samples of unequal length")
    if len(v1) - 1 < 7:
        raise ParamsError(f"{len(v1) - 1} steps, fewer than 7")
    if not (set(np.unique(y1)) <= {-1.0, 1.0} and set(np.unique(y2)) <= {-1.0, 1.0}):
        raise ParamsError("decisions must be +1 or -1")
    ones = np.ones(len(v1) - 1)
    try:
        (k0, kx, kd, l1), rms1 = fm.least_squares([ones, vin[:-1], y1[:-1], v1[:-1]], np.diff(v1))
        (j0, kv, ky, kf, l2), rms2 = fm.least_squares(
            [ones, v1[:-1], y1[:-1], y2[:-1], v2[:-1]], np.diff(v2))
    except fm.MeasureError as error:
        raise ParamsError(str(error)) from error
    return {"s1_k0_v": k0, "s1_kx": kx, "s1_kd_v": kd, "s1_leak": l1, "s1_rms_v": rms1,
            "s2_k0_v": j0, "s2_kv": kv, "s2_ky_v": ky, "s2_kf_v": kf, "s2_leak": l2, "s2_rms_v": rms2}


def coefficients_from_record(path):
    try:
        record = fm.load_record(path, COEFFICIENT_COLUMNS)
        time = record["time"]
        high = float(np.median(record["supply"]))
        half = high / 2
        releases = fm.crossings(time, record["reset"], half, rising=False)
        if len(releases) != 1:
            raise ParamsError(f"{path}: RST falls {len(releases)} times, not once")
        rising = fm.crossings(time, record["clock"], half, rising=True)
        falling = fm.crossings(time, record["clock"], half, rising=False)
        if len(rising) < 3:
            raise ParamsError(f"{path}: too few clock edges")
        period = float(np.median(np.diff(rising)))

        # held outputs and input at the end of each P1, decisions in P2
        strobes = falling[(falling > releases[0]) & (falling + period / 4 < time[-1])]
        held = strobes - period / 32
        v1 = fm.sample(time, record["v1"], held)
        v2 = fm.sample(time, record["v2"], held)
        vin = fm.sample(time, record["vin"], held)
        y1 = 2 * fm.logic_level(fm.sample(time, record["dec1"], strobes + period / 4), high) - 1
        y2 = 2 * fm.logic_level(fm.sample(time, record["dec2"], strobes + period / 4), high) - 1

        # P2 high time of every whole P2 after the release
        starts = fm.crossings(time, record["phase2"], half, rising=True)
        ends = fm.crossings(time, record["phase2"], half, rising=False)
        widths = [ends[ends > start][0] - start for start in starts
                  if start > releases[0] and np.any(ends > start)]
        late = fm.crossings(time, record["phase2d"], half, rising=True)
    except fm.MeasureError as error:
        raise ParamsError(f"{path}: {error}") from error
    if not widths:
        raise ParamsError(f"{path}: no whole P2 after the release")

    # Each decision must have settled before P2D closes the DAC switches.
    for name in ("dec1", "dec2"):
        edges = np.concatenate([fm.crossings(time, record[name], half, rising=edge) for edge in (True, False)])
        for edge in edges[edges > releases[0]]:
            following = late[late > edge]
            if len(following) and following[0] - edge > period / 2:
                raise ParamsError(f"{path}: {name} moves at {edge:.4g} s, after P2D has risen")

    fit = fit_coefficients(vin, v1, v2, y1, y2)
    fit["p2_width_s"] = float(np.median(widths))
    fit["clocks"] = len(strobes) - 1
    fit["v1_peak_v"] = float(np.max(np.abs(v1)))
    fit["v2_peak_v"] = float(np.max(np.abs(v2)))
    return fit


# ==============================================================================
# OTA gain, limits and slewing
# ==============================================================================

def gain_table(vod, vid, collapse=COLLAPSE_GAIN, levels=GAIN_LEVELS):
    """Output limits and incremental gain at evenly spaced outputs between them.

    vod and vid are the differential output and input along a DC sweep of the
    output. The limits are the outputs, on either side of mid-scale, at which
    the gain dVod/dVid has fallen to collapse.
    """
    vod, vid = np.asarray(vod, float), np.asarray(vid, float)
    if vod.shape != vid.shape or vod.size < 5:
        raise ParamsError("the sweep needs at least five points of output and input")
    if not (np.all(np.isfinite(vod)) and np.all(np.isfinite(vid))):
        raise ParamsError("the sweep holds a value that is not finite")
    if np.any(np.diff(vid) == 0):
        raise ParamsError("the input does not move between two sweep points")
    # secant gain between neighbouring points, placed at their mean output
    gain = np.diff(vod) / np.diff(vid)
    vod = 0.5 * (vod[1:] + vod[:-1])
    centre = int(np.argmin(np.abs(vod)))
    if gain[centre] <= collapse:
        raise ParamsError(f"gain at mid-scale is {gain[centre]:.3g}, not above {collapse:g}")

    limits, ends = [], []
    for direction in (-1, 1):
        index = centre
        while 0 <= index + direction < len(vod) and gain[index + direction] > collapse:
            index += direction
        outer = index + direction
        if not 0 <= outer < len(vod):
            raise ParamsError("the gain does not collapse within the sweep")
        if (vod[outer] - vod[index]) * direction <= 0:
            raise ParamsError("the output does not move outwards at the limit")
        # log-linear between the last point above the threshold and the first below
        inner_log, outer_log = math.log(gain[index]), math.log(max(gain[outer], 1e-30))
        share = (inner_log - math.log(collapse)) / (inner_log - outer_log)
        limits.append(vod[index] + share * (vod[outer] - vod[index]))
        ends.append(outer)
    low, high = limits

    # the points between the limits and the first beyond each
    span_v, span_gain = vod[ends[0]:ends[1] + 1], gain[ends[0]:ends[1] + 1]
    if np.any(np.diff(span_v) <= 0) or np.any(span_gain <= 0):
        raise ParamsError("the output does not rise steadily between the limits")
    outputs = np.linspace(low, high, levels)
    gains = np.exp(np.interp(outputs, span_v, np.log(span_gain)))
    return {"vout_min_v": float(low), "vout_max_v": float(high),
            "levels": [float(v) for v in outputs], "gains": [float(a) for a in gains]}


def slew_rate(time, vod, t_step):
    """Slope of the output halfway back from its wrong-way extreme to its final value.

    The slope is the secant from 40 % to 60 % of that way back.
    """
    time, vod = np.asarray(time, float), np.asarray(vod, float)
    after = time >= t_step
    if np.count_nonzero(after) < 10:
        raise ParamsError("too few points after the step")
    t, v = time[after], vod[after]
    final = v[-1]
    travel = final - v[0]
    if abs(travel) < 0.05:
        raise ParamsError(f"the output moves by {travel:.3g} V, too little to slew")
    direction = 1.0 if travel > 0 else -1.0
    extreme_index = int(np.argmin(v * direction))
    extreme = v[extreme_index]
    if abs(final - v[-len(v) // 10]) > 0.01 * abs(final - extreme):
        raise ParamsError("the output has not settled at the end of the step")
    t, v = t[extreme_index:], v[extreme_index:]
    crossings = []
    for share in (0.4, 0.6):
        level = extreme + share * (final - extreme)
        hits = fm.crossings(t, v * direction, level * direction, rising=True)
        if len(hits) == 0:
            raise ParamsError(f"the output never reaches {100 * share:.0f} % of its way back")
        crossings.append(hits[0])
    if crossings[1] <= crossings[0]:
        raise ParamsError("the output does not move steadily back")
    return abs(0.2 * (final - extreme) / (crossings[1] - crossings[0]))


# ==============================================================================
# Noise
# ==============================================================================

def density_points(table):
    """(frequency, V/sqrt(Hz)) pairs of a (Hz, V^2/Hz) table, checked."""
    table = np.asarray(table, float)
    if table.ndim != 2 or table.shape[1] != 2 or len(table) < 2:
        raise ParamsError("the noise table needs two columns and at least two rows")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ParamsError("the noise table must hold positive finite numbers")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ParamsError("the noise table's frequencies do not ascend")
    return [(float(f), math.sqrt(s)) for f, s in table]


def power_at(table, frequency):
    try:
        return noise_post.power_at(density_points(table), frequency)
    except noise_post.PostError as error:
        raise ParamsError(str(error)) from error


def band_power(table, low, high):
    try:
        return noise_post.band_power(density_points(table), low, high)
    except noise_post.PostError as error:
        raise ParamsError(str(error)) from error


def fit_noise(table, fs_hz):
    """White level at fs/2, and a flicker coefficient that gives the in-band excess power.

    check_db is the fitted white-plus-flicker power over the measured power
    on the wider band of the check.
    """
    band = fs_hz / (2 * OSR)
    low = band / FLICKER_SPAN
    white = power_at(table, fs_hz / 2)
    excess = band_power(table, low, band) - white * (band - low)
    if excess <= 0:
        raise ParamsError("the in-band noise is not above its white level")
    flicker = excess / math.log(band / low)
    wide_low, wide_high = low / FLICKER_CHECK_BELOW, band * FLICKER_CHECK_ABOVE
    fitted = white * (wide_high - wide_low) + flicker * math.log(wide_high / wide_low)
    check_db = 10 * math.log10(fitted / band_power(table, wide_low, wide_high))
    return {"white": white, "flicker": flicker, "check_db": check_db}


def loop_points(table):
    """(frequency, complex loop gain) pairs of a (Hz, real, imaginary) table, checked."""
    table = np.asarray(table, float)
    if table.ndim != 2 or table.shape[1] != 3 or len(table) < 2:
        raise ParamsError("the loop table needs three columns and at least two rows")
    if not np.all(np.isfinite(table)) or np.any(table[:, 0] <= 0):
        raise ParamsError("the loop table must hold finite numbers at positive frequencies")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ParamsError("the loop table's frequencies do not ascend")
    return [(float(f), complex(re, im)) for f, re, im in table]


def loop_noise_power(table, loop, fs_hz):
    """OTA1's noise power at the end of P2, S(fs/2) fs/2 + int S |T/(1 + T)|^2 df above fs/2."""
    try:
        return noise_post.loop_noise_power(density_points(table), loop_points(loop), fs_hz)
    except noise_post.PostError as error:
        raise ParamsError(str(error)) from error


def noise_estimate_v2(blocks, netlist, temperature_c, fs_hz, f_low, f_high):
    """In-band input-referred circuit noise in V^2 over [f_low, f_high], from the block runs.

    blocks is the folder of one mode's block runs: OTA1's density
    (ota1_noise.txt), the P2 loop gain (ota1_loop.txt) and Cs1 and Ctop of
    the .ac run (ota1_figures.txt). The capacitors of stage 2 come from the
    netlist. The model's parameter file is not read.
    """
    blocks = Path(blocks)
    if not 0 < f_low < f_high:
        raise ParamsError(f"the band {f_low:g} to {f_high:g} Hz is empty")
    if f_high > fs_hz / 2:
        raise ParamsError(f"{f_high:g} Hz lies above fs/2")
    table = noise_table(blocks)
    loop = read_columns(blocks / "ota1_loop.txt", 3, header=False)
    figures = read_figures(blocks / "ota1_figures.txt", ["cs1_f", "ctop_f"])
    sampling, top = figures["cs1_f"], figures["ctop_f"]
    if not (sampling > 0 and top >= 0):
        raise ParamsError(f"cs1_f = {sampling:g} and ctop_f = {top:g} must be above zero and not negative")
    capacitors = netlist_capacitors(netlist)

    kt = BOLTZMANN * (temperature_c + 273.15)
    gain = (1 + top / sampling) ** 2
    white = power_at(table, fs_hz / 2)
    share = (f_high - f_low) / (fs_hz / 2)

    # sampled noise spread evenly to fs/2, and the density above white in band
    spread = (4 * kt / capacitors["cs1_f"] + gain * loop_noise_power(table, loop, fs_hz)) * share
    excess = gain * (band_power(table, f_low, f_high) - white * (f_high - f_low))

    # stage 2's kT/C at V2, first-order shaped, referred through C2y/Ci2 of the reference
    ci2 = capacitors["ci2_f"]
    stage2 = sum((capacitors[name] / ci2) ** 2 * 4 * kt / capacitors[name]
                 for name in ("c2v_f", "c2y_f", "c2f_f"))
    referred = stage2 * (ci2 / capacitors["c2y_f"]) ** 2
    shaped = (2 * (f_high - f_low)
              - fs_hz / math.pi * (math.sin(2 * math.pi * f_high / fs_hz) - math.sin(2 * math.pi * f_low / fs_hz)))
    return spread + excess + referred * shaped / (fs_hz / 2)


# ==============================================================================
# Capacitors of the netlist
# ==============================================================================

SC2_PLATES = {
    "c2v_f": ({"topp", "bvp"}, {"topn", "bvn"}),
    "c2y_f": ({"topp", "byp"}, {"topn", "byn"}),
    "c2f_f": ({"topp", "bfp"}, {"topn", "bfn"}),
    "ci2_f": ({"sumn", "outp"}, {"sump", "outn"}),
}


def subcircuit(text, name, where):
    body = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b", text)
    if not body:
        raise ParamsError(f"{where} holds no {name}")
    return body[0]


def netlist_capacitors(netlist):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise ParamsError(f"cannot read {netlist}: {error}") from error
    # The mean of the two halves sets the differential kT/C. Halves that
    # differ are a circuit to model, not a netlist to refuse: the transient
    # fit carries what they do to the weights.
    values = {}
    try:
        sc1 = subcircuit(text, "fc_sc1", netlist)
        sc2 = subcircuit(text, "fc_sc2", netlist)
        plates = [("cs1_f", sc1, "fc_sc1", noise_post.SAMPLING_PLATES),
                  ("ci1_f", sc1, "fc_sc1", noise_post.INTEGRATING_PLATES)]
        plates += [(name, sc2, "fc_sc2", pair) for name, pair in SC2_PLATES.items()]
        for name, body, cell, pair in plates:
            halves = noise_post.half_capacitors(body, f"{netlist} ({cell})", pair)
            values[name] = sum(halves) / len(halves)
    except noise_post.PostError as error:
        raise ParamsError(str(error)) from error
    return values


# ==============================================================================
# Characterisation
# ==============================================================================

def comparator_offsets(path):
    data = read_columns(path, 5)
    time = data[:, 0]
    offsets = []
    for column, decisions in ((1, 3), (2, 4)):
        offset = float(data[-1, column])
        high = float(np.max(data[:, decisions]))
        if high < 0.5:
            raise ParamsError(f"{path}: comparator {column} never sets Q")
        if abs(offset) > 0.06:
            raise ParamsError(f"{path}: comparator {column} ends at {offset:.4g} V, at the search limit")
        offsets.append(offset)
    if time[-1] <= 0:
        raise ParamsError(f"{path}: no time")
    return offsets


def shared_runs(folder, environment, log):
    """Coefficients, P2 width and comparator offsets, from the mode H decks."""
    run_deck("coefficients", folder, "h", environment, ["coefficients.txt"])
    fit = coefficients_from_record(folder / "coefficients.txt")
    for name in ("clocks", "v1_peak_v", "v2_peak_v", "s1_leak", "s2_leak", "s1_rms_v", "s2_rms_v"):
        log.append(f"{name} = {fit[name]:.6g}")
    run_deck("comparators", folder, "h", environment, ["comparators.txt"])
    cmp1, cmp2 = comparator_offsets(folder / "comparators.txt")
    shared = {name: fit[name] for name in SHARED if name in fit}
    shared.update({"cmp1_offset_v": cmp1, "cmp2_offset_v": cmp2})
    return shared


def ota_runs(folder, mode, environment, params, log):
    sweeps = [f"{ota}_sweep_{side}.txt" for ota in ("ota1", "ota2") for side in ("low", "high")]
    run_deck("ota_gain", folder, mode, environment, sweeps)
    for ota in ("ota1", "ota2"):
        low = read_columns(folder / f"{ota}_sweep_low.txt", 3)
        high = read_columns(folder / f"{ota}_sweep_high.txt", 3)
        if low[0, 0] != 0 or high[0, 0] != 0:
            raise ParamsError(f"the {ota} sweeps do not start at mid-scale")
        sweep = np.concatenate([low[::-1], high[1:]])
        table = gain_table(sweep[:, 1], sweep[:, 2])
        params[f"{ota}_vout_min_v"] = table["vout_min_v"]
        params[f"{ota}_vout_max_v"] = table["vout_max_v"]
        for k in range(GAIN_LEVELS):
            params[f"{ota}_gain_v{k}"] = table["levels"][k]
            params[f"{ota}_gain_a{k}"] = table["gains"][k]

    run_deck("ota1", folder, mode, environment, ["ota1_figures.txt", "ota1_noise.txt", "ota1_loop.txt"])
    figures = read_figures(folder / "ota1_figures.txt", ["beta", "loop_ugf_hz", "cs1_f", "ctop_f"])
    run_deck("ota2", folder, mode, environment, ["ota2_figures.txt"])
    params["ota2_loop_ugf_hz"] = read_figures(folder / "ota2_figures.txt", ["loop_ugf_hz"])["loop_ugf_hz"]

    beta = figures["beta"]
    if not 0 < beta < 1:
        raise ParamsError(f"beta = {beta} lies outside 0..1")
    params["cp1_f"] = params["ci1_f"] / beta - params["ci1_f"] - params["cs1_f"]
    if params["cp1_f"] < 0:
        raise ParamsError(f"beta = {beta} is larger than Ci1/(Ci1 + Cs1)")

    # Ctop is scaled to the netlist's Cs1 by the ratio of the .ac run, in
    # which both are measured at the corner's capacitor density.
    if not (figures["cs1_f"] > 0 and figures["ctop_f"] >= 0):
        raise ParamsError(f"cs1_f = {figures['cs1_f']:g} and ctop_f = {figures['ctop_f']:g} of the .ac run")
    params["ctop1_f"] = params["cs1_f"] * figures["ctop_f"] / figures["cs1_f"]
    if params["ctop1_f"] > params["cp1_f"]:
        raise ParamsError(f"Ctop = {params['ctop1_f']:.4g} F exceeds the summing node's {params['cp1_f']:.4g} F")
    params["ota1_loop_ugf_hz"] = figures["loop_ugf_hz"]
    log.append(f"beta = {beta:.6g}")
    log.append(f"ctop_over_cs1 = {figures['ctop_f'] / figures['cs1_f']:.6g}")

    table = noise_table(folder)
    noise = fit_noise(table, params["fs_hz"])
    if abs(noise["check_db"]) > FLICKER_CHECK_DB:
        raise ParamsError(f"the flicker fit misses the density by {noise['check_db']:+.2f} dB "
                          f"on the wider band of the check")
    params["ota1_white_v2_per_hz"] = noise["white"]
    params["ota1_flicker_v2"] = noise["flicker"]
    loop = read_columns(folder / "ota1_loop.txt", 3, header=False)
    params["ota1_nbw_hz"] = loop_noise_power(table, loop, params["fs_hz"]) / noise["white"]
    log.append(f"flicker_check_db = {noise['check_db']:.4g}")
    log.append(f"nbw_over_ugf = {params['ota1_nbw_hz'] / figures['loop_ugf_hz']:.6g}")

    run_deck("slew", folder, mode, environment, ["slew_step.txt"])
    step = read_columns(folder / "slew_step.txt", 3)
    t_step = read_deck_param(folder / "slew.sp", "tstep")
    params["ota1_slew_v_per_s"] = slew_rate(step[:, 0], step[:, 1], t_step)
    params["ota2_slew_v_per_s"] = slew_rate(step[:, 0], step[:, 2], t_step)


def noise_table(folder):
    """OTA1's input-referred density of a run as (Hz, V^2/Hz) rows."""
    density = read_columns(Path(folder) / "ota1_noise.txt", 2, header=False)
    return np.column_stack([density[:, 0], density[:, 1] ** 2])


def read_deck_param(deck, name):
    found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*({NUMBER})(n|u)?\s*$", Path(deck).read_text())
    if len(found) != 1:
        raise ParamsError(f"{deck}: no single numeric .param {name}")
    value, unit = found[0]
    return float(value) * {"": 1.0, "n": 1e-9, "u": 1e-6}[unit.lower()]


def characterise(mode, folder, environment=None):
    """Run the decks of one mode in folder and return its parameters."""
    if mode not in CLOCK_HZ:
        raise ParamsError(f"mode {mode!r} is neither h nor l")
    environment = dict(os.environ if environment is None else environment)
    # SPICE_USERINIT_DIR holds signoff's start-up file (one thread, the
    # kit's OSDI models), which ngspice reads where the run folder has none.
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SPICE_USERINIT_DIR"):
        if not environment.get(name):
            raise ParamsError(f"{name} is not set")
    if not (Path(environment["SPICE_USERINIT_DIR"]) / ".spiceinit").is_file():
        raise ParamsError(f"{environment['SPICE_USERINIT_DIR']} holds no .spiceinit")
    try:
        temperature = float(environment["SIGNOFF_TEMP"])
    except ValueError as error:
        raise ParamsError(f"SIGNOFF_TEMP = {environment['SIGNOFF_TEMP']!r} is not a number") from error

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cpu.txt").write_text("")
    (folder / ".spiceinit").unlink(missing_ok=True)
    log = []

    params = {"fs_hz": CLOCK_HZ[mode], "temp_c": temperature, "vref_v": VREF}
    params.update(netlist_capacitors(environment["SIGNOFF_NETLIST"]))

    if mode == "h":
        shared = shared_runs(folder, environment, log)
    else:
        source = folder.parent / "blocks_h" / "shared.txt"
        if source.exists():
            shared = read_shared(source)
            log.append(f"shared = {source}")
        else:
            shared = shared_runs(folder, environment, log)
        # The gaps of fc_clockgen are gate delays, so P2 gains the longer half period.
        shared["p2_width_s"] += (1 / CLOCK_HZ["l"] - 1 / CLOCK_HZ["h"]) / 2
    params.update(shared)
    if mode == "h":
        (folder / "shared.txt").write_text("".join(f"{name} = {shared[name]:.12g}\n" for name in SHARED))

    ota_runs(folder, mode, environment, params, log)
    check_params(params)
    (folder / "model_params.log").write_text("\n".join(log) + "\n")
    return params


def read_shared(path):
    values = read_figures(path, SHARED)
    return {name: values[name] for name in SHARED}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--mode", choices=sorted(CLOCK_HZ), required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ParamsError("SIGNOFF_DIR is not set")
        blocks = Path(folder) / f"blocks_{args.mode}"
        params = characterise(args.mode, blocks)
        write_params(params, args.out)
    except (ParamsError, OSError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
