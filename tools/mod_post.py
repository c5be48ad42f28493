#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mod_post.py    DC conversion figures of a modulator transient
# ------------------------------------------------------------------------------
"""Reads mod_samples.txt and mod_info.txt from the run folder and prints the
figures of the whole-modulator benches as name = number. The DC figures take
the codes that fc_cancel produced in the loop. An Icarus replay of fc_cancel
on the recorded decisions and the cancellation algebra check those codes."""

import argparse
import os
import subprocess
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fc_measure as fm  # noqa: E402

COLUMNS = ["time", "clock", "reset", "v1", "v2", "dec1", "dec2", "bit0", "bit1", "bit2"]
REPLAY = os.path.join("build", "cosim", "fc_cancel_replay.vvp")
INFO = ["vdd_pin", "vin_diff", "vref_diff"]

# fc_cancel captures the decision of the last strobe before each rising edge,
# and the code after that edge is Y1 of the strobe before it minus its Y2 step.
LOGIC_LAG = 1

# Each fitted figure must come from at least this many clocks after reset
MIN_FIT_CLOCKS = 200


def read_info(path, required=INFO):
    values = {}
    try:
        with open(path) as handle:
            for line in handle:
                if not line.strip():
                    continue
                name, equals, value = line.partition("=")
                if not equals:
                    raise fm.MeasureError(f"{path}: unreadable line {line.strip()!r}")
                values[name.strip().lower()] = float(value)
    except OSError as error:
        raise fm.MeasureError(f"cannot read {path}: {error}") from error
    except ValueError as error:
        raise fm.MeasureError(f"{path}: {error}") from error
    for name in required:
        if name not in values:
            raise fm.MeasureError(f"{path} has no {name}")
    return values


def loop_codes(time, record, at, high):
    """Codes of fc_cancel in the loop, from its three output bits in two's complement."""
    bits = [fm.logic_level(fm.sample(time, record[f"bit{index}"], at), high) for index in range(3)]
    return fm.check_codes(bits[0] + 2 * bits[1] - 4 * bits[2])


def replay_vvp(levels, program=REPLAY):
    """Codes of fc_cancel after each rising edge, from rows of (rst_n, y1, y2)."""
    if not os.path.isfile(program):
        raise fm.MeasureError(f"{program} is missing; run make cosim")
    with tempfile.TemporaryDirectory() as scratch:
        decisions = os.path.join(scratch, "decisions.txt")
        codes = os.path.join(scratch, "codes.txt")
        with open(decisions, "w") as handle:
            handle.writelines(f"{reset} {y1} {y2}\n" for reset, y1, y2 in levels)
        run = subprocess.run(["vvp", "-n", program, f"+decisions={decisions}", f"+codes={codes}"],
                             capture_output=True, text=True)
        if run.returncode != 0 or "replayed" not in run.stdout:
            raise fm.MeasureError(f"replay of fc_cancel failed: {run.stdout}{run.stderr}".strip())
        try:
            with open(codes) as handle:
                values = [int(line) for line in handle if line.strip()]
        except ValueError as error:
            raise fm.MeasureError(f"replay wrote a code that is not a number: {error}") from error
    if len(values) != len(levels):
        raise fm.MeasureError(f"replay gave {len(values)} codes for {len(levels)} edges")
    return np.array(values)


def measure(folder, replay=replay_vvp):
    record = fm.load_record(os.path.join(folder, "mod_samples.txt"), COLUMNS)
    info = read_info(os.path.join(folder, "mod_info.txt"))
    time, high = record["time"], info["vdd_pin"]
    half = high / 2

    releases = fm.crossings(time, record["reset"], half, rising=False)
    if len(releases) != 1:
        raise fm.MeasureError(f"RST falls {len(releases)} times, not once")
    release = releases[0]
    rising = fm.crossings(time, record["clock"], half, rising=True)
    falling = fm.crossings(time, record["clock"], half, rising=False)
    if len(rising) < 8:
        raise fm.MeasureError("too few clock edges")
    period = float(np.median(np.diff(rising)))

    # replay of fc_cancel on the decisions as they stood before each rising edge
    clocked = rising[rising - period / 8 > time[0]]
    before = clocked - period / 8
    levels = np.column_stack([
        1 - fm.logic_level(fm.sample(time, record["reset"], before), high),
        fm.logic_level(fm.sample(time, record["dec1"], before), high),
        fm.logic_level(fm.sample(time, record["dec2"], before), high)])
    replayed = replay([tuple(row) for row in levels])

    # codes after the first rising edge that follows the release
    after = np.nonzero(clocked > release)[0]
    if len(after) < fm.WINDOW:
        raise fm.MeasureError(f"only {len(after)} rising edges after reset")
    edges = clocked[after[:fm.WINDOW]]
    codes = loop_codes(time, record, edges + period / 2, high)
    replayed = fm.check_codes(replayed[after[:fm.WINDOW]])

    # stage samples at each strobe after the release
    strobes = falling[(falling > release) & (falling + period / 4 < time[-1])]
    if len(strobes) < MIN_FIT_CLOCKS:
        raise fm.MeasureError(f"only {len(strobes)} strobes after reset")
    v1 = fm.sample(time, record["v1"], strobes - period / 32)
    v2 = fm.sample(time, record["v2"], strobes - period / 32)
    y1 = 2 * fm.logic_level(fm.sample(time, record["dec1"], strobes + period / 4), high) - 1
    y2 = 2 * fm.logic_level(fm.sample(time, record["dec2"], strobes + period / 4), high) - 1
    fit = fm.fit_stages(v1, v2, y1, y2)

    # codes in the loop against the replay and the algebra on the same decisions
    expected = fm.cancel(y1, y2)
    decided = np.searchsorted(strobes, edges) - 1 - LOGIC_LAG
    usable = (decided >= 0) & (decided < len(expected))
    if usable.sum() < fm.WINDOW // 2:
        raise fm.MeasureError("too few codes line up with the strobes")
    off_replay = codes != replayed
    off_algebra = np.zeros(fm.WINDOW, dtype=bool)
    off_algebra[usable] = codes[usable] != expected[decided[usable]]

    x = info["vin_diff"] / info["vref_diff"]
    weighted = fm.weighted_mean(codes)
    plain = fm.plain_mean(codes)
    figures = {
        "input_fs": x,
        "mean_weighted_fs": weighted,
        "mean_plain_fs": plain,
        "error_pct": 100 * abs(weighted - x),
        "error_plain_pct": 100 * abs(plain - x),
        "code_mismatches": int(np.sum(off_replay | off_algebra)),
        "replay_mismatches": int(np.sum(off_replay)),
        "algebra_mismatches": int(np.sum(off_algebra)),
        "a1_fit": -fit["kd"] / info["vref_diff"],
    }
    for name in ("kd", "kv", "ky", "kf", "interstage_gain", "e1_match", "y2_follow_pct",
                 "fit1_rms_mv", "fit2_rms_mv"):
        figures[name] = fit[name]
    figures["fit_clocks"] = len(strobes)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mode", choices=["h", "l"], required=True)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--replay", default=REPLAY, help="compiled fc_cancel_replay")
    parser.add_argument("--model", action="store_true",
                        help="also run the noise-free model at this corner and compare it")
    args = parser.parse_args(argv)

    def figures():
        found = measure(args.folder, replay=lambda levels: replay_vvp(levels, args.replay))
        if args.model:
            import model_agree
            found.update(model_agree.agreement(args.folder, found))
        return found

    return fm.print_figures(f"mod_post ({args.mode})", figures)


if __name__ == "__main__":
    sys.exit(main())
