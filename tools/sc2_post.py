#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sc2_post.py    stage-2 weights fitted from a short transient
# ------------------------------------------------------------------------------
"""Reads sc2_samples.txt and sc2_info.txt from the run folder, fits each
clock's step of V2 to V1, Y1, Y2 and V2, and prints the weights and the
interstage gain ratio as name = number."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fc_measure as fm  # noqa: E402
import mod_post  # noqa: E402

COLUMNS = ["time", "clock", "reset", "v1", "v2", "dec1", "dec2"]
INFO = ["vdd_pin", "vref_diff"]

# offset, V1, Y1, Y2 and V2 leakage, and one clock to spare
MIN_CLOCKS = 6


def fit_weights(v1, v2, y1, y2):
    """Weights of dV2[n] = k0 + kv V1[n] + ky Y1[n] + kf Y2[n] + l2 V2[n]."""
    v1, v2 = np.asarray(v1, float), np.asarray(v2, float)
    y1, y2 = np.asarray(y1, float), np.asarray(y2, float)
    if not (len(v1) == len(v2) == len(y1) == len(y2)):
        raise fm.MeasureError("stage samples of unequal length")
    if len(v1) - 1 < MIN_CLOCKS:
        raise fm.MeasureError(f"{len(v1) - 1} steps of V2, fewer than {MIN_CLOCKS}")
    if not (set(np.unique(y1)) <= {-1.0, 1.0} and set(np.unique(y2)) <= {-1.0, 1.0}):
        raise fm.MeasureError("decisions must be +1 or -1")
    ones = np.ones(len(v1) - 1)
    (_, kv, ky, kf, l2), rms = fm.least_squares(
        [ones, v1[:-1], y1[:-1], y2[:-1], v2[:-1]], np.diff(v2))
    if kf == 0:
        raise fm.MeasureError("the Y2 weight is exactly zero")
    return {"kv": kv, "ky": ky, "kf": kf, "l2": l2, "rms": rms}


def measure(folder):
    record = fm.load_record(os.path.join(folder, "sc2_samples.txt"), COLUMNS)
    info = mod_post.read_info(os.path.join(folder, "sc2_info.txt"), INFO)
    time, high = record["time"], info["vdd_pin"]
    half = high / 2

    release, falling, period = fm.clock_timing(time, record["reset"], record["clock"], half, 2)

    # V1 and V2 at the end of each P1 after the release, decisions in P2
    strobes = falling[(falling > release) & (falling + period / 4 < time[-1])]
    v1 = fm.sample(time, record["v1"], strobes - period / 32)
    v2 = fm.sample(time, record["v2"], strobes - period / 32)
    y1 = 2 * fm.logic_level(fm.sample(time, record["dec1"], strobes + period / 4), high) - 1
    y2 = 2 * fm.logic_level(fm.sample(time, record["dec2"], strobes + period / 4), high) - 1
    fit = fit_weights(v1, v2, y1, y2)

    ratio = -fit["ky"] / fit["kf"]
    return {
        "weight_v1": fit["kv"],
        "weight_y1_mv": 1e3 * fit["ky"],
        "weight_y2_mv": 1e3 * fit["kf"],
        "leak_v2": fit["l2"],
        "c2v_over_c2y": -fit["kv"] * info["vref_diff"] / fit["ky"],
        "gain_ratio": ratio,
        "eps_pct": 100 * (ratio - 1),
        "fit_rms_uv": 1e6 * fit["rms"],
        "clocks": len(strobes) - 1,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    return fm.print_figures("sc2_post", lambda: measure(args.folder))


if __name__ == "__main__":
    sys.exit(main())
