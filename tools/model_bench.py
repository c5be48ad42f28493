#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_bench.py    SNDR, dynamic range and noise of the model
# ------------------------------------------------------------------------------
"""Command bench of the real-number model at one corner or mismatch sample.

The blocks are simulated first (tools/model_params.py), at the corner and
sample that signoff sets, and their parameters feed the SystemVerilog model
(build/model/fc_model). Every SNDR takes 16 x 16384 clocks, decimated by 16
with a sinc^3 filter, and a 16384-point Blackman-Harris FFT
(tools/fc_spectrum.py). A mismatch sample runs mode H at -6 dBFS alone.
"""

import argparse
import math
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fc_spectrum as spectrum  # noqa: E402
import model_params as mp  # noqa: E402

MODEL = os.path.join("build", "model", "fc_model")
POINTS = 16384
DECIMATION = 16

# sinc^3 start-up and one clock of logic latency, dropped by fc_spectrum
SPARE_CLOCKS = 64
CLOCKS = POINTS * DECIMATION + SPARE_CLOCKS

LEVEL_DBFS = -6.0
NOISE_SEED = 1

# The circuit noise comes from these seeds at one and two times the noise
# level (noise_power). One seed alone scattered the figure by about 0.3 dB.
NOISE_SEEDS = (1, 2, 3, 4)

# level sweep for the dynamic range, mode H, with the -6 dBFS run added
SWEEP_DBFS = (-100.0, -80.0, -60.0, -40.0, -20.0, -10.0, -3.0, -1.0, -0.5, 0.0)

# Both tones lie on a bin of the decimated FFT (fs / (16 x 16384)), so that
# the window's leakage stays out of the figures: bin 128 at 1 kHz in mode H,
# bin 205 at 100.0977 Hz in mode L.
MODES = {
    "h": {"tone_hz": 128 * 2.048e6 / (POINTS * DECIMATION), "band_hz": 8e3},
    "l": {"tone_hz": 205 * 128e3 / (POINTS * DECIMATION), "band_hz": 500.0},
}


class BenchError(Exception):
    pass


# ==============================================================================
# Model runs
# ==============================================================================

def run_model(params_path, codes_path, clocks, noise, seed=NOISE_SEED, amplitude_dbfs=None,
              freq_hz=None, input_dc=None, states_path=None, program=MODEL, input_clocks=None,
              noise_scale=1.0):
    """Run the model once and return its code stream."""
    if not os.path.isfile(program):
        raise BenchError(f"{program} is missing; run make model")
    arguments = [program, f"+params={params_path}", f"+clocks={clocks}", f"+noise={int(noise)}",
                 f"+seed={seed}", f"+codes={codes_path}"]
    if noise_scale != 1.0:
        arguments.append(f"+noise_scale={noise_scale:.12g}")
    if input_dc is not None:
        arguments.append(f"+input_dc={input_dc:.12g}")
    else:
        arguments += [f"+amplitude_dbfs={amplitude_dbfs:.6g}", f"+freq_hz={freq_hz:.12g}"]
    if states_path:
        arguments.append(f"+states={states_path}")
    if input_clocks is not None:
        arguments.append(f"+input_clocks={int(input_clocks)}")
    run = subprocess.run(arguments, capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError(f"the model failed ({run.returncode}): {(run.stderr or run.stdout).strip()[:400]}")
    try:
        return spectrum.read_codes(codes_path, clocks)
    except spectrum.SpectrumError as error:
        raise BenchError(f"model codes: {error}") from error


def signed_tag(value, decimals=1):
    """A signed number as part of a file name: -0.5 gives m0p5."""
    return f"{value:+.{decimals}f}".replace("+", "p").replace("-", "m").replace(".", "p")


def tone_run(folder, params_path, params, mode, level_dbfs, noise, tag, seed=NOISE_SEED, noise_scale=1.0):
    """Spectrum figures of one tone run."""
    settings = MODES[mode]
    codes = run_model(params_path, os.path.join(folder, f"codes_{tag}.txt"), CLOCKS, noise, seed=seed,
                      amplitude_dbfs=level_dbfs, freq_hz=settings["tone_hz"], noise_scale=noise_scale)
    try:
        return spectrum.spectrum_figures(codes, params["fs_hz"], settings["tone_hz"], settings["band_hz"],
                                   points=POINTS, factor=DECIMATION)
    except spectrum.SpectrumError as error:
        raise BenchError(f"spectrum of {tag}: {error}") from error


# ==============================================================================
# Figures
# ==============================================================================

def e1_weight(params):
    """Stage 2's weight on V1 against its weight on Y2, c_v = e1_match x interstage gain."""
    return -params["s2_kv"] * params["s1_kd_v"] / params["s2_kf_v"]


def characterise(folder, mode):
    path = os.path.join(folder, f"params_{mode}.txt")
    run = subprocess.run([sys.executable, os.path.join("tools", "model_params.py"), "--mode", mode,
                          "--out", path], capture_output=True, text=True)
    with open(os.path.join(folder, f"model_params_{mode}.log"), "w") as log:
        log.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"block runs for mode {mode.upper()} failed: {run.stderr.strip()[-400:]}")
    return path, mp.read_params(path)


def environment_value(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def noise_power(single, doubled):
    """Circuit noise power from runs with every noise source at one and two times its level.

    The in-band error is Q + N at one time and Q + 4 N at two, where Q is the
    quantization error as the noise dithers it. A run without noise leaves Q
    tonal and differs from the dithered Q by about as much as N itself.
    """
    if not single or len(single) != len(doubled):
        raise BenchError("the noise runs at one and two times their level must pair up")
    return (float(np.mean(doubled)) - float(np.mean(single))) / 3.0


def noise_figures(folder, mode, params_path, params, noisy):
    """Model's in-band circuit noise against the .noise-based estimate over the same band."""
    clean = tone_run(folder, params_path, params, mode, LEVEL_DBFS, False, f"{mode}_clean")
    powers = [noisy["error_power_fs2"]] + [
        tone_run(folder, params_path, params, mode, LEVEL_DBFS, True, f"{mode}_m6_seed{seed}", seed)["error_power_fs2"]
        for seed in NOISE_SEEDS if seed != NOISE_SEED]
    doubled = [
        tone_run(folder, params_path, params, mode, LEVEL_DBFS, True, f"{mode}_m6_seed{seed}_x2", seed,
                 noise_scale=2.0)["error_power_fs2"]
        for seed in NOISE_SEEDS]
    measured = noise_power(powers, doubled) * params["vref_v"] ** 2
    try:
        temperature = float(environment_value("SIGNOFF_TEMP"))
    except ValueError as error:
        raise BenchError(f"SIGNOFF_TEMP is not a number: {error}") from error
    estimate = mp.noise_estimate_v2(os.path.join(folder, f"blocks_{mode}"), environment_value("SIGNOFF_NETLIST"),
                                    temperature, params["fs_hz"], noisy["band_low_hz"], noisy["band_high_hz"])
    if estimate <= 0:
        raise BenchError(f"the noise estimate of mode {mode.upper()} is not positive")
    if measured <= 0:
        # Where another error swamps the circuit noise (a planted ratio fault
        # leaks E1 far above it) the difference is not resolved. Its figures
        # are printed as nan, which fails their rows, and the SNDR figures of
        # the same runs stand.
        print(f"model_bench: mode {mode.upper()}: the runs at twice the noise have no more in-band "
              "error than those at its level, so the circuit noise is not resolved", file=sys.stderr)
        measured = math.nan
    return {
        f"sndr_{mode}_clean_db": clean["sndr_db"],
        f"circuit_noise_{mode}_uv": 1e6 * math.sqrt(measured),
        f"noise_estimate_{mode}_uv": 1e6 * math.sqrt(estimate),
        f"noise_{mode}_diff_db": 10 * math.log10(measured / estimate),
    }


def mode_figures(folder, mode, params_path, params):
    noisy = tone_run(folder, params_path, params, mode, LEVEL_DBFS, True, f"{mode}_m6")
    figures = {f"sndr_{mode}_db": noisy["sndr_db"], f"signal_{mode}_dbfs": noisy["signal_dbfs"]}
    figures.update(noise_figures(folder, mode, params_path, params, noisy))
    return figures, noisy


def sweep_figures(folder, params_path, params, at_m6):
    levels, sndr = [LEVEL_DBFS], [at_m6["sndr_db"]]
    for level in SWEEP_DBFS:
        tag = f"h_{signed_tag(level)}"
        levels.append(level)
        sndr.append(tone_run(folder, params_path, params, "h", level, True, tag)["sndr_db"])
    with open(os.path.join(folder, "sweep_h.txt"), "w") as handle:
        handle.write("level_dbfs sndr_db\n")
        handle.writelines(f"{level:g} {value:.3f}\n" for level, value in sorted(zip(levels, sndr)))
    figures = {"dr_h_db": spectrum.dynamic_range_db(levels, sndr), "sndr_h_peak_db": max(sndr)}
    figures["sndr_h_0dbfs_db"] = sndr[levels.index(0.0, 1)]
    return figures


def measure(folder, sample):
    params_path, params = characterise(folder, "h")
    figures, at_m6 = mode_figures(folder, "h", params_path, params)
    figures["c_v"] = e1_weight(params)
    figures["cmp1_offset_mv"] = 1e3 * params["cmp1_offset_v"]
    if sample:
        return figures
    figures.update(sweep_figures(folder, params_path, params, at_m6))
    params_path_l, params_l = characterise(folder, "l")
    figures.update(mode_figures(folder, "l", params_path_l, params_l)[0])
    return figures


def format_figures(figures):
    """name = value lines; a figure that is not finite is printed as nan, which fails its row."""
    lines = []
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"model_bench: {name} is not finite", file=sys.stderr)
            lines.append(f"{name} = nan")
        else:
            lines.append(f"{name} = {value:.6g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=__doc__.splitlines()[0],
        epilog="signoff runs it as the model bench and sets SIGNOFF_DIR (the run folder), "
               "SIGNOFF_HEADER, SIGNOFF_NETLIST, the corner and SIGNOFF_SEED for a mismatch sample.")
    parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder or not os.path.isdir(folder):
        print("model_bench: SIGNOFF_DIR must name the run folder; signoff sets it", file=sys.stderr)
        return 1
    sample = bool(os.environ.get("SIGNOFF_SEED", ""))
    try:
        lines = format_figures(measure(folder, sample))
    except (BenchError, mp.ParamsError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
