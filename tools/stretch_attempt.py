#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# stretch_attempt.py    resize stage 1 in a copy of the project
# ------------------------------------------------------------------------------
"""Writes one sizing of stage 1 into a copy of the project, for the attempts
on the mode H SNDR stretch row (doc/stretch.rst). It never runs on the
product tree itself.

    python3 tools/stretch_attempt.py COPY --cs-units 8 --ci-units 32 [--ota-units 8]

Cs1 and Ci1 keep the drawn 1.5 pF unit and take more of them. The lumped
stage-1 capacitors of the OTA1 benches follow them. OTA1's main current path
scales from its six units of fc_ota2 to --ota-units.
"""

import argparse
import math
import os
import re
import sys

UNIT = "cap_cmim w=31.55u l=31.55u"
CS_UNITS = 4
CI_UNITS = 16
OTA_UNITS = 6

# The lumps are 6 pF (Cs1) and 24 pF (Ci1) squares, each following its own
# capacitor. The OTA noise benches' 6 pF output load stands for the series
# of Ci1 with Cs1 and Cp and follows Cs1.
LUMPS = {
    "benches/ota1_ac.sp": [("XCSP sump vrefp", 63.22, "cs"), ("XCSN sumn vrefn", 63.22, "cs"),
                           ("XCIP outp sumn", 126.43, "ci"), ("XCIN outn sump", 126.43, "ci")],
    "benches/noise_h.sp": [("XCLP op0 vcm", 63.22, "cs"), ("XCLN on0 vcm", 63.22, "cs")],
    "benches/model/ota1.sp": [("XCLP op0 vcm", 63.22, "cs"), ("XCLN on0 vcm", 63.22, "cs")],
}

# OTA1 devices that carry the tail, branch and folding currents; the VIC
# feed and the boosters keep their own currents.
OTA_DEVICES = ("XMT1", "XMIP1A", "XMIP1B", "XMIN1A", "XMIN1B", "XMICP1", "XMICN1",
               "XMFP1", "XMFN1", "XMCP1", "XMCN1", "XMKP1", "XMKN1", "XMSP1", "XMSN1")
OTA_RESISTORS = ("XRFP1", "XRFN1")

HALVES = [("CS", "P", "TOPP BOTP"), ("CI", "P", "SUMN OUTP"),
          ("CS", "N", "TOPN BOTN"), ("CI", "N", "SUMP OUTN")]


class AttemptError(Exception):
    pass


def read(root, path):
    full = os.path.join(root, path)
    if not os.path.isfile(full):
        raise AttemptError(f"{full}: no such file")
    with open(full) as handle:
        return handle.read()


def write(root, path, text):
    with open(os.path.join(root, path), "w") as handle:
        handle.write(text)


def units(text, kind, half, nets, count):
    """Replaces one half's Cs1 or Ci1 unit list by count units."""
    pattern = re.compile(rf"^X{kind}{half}\d+ +{nets} +{re.escape(UNIT)}.*\n", re.M)
    found = pattern.findall(text)
    expected = CS_UNITS if kind == "CS" else CI_UNITS
    if len(found) != expected:
        raise AttemptError(f"fc_sc1: {len(found)} units of X{kind}{half}, expected {expected}")
    block = "".join(f"X{kind}{half}{k:<3d} {nets} {UNIT}\n" for k in range(1, count + 1))
    start = text.index(found[0])
    end = text.index(found[-1]) + len(found[-1])
    return text[:start] + block + text[end:]


def resize_network(root, cs_units, ci_units):
    text = read(root, "ip/fc_sc1.spice")
    for kind, half, nets in HALVES:
        text = units(text, kind, half, nets, cs_units if kind == "CS" else ci_units)
    text = text.replace(f"* Cs1, {CS_UNITS} x 1.5 pF", f"* Cs1, {cs_units} x 1.5 pF")
    text = text.replace(f"* Ci1, {CI_UNITS} x 1.5 pF", f"* Ci1, {ci_units} x 1.5 pF")
    write(root, "ip/fc_sc1.spice", text)

    side = {"cs": math.sqrt(cs_units / CS_UNITS), "ci": math.sqrt(ci_units / CI_UNITS)}
    for path, lumps in LUMPS.items():
        text = read(root, path)
        for head, width, follows in lumps:
            old = f"{head} cap_cmim w={width}u l={width}u"
            if old not in text:
                raise AttemptError(f"{path}: no line '{old}'")
            new_width = f"{width * side[follows]:.2f}u"
            text = text.replace(old, f"{head} cap_cmim w={new_width} l={new_width}")
        write(root, path, text)


def scaled(match, ratio, key):
    value = float(match.group(2)) * ratio
    if key == "ng" and abs(value - round(value)) > 1e-9:
        raise AttemptError(f"fc_ota1: {match.group(0)} does not scale to whole fingers")
    return f"{match.group(1)}{round(value, 6):g}" + ("u" if key == "w" else "")


def resize_ota(root, ota_units):
    ratio = ota_units / OTA_UNITS
    text = read(root, "ip/fc_ota1.spice")
    lines = text.splitlines(keepends=True)
    seen = set()
    for index, line in enumerate(lines):
        name = line.split()[0] if line.strip() else ""
        if name in OTA_DEVICES:
            line = re.sub(r"(\bw=)([\d.]+)u", lambda m: scaled(m, ratio, "w"), line, count=1)
            line = re.sub(r"(\bng=)(\d+)", lambda m: scaled(m, ratio, "ng"), line, count=1)
        elif name in OTA_RESISTORS:
            # the same degeneration voltage at the higher current
            line = re.sub(r"(\bw=)([\d.]+)u", lambda m: scaled(m, ratio, "w"), line, count=1)
        else:
            continue
        seen.add(name)
        lines[index] = line
    missing = set(OTA_DEVICES + OTA_RESISTORS) - seen
    if missing:
        raise AttemptError(f"fc_ota1: no device {', '.join(sorted(missing))}")
    write(root, "ip/fc_ota1.spice", "".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("copy")
    parser.add_argument("--cs-units", type=int, required=True)
    parser.add_argument("--ci-units", type=int, required=True)
    parser.add_argument("--ota-units", type=int, default=OTA_UNITS)
    args = parser.parse_args(argv)

    here = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    if os.path.realpath(args.copy) == os.path.realpath(here):
        raise AttemptError("the attempt is written into a copy, not the product tree")
    if args.cs_units < 1 or args.ci_units < 1 or args.ota_units < 1:
        raise AttemptError("unit counts must be positive")
    resize_network(args.copy, args.cs_units, args.ci_units)
    if args.ota_units != OTA_UNITS:
        resize_ota(args.copy, args.ota_units)
    print(f"{args.copy}: Cs1 {args.cs_units} x 1.5 pF, Ci1 {args.ci_units} x 1.5 pF, "
          f"OTA1 {args.ota_units} units")


if __name__ == "__main__":
    try:
        main()
    except AttemptError as error:
        sys.exit(f"stretch_attempt: {error}")
