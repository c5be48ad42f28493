#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise_transient.py    OTA1 white noise through an integrator transient
# ------------------------------------------------------------------------------
"""Command bench of signoff/noise_transient, run by make noise_transient and
not in CI.

The P2 loop's .noise and loop-gain runs (benches/noise_h.sp) give OTA1's white
density S_w and T(f). A PWL source drawn from a fixed seed, with density
SCALE S_w, then sits at OTA1's input in a transient of integrator 1
(benches/noise_transient.sp). Each clock's step of V1, fitted free of its
deterministic part, carries a1 (1 + Ctop/Cs1) times the noise that P2 left
on Cs1. Its variance is compared with int S_pwl |T/(1 + T)|^2 df, the
loop integral of the noise estimate, and with int S_pwl |H|^2 df, H the
.ac transfer from OTA1's input to the top plates of Cs1 in P2.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fc_measure as fm  # noqa: E402
import noise_post  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FS_HZ = 2.048e6
SEED = 20261
CLOCKS = 200

# The PWL holds a new normal sample every STEP_S and is linear between them,
# so its one-sided density is 2 sigma^2 STEP_S sinc^4(f STEP_S). SCALE lifts
# it above the simulator's own error while OTA1 stays linear (about 2 mV rms).
STEP_S = 4e-9
SCALE = 400.0

COLUMNS = ["time", "clock", "reset", "phase2", "v1", "vsum", "dec1", "supply"]


class TransientError(Exception):
    pass


# ==============================================================================
# Decks
# ==============================================================================

def deck_text(path, environment, replacements=()):
    text = Path(path).read_text()
    for name, value in (("$SIGNOFF_HEADER", environment["SIGNOFF_HEADER"]),
                        ("$SIGNOFF_NETLIST", environment["SIGNOFF_NETLIST"]), ("$ROOT", str(ROOT))):
        text = text.replace(name, value)
    for pattern, value in replacements:
        text, count = re.subn(pattern, value, text, flags=re.M)
        if count != 1:
            raise TransientError(f"{path}: no single line matches {pattern!r}")
    return text


def run_deck(folder, name, text, outputs):
    (folder / f"{name}.sp").write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    with open(folder / f"{name}.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        raise TransientError(f"{name}.sp: ngspice exited with {run.returncode}, see {folder / name}.log")
    for output in outputs:
        if not (folder / output).exists():
            raise TransientError(f"{name}.sp wrote no {output}")


# ==============================================================================
# Noise source
# ==============================================================================

def pwl_samples(sigma, count, seed=SEED):
    return np.random.default_rng(seed).normal(0.0, sigma, count)


def pwl_density(white, frequency):
    """One-sided density of the PWL whose samples carry SCALE times white."""
    return SCALE * white * np.sinc(frequency * STEP_S) ** 4


def write_pwl(path, samples):
    lines = ["VNOISE inp sump pwl("]
    lines += [f"+ {k * STEP_S:.6e} {value:.6e}" for k, value in enumerate(samples)]
    lines.append("+ )")
    Path(path).write_text("\n".join(lines) + "\n")


def transfer_power(transfer, frequency):
    """|H|^2 of a (frequency, complex H) run, interpolated log-log."""
    for (f1, h1), (f2, h2) in zip(transfer, transfer[1:]):
        if f1 <= frequency <= f2:
            p1, p2 = max(abs(h1) ** 2, 1e-300), max(abs(h2) ** 2, 1e-300)
            return p1 * (frequency / f1) ** (math.log(p2 / p1) / math.log(f2 / f1))
    raise TransientError(f"{frequency:g} Hz lies outside the transfer run")


def predicted_power(white, loop, closed=True):
    """int S_pwl |H|^2 df from 0 to the end of the run, H flat below its start.

    H is T/(1 + T) of the loop run, or with closed False the run's own
    transfer from OTA1's input to the top plates.
    """
    low, high = loop[0][0], loop[-1][0]
    grid = np.logspace(math.log10(low), math.log10(high), 4001)
    power = noise_post.closed_loop_power if closed else transfer_power
    closed = np.array([power(loop, f) for f in grid])
    values = pwl_density(white, grid) * closed
    lowest = pwl_density(white, np.linspace(0, low, 101))
    below = float(np.trapezoid(lowest, np.linspace(0, low, 101)))
    return below + float(np.trapezoid(values * grid, np.log(grid)))


# ==============================================================================
# Record
# ==============================================================================

def clock_averages(record, window=(0.15, 0.45)):
    """V1, the summing-node voltage and Y1 of each clock after the release.

    V1 and the summing node are averaged over a window of P1, given as shares
    of the period before CLK falls, and Y1 is read in P2.
    """
    time = record["time"]
    high = float(np.median(record["supply"]))
    half = high / 2
    release, falling, period = fm.clock_timing(time, record["reset"], record["clock"], half, 3)
    strobes = falling[(falling > release + period / 2) & (falling + period / 4 < time[-1])]
    v1, vsum = [], []
    for strobe in strobes:
        grid = np.linspace(strobe - window[1] * period, strobe - window[0] * period, 64)
        v1.append(float(np.mean(fm.sample(time, record["v1"], grid))))
        vsum.append(float(np.mean(fm.sample(time, record["vsum"], grid))))
    y1 = 2 * fm.logic_level(fm.sample(time, record["dec1"], strobes + period / 4), high) - 1
    return np.array(v1), np.array(vsum), np.array(y1, float)


def step_noise(v1, vsum, y1):
    """Residual of dV1 = k0 + kd Y1 + c1 vsum[n + 1] + c0 vsum[n], and kd.

    The summing node terms take out what the node's never-reset charge adds to
    V1 without accumulating. V1 alternates with Y1, so its leak is left to k0
    and kd. The residual variance is corrected for the four fitted terms.
    """
    if not len(v1) == len(vsum) == len(y1):
        raise fm.MeasureError("samples of unequal length")
    if len(v1) < 30:
        raise fm.MeasureError(f"{len(v1)} clocks, fewer than 30")
    if not set(np.unique(y1)) <= {-1.0, 1.0}:
        raise fm.MeasureError("decisions must be +1 or -1")
    count = len(v1) - 1
    columns = [np.ones(count), y1[:-1], vsum[1:], vsum[:-1]]
    solution, rms = fm.least_squares(columns, np.diff(v1))
    variance = rms ** 2 * count / (count - len(columns))
    return variance, float(solution[1])


# ==============================================================================
# Run
# ==============================================================================

def measure(folder, environment, clocks=CLOCKS):
    folder = Path(folder)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not environment.get(name):
            raise TransientError(f"{name} is not set")

    # P2 loop and OTA1 density at the corner
    loop_deck = ".include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n" + \
        (ROOT / "benches" / "noise_h.sp").read_text().split("\n", 1)[1]
    (folder / "noise_h_body.sp").write_text("OTA1 noise and P2 loop\n" + loop_deck)
    run_deck(folder, "noise_h", deck_text(folder / "noise_h_body.sp", environment),
             ["noise_psd.txt", "noise_loop.txt", "noise_top.txt"])
    density = noise_post.read_density(folder / "noise_psd.txt")
    loop = noise_post.read_loop(folder / "noise_loop.txt")
    top_transfer = noise_post.read_loop(folder / "noise_top.txt")
    white = noise_post.power_at(density, FS_HZ / 2)
    top = noise_post.read_measure(folder / "noise_h.log", "ctop_f")
    sampling = noise_post.read_measure(folder / "noise_h.log", "cs1_f")
    referral = 1 + top / sampling

    # seeded PWL over the whole transient
    tstop = 20e-9 + (3 + clocks + 1) / FS_HZ
    sigma = math.sqrt(SCALE * white / (2 * STEP_S))
    write_pwl(folder / "noise_pwl.inc", pwl_samples(sigma, int(tstop / STEP_S) + 2))
    text = deck_text(ROOT / "benches" / "noise_transient.sp", environment,
                     [(r"^\.param nclocks = \d+$", f".param nclocks = {clocks}")])
    run_deck(folder, "noise_transient", text, ["noise_transient.txt"])

    record = fm.load_record(folder / "noise_transient.txt", COLUMNS)
    v1, vsum, y1 = clock_averages(record)
    variance, kd = step_noise(v1, vsum, y1)
    vref = 0.6
    a1 = -kd / vref
    measured = variance / (a1 * referral) ** 2
    predicted = predicted_power(white, loop)
    predicted_top = predicted_power(white, top_transfer, closed=False)
    return {
        "clocks": len(v1) - 1,
        "white_v2_per_hz": white,
        "pwl_sigma_mv": 1e3 * sigma,
        "a1": a1,
        "referral": referral,
        "step_noise_uv": 1e6 * math.sqrt(variance),
        "sampled_v2": measured,
        "predicted_v2": predicted,
        "ratio_db": 10 * math.log10(measured / predicted),
        "predicted_top_v2": predicted_top,
        "ratio_top_db": 10 * math.log10(measured / predicted_top),
        "nbw_pwl_hz": predicted / (SCALE * white),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--clocks", type=int, default=CLOCKS)
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("noise_transient: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        return fm.print_figures("noise_transient", lambda: measure(folder, dict(os.environ), args.clocks))
    except (TransientError, noise_post.PostError) as error:
        print(f"noise_transient: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
