#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow_figures.py    slack and route figures of the routed fc_cancel
# ------------------------------------------------------------------------------
"""Times the routed fc_cancel at the slow and fast corners, one corner to a
session, counts the router's DRC markers on the final database and prints
setup_slack_ns, hold_slack_ns and route_violations as name = number."""

import argparse
import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
PLATFORM = "ihp-sg13g2"
DESIGN = "fc_cancel"
THREADS = 2

# The flow's extraction rules are nominal. Capacitance is scaled by the spread
# of the kit's other rule sets, up at the slow corner and down at the fast one.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.12),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.88),
}
SLACKS = ("setup_slack_ns", "hold_slack_ns")

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


class FigureError(Exception):
    pass


# ==============================================================================
# Parsing
# ==============================================================================

def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error}") from error


def read_figures(text, names, source):
    """Each name must be printed exactly once, with a finite number."""
    found = {}
    for name, value in FIGURE_LINE.findall(text):
        if name not in names:
            continue
        if name in found:
            raise FigureError(f"{source}: {name} is printed twice")
        try:
            number = float(value)
        except ValueError as error:
            raise FigureError(f"{source}: {name} = {value} is no number") from error
        if not math.isfinite(number):
            raise FigureError(f"{source}: {name} = {value}, so no path was timed")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"{source}: no {', '.join(missing)}")
    return found


def worst_slack(reports):
    """The least of each slack over the corners, from {corner: {figure: ns}}."""
    missing = [corner for corner in CORNERS if corner not in reports]
    if missing:
        raise FigureError(f"no timing at the {', '.join(missing)} corner")
    return {name: min(reports[corner][name] for corner in CORNERS) for name in SLACKS}


def count_violations(report, log, source):
    """Entries of the DRC report, which must agree with the markers counted."""
    entries = len(re.findall(r"^violation type:", report, re.M))
    markers = int(read_figures(log, ("drc_markers",), source)["drc_markers"])
    if entries != markers:
        raise FigureError(f"{source}: {entries} entries in the report against {markers} markers")
    return entries


# ==============================================================================
# Sessions
# ==============================================================================

def scale_spef(source, target, scale):
    text = read_text(source)
    if "*D_NET" not in text or "*C_UNIT 1 PF" not in text:
        raise FigureError(f"{source} holds no routed net in pF")
    with open(target, "w") as handle:
        handle.write(text.replace("*C_UNIT 1 PF", f"*C_UNIT {scale} PF", 1))


def openroad(script, variables, log):
    command = ["openroad", "-no_init", "-threads", str(THREADS), "-exit", script]
    with open(log, "w") as handle:
        result = subprocess.run(command, env=os.environ | variables, stdout=handle,
                                stderr=subprocess.STDOUT, check=False)
    text = read_text(log)
    if result.returncode != 0:
        raise FigureError(f"openroad failed on {os.path.basename(script)}, see {log}")
    return text


def measure(work):
    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")
    folder = os.path.join(work, "figures")
    os.makedirs(folder, exist_ok=True)
    odb = os.path.join(results, "6_final.odb")
    if not os.path.isfile(odb):
        raise FigureError(f"no routed database {odb}")

    reports = {}
    for corner, (liberty, scale) in CORNERS.items():
        spef = os.path.join(folder, f"{corner}.spef")
        scale_spef(os.path.join(results, "6_final.spef"), spef, scale)
        log = os.path.join(folder, f"{corner}.log")
        text = openroad(os.path.join(ROOT, "flow", "corner_slack.tcl"), {
            "FC_CORNER": corner,
            "FC_LIBERTY": os.path.join(FLOW_HOME, "platforms", PLATFORM, "lib", liberty),
            "FC_ODB": odb,
            "FC_SPEF": spef,
            "FC_SDC": os.path.join(ROOT, "flow", DESIGN, "constraint.sdc"),
        }, log)
        reports[corner] = read_figures(text, SLACKS, log)

    drc = os.path.join(folder, "route_drc.rpt")
    if os.path.exists(drc):
        os.remove(drc)
    log = os.path.join(folder, "route_drc.log")
    text = openroad(os.path.join(ROOT, "flow", "route_drc.tcl"),
                    {"FC_ODB": odb, "FC_DRC_REPORT": drc}, log)

    figures = worst_slack(reports)
    figures["route_violations"] = count_violations(read_text(drc), text, log)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "flow"),
                        help="WORK_HOME of the flow run")
    arguments = parser.parse_args()
    try:
        figures = measure(os.path.abspath(arguments.work))
    except FigureError as error:
        print(f"flow_figures.py: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
