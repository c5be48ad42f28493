#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# int1_offset_post.py    integrator 1 step for an offset at OTA1
# ------------------------------------------------------------------------------
"""Reads offset_plus.txt and offset_minus.txt from the run folder, fits
every clock's step of V1 in both runs at once, measures Cs1 and its
top-plate parasitic Ctop at the same corner (benches/top_plate.sp), and
prints as name = number the input weight a1, the step that the offset adds,
that step over 2 a1 mV, and that step over 2 a1 (1 + Ctop/Cs1) mV."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fc_measure as fm  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ["time", "clock", "reset", "phase2", "phase2d", "vin", "v1", "dec1", "supply"]
RUNS = (("offset_plus.txt", 1.0), ("offset_minus.txt", -1.0))
OFFSET_V = 1e-3

# offset, input, decision, leak, and two clocks to spare
MIN_CLOCKS = 6


def clock_samples(record):
    """V1 and the input at the end of each P1 after the release, Y1 in P2."""
    time = record["time"]
    high = float(np.median(record["supply"]))
    half = high / 2
    release, falling, period = fm.clock_timing(time, record["reset"], record["clock"], half, 3)
    strobes = falling[(falling > release) & (falling + period / 4 < time[-1])]
    held = strobes - period / 32
    v1 = fm.sample(time, record["v1"], held)
    vin = fm.sample(time, record["vin"], held)
    y1 = 2 * fm.logic_level(fm.sample(time, record["dec1"], strobes + period / 4), high) - 1
    return vin, v1, y1


def fit_offset(runs):
    """a1 and the offset's step from dV1 = k0 + a1 vin + kd Y1 + l V1 + g s.

    runs holds (vin, v1, y1, s) for each run, with s the sign of its offset.
    """
    columns, target = [[] for _ in range(5)], []
    for vin, v1, y1, sign in runs:
        vin, v1, y1 = (np.asarray(x, float) for x in (vin, v1, y1))
        if not len(vin) == len(v1) == len(y1):
            raise fm.MeasureError("samples of unequal length")
        if len(v1) - 1 < MIN_CLOCKS:
            raise fm.MeasureError(f"{len(v1) - 1} steps of V1, fewer than {MIN_CLOCKS}")
        if not set(np.unique(y1)) <= {-1.0, 1.0}:
            raise fm.MeasureError("decisions must be +1 or -1")
        count = len(v1) - 1
        for column, values in zip(columns, (np.ones(count), vin[:-1], y1[:-1], v1[:-1],
                                            np.full(count, sign))):
            column.extend(values)
        target.extend(np.diff(v1))
    signs = set(np.unique(columns[4]))
    if signs != {-1.0, 1.0}:
        raise fm.MeasureError("the runs need both signs of the offset")
    (k0, a1, kd, leak, step), rms = fm.least_squares([np.asarray(c) for c in columns],
                                                     np.asarray(target))
    if a1 <= 0:
        raise fm.MeasureError(f"the input weight a1 = {a1:.4g} is not positive")
    return {"a1": a1, "kd_v": kd, "leak": leak, "offset_step_uv": 1e6 * 2 * step,
            "offset_ratio": step / (a1 * OFFSET_V), "fit_rms_uv": 1e6 * rms}


def header_path(folder, environment):
    """The corner's header file; signoff writes none for a deck, so it is then cut from run.sp."""
    header = Path(environment["SIGNOFF_HEADER"])
    if header.is_file():
        return str(header)
    deck = Path(folder) / "run.sp"
    try:
        lines = deck.read_text().splitlines()
    except OSError as error:
        raise fm.MeasureError(f"no header at {header} and no deck to take it from: {error}") from error
    netlist = Path(environment["SIGNOFF_NETLIST"]).name
    ends = [number for number, line in enumerate(lines)
            if re.match(rf"(?i)^\.include\s+\S*{re.escape(netlist)}\s*$", line)]
    if not ends or not any(line.lower().startswith(".lib") for line in lines[:ends[0]]):
        raise fm.MeasureError(f"{deck}: no corner header ahead of the netlist")
    written = Path(folder) / "top_plate_header.spice"
    written.write_text("\n".join(lines[1:ends[0]]) + "\n")
    return str(written)


def top_plate(folder, environment):
    """Cs1 and Ctop in farads from a run of benches/top_plate.sp in folder."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not environment.get(name):
            raise fm.MeasureError(f"{name} is not set")
    text = (ROOT / "benches" / "top_plate.sp").read_text()
    for name, value in (("$SIGNOFF_HEADER", header_path(folder, environment)),
                        ("$SIGNOFF_NETLIST", environment["SIGNOFF_NETLIST"]), ("$ROOT", str(ROOT))):
        text = text.replace(name, value)
    deck = Path(folder) / "top_plate.sp"
    deck.write_text(text)
    output = Path(folder) / "top_plate.txt"
    output.unlink(missing_ok=True)
    with open(Path(folder) / "top_plate.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                             stdout=log, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        raise fm.MeasureError(f"top_plate.sp: ngspice exited with {run.returncode}")
    return read_top_plate(output)


def read_top_plate(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise fm.MeasureError(f"cannot read {path}: {error}") from error
    values = {}
    for name in ("cs1_f", "ctop_f"):
        found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", text)
        try:
            values[name] = float(found[-1])
        except (IndexError, ValueError):
            raise fm.MeasureError(f"{path}: no number for {name}") from None
    if not (values["cs1_f"] > 0 and values["ctop_f"] >= 0) or values["ctop_f"] > values["cs1_f"]:
        raise fm.MeasureError(f"{path}: Cs1 = {values['cs1_f']:g} F and Ctop = {values['ctop_f']:g} F")
    return values


def with_top_plate(figures, capacitors):
    referral = 1 + capacitors["ctop_f"] / capacitors["cs1_f"]
    figures = dict(figures)
    figures["ctop_ff"] = 1e15 * capacitors["ctop_f"]
    figures["referral"] = referral
    figures["offset_ratio_top"] = figures["offset_ratio"] / referral
    return figures


def measure(folder, environment=None):
    runs = []
    for name, sign in RUNS:
        record = fm.load_record(os.path.join(folder, name), COLUMNS)
        runs.append((*clock_samples(record), sign))
    if len(runs[0][0]) != len(runs[1][0]):
        raise fm.MeasureError("the two runs have different numbers of clocks")
    if np.max(np.abs(np.asarray(runs[0][0]) - np.asarray(runs[1][0]))) > 1e-3:
        raise fm.MeasureError("the two runs do not see the same input")
    figures = fit_offset(runs)
    environment = dict(os.environ if environment is None else environment)
    return with_top_plate(figures, top_plate(folder, environment))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("int1_offset_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    return fm.print_figures("int1_offset_post", lambda: measure(folder))


if __name__ == "__main__":
    sys.exit(main())
