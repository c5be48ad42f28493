#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sw_ron_post.py    worst mid-rail switch resistance over the sweep
# ------------------------------------------------------------------------------
"""Reads sw_ron_sweep.txt from the run folder and prints the largest
on-resistance of every mid-rail switch path over the swept voltage, the
voltage where it peaks, and the largest of them all, as name = number."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fc_measure as fm  # noqa: E402

PATHS = ["r1_input", "r1_top_cm", "r1_top_sum", "r1_reset",
         "r2_input", "r2_bottom_cm", "r2_dac_cm", "r2_top_cm", "r2_top_sum", "r2_reset"]
RESET_PATHS = ["r1_reset", "r2_reset"]
OP_PATHS = [path for path in PATHS if path not in RESET_PATHS]

# the sweep that the bench must cover
VOLT_FROM = 0.30
VOLT_TO   = 0.90
VOLT_STEP = 0.01
SLACK     = 1e-6


def figure_name(path):
    stage, _, rest = path.partition("_")
    return f"sc{stage[1:]}_{rest}"


def measure(folder):
    record = fm.load_record(os.path.join(folder, "sw_ron_sweep.txt"), ["volt"] + PATHS)
    volt = record["volt"]
    if volt[0] > VOLT_FROM + SLACK or volt[-1] < VOLT_TO - SLACK:
        raise fm.MeasureError(f"the sweep covers {volt[0]:.3f} to {volt[-1]:.3f} V, "
                              f"not {VOLT_FROM:.2f} to {VOLT_TO:.2f} V")
    if np.max(np.diff(volt)) > VOLT_STEP + SLACK:
        raise fm.MeasureError(f"the sweep steps by up to {np.max(np.diff(volt)):.3f} V")

    # A failed operating point leaves the previous plot in place, and every
    # path that it measures then repeats the last row exactly.
    for group in (OP_PATHS, RESET_PATHS):
        same = np.all([np.diff(record[path]) == 0 for path in group], axis=0)
        if np.any(same):
            raise fm.MeasureError(f"{', '.join(group)} repeat the row below "
                                  f"{volt[np.argmax(same) + 1]:.3f} V, so an operating point did not run")

    figures = {}
    worst = None
    for path in PATHS:
        ron = record[path]
        if np.any(ron <= 0):
            raise fm.MeasureError(f"{path} carried no current at {volt[np.argmin(ron)]:.3f} V")
        peak = int(np.argmax(ron))
        name = figure_name(path)
        figures[f"ron_ohm_{name}"] = ron[peak]
        figures[f"ron_volt_{name}"] = volt[peak]
        if worst is None or ron[peak] > worst[1]:
            worst = (name, ron[peak], volt[peak])

    figures["ron_max_ohm"] = worst[1]
    figures["ron_max_volt"] = worst[2]
    print(f"sw_ron_post: largest on-resistance {worst[1]:.1f} ohm in {worst[0]} at {worst[2]:.2f} V")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    return fm.print_figures("sw_ron_post", lambda: measure(args.folder))


if __name__ == "__main__":
    sys.exit(main())
