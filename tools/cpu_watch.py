#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cpu_watch.py    CPU time of every ngspice run, by bench
# ------------------------------------------------------------------------------
"""watch OUT.csv: samples every ngspice process from /proc until stopped by
SIGTERM or SIGINT, and keeps the last user and system time of each, with its
run folder. table OUT.csv: prints the CPU minutes of each bench. Runs of
planted faults (below a faults/ folder, or in a signoff-* copy of the
project) are listed apart, and runs of anything else on the machine are
listed after the total and not counted in it."""

import argparse
import csv
import os
import re
import signal
import sys
import time

TICKS = os.sysconf("SC_CLK_TCK")
FIELDS = ["pid", "start", "cwd", "cpu_s"]

# signoff runs each bench at each corner and sample in .../spec/BENCH/RUN,
# and the model's block runs go one folder deeper, in RUN/blocks_h or blocks_l
RUN_FOLDER = re.compile(r"/spec/([^/]+)/([^/]+)(?:/blocks_[hl])?/?$")
FAULT_COPY = " (fault copy)"
OTHER = " (other run on the machine)"


def parse_stat(text):
    """User plus system seconds and start tick from a /proc/PID/stat line."""
    # The command name may hold spaces and parentheses, so split after the
    # last closing parenthesis.
    head, close, tail = text.rpartition(")")
    fields = tail.split()
    if not close or len(fields) < 20:
        raise ValueError("garbled stat line: %r" % text[:80])
    utime, stime, start = int(fields[11]), int(fields[12]), int(fields[19])
    return (utime + stime) / TICKS, start


def sample(runs, proc="/proc"):
    for pid in os.listdir(proc):
        if not pid.isdigit():
            continue
        try:
            with open(os.path.join(proc, pid, "comm")) as handle:
                if handle.read().strip() != "ngspice":
                    continue
            cwd = os.readlink(os.path.join(proc, pid, "cwd"))
            with open(os.path.join(proc, pid, "stat")) as handle:
                cpu_s, start = parse_stat(handle.read())
        except (OSError, ValueError):
            # gone between listing and reading
            continue
        runs[(pid, start)] = {"pid": pid, "start": start, "cwd": cwd, "cpu_s": cpu_s}


def write(runs, path):
    temporary = path + ".part"
    with open(temporary, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        for run in runs.values():
            writer.writerow(run)
    os.replace(temporary, path)


def watch(path, interval):
    runs = {}
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(1))
    signal.signal(signal.SIGINT, lambda *_: stop.append(1))
    last = 0.0
    while not stop:
        sample(runs)
        if time.monotonic() - last > 30:
            write(runs, path)
            last = time.monotonic()
        time.sleep(interval)
    sample(runs)
    write(runs, path)


def read(path, root=None):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError("%s holds no ngspice run" % path)
    runs = []
    for row in rows:
        if set(row) != set(FIELDS) or None in row.values():
            raise ValueError("%s: garbled row %r" % (path, row))
        match = RUN_FOLDER.search(row["cwd"])
        if not match:
            raise ValueError("%s: %s is no signoff run folder" % (path, row["cwd"]))
        bench = match.group(1)
        if "/faults/" in row["cwd"]:
            # signoff runs a planted fault's benches below .../faults/NAME/
            bench += FAULT_COPY
        elif root and not row["cwd"].startswith(os.path.join(os.path.abspath(root), "")):
            # signoff copies the project to a signoff-* folder for each planted fault
            name = re.escape(os.path.basename(os.path.abspath(root)))
            copy = re.search(r"/signoff-[^/]+/%s/" % name, row["cwd"])
            bench += FAULT_COPY if copy else OTHER
        runs.append((bench, match.group(2), float(row["cpu_s"])))
    return runs


def table(runs):
    benches = {}
    for bench, run, cpu_s in runs:
        entry = benches.setdefault(bench, [0, 0.0])
        entry[0] += 1
        entry[1] += cpu_s
    lines = ["| Bench | ngspice runs | CPU minutes |", "|---|---|---|"]
    ordered = sorted(benches.items(), key=lambda item: -item[1][1])
    for bench, (count, cpu_s) in ordered:
        if not bench.endswith(OTHER):
            lines.append("| %s | %d | %.1f |" % (bench, count, cpu_s / 60))
    own = [cpu_s for bench, _, cpu_s in runs if not bench.endswith(OTHER)]
    lines.append("| all ngspice runs of this sign-off | %d | %.1f |" % (len(own), sum(own) / 60))
    for bench, (count, cpu_s) in ordered:
        if bench.endswith(OTHER):
            lines.append("| %s, not counted | %d | %.1f |" % (bench, count, cpu_s / 60))
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("action", choices=["watch", "table"])
    parser.add_argument("csv")
    parser.add_argument("--interval", type=float, default=1.0)
    parser.add_argument("--root", default=".")
    options = parser.parse_args()
    if options.action == "watch":
        watch(options.csv, options.interval)
        return 0
    try:
        print(table(read(options.csv, options.root)))
    except (OSError, ValueError) as error:
        print("cpu_watch: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
