#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# merge_fingers.py    parallel MOS fingers of an extraction as one device
# ------------------------------------------------------------------------------
"""merge_fingers.py IN.spice OUT.spice: Magic extracts every finger of a
multi-finger transistor as a device of its own. Fingers of one model, length
and finger width that share gate, bulk and the pair of source and drain nets
become one device with the summed width, ng fingers and the summed junction
areas and perimeters, as the schematic writes them. Every other line,
parasitic capacitors included, is copied unchanged. The file states that it
was written by this script."""

import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)$")


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError("unreadable value %r" % text)
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_mos(line):
    """Name, nets (d, g, s, b), model and parameters of a MOS line, or None."""
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS_MODELS or not fields[0][0] in "Xx":
        return None
    parameters = {}
    for field in fields[6:]:
        name, equals, text = field.partition("=")
        if not equals:
            raise ValueError("unreadable parameter %r in %r" % (field, line))
        parameters[name] = text
    for name in SUMMED + ("l",):
        if name not in parameters:
            raise ValueError("device without %s: %r" % (name, line))
    return fields[0], fields[1:5], fields[5], parameters


def merge(lines):
    groups = {}
    order = []
    for index, line in enumerate(lines):
        device = parse_mos(line)
        if device is None:
            order.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = device
        fixed = tuple(sorted((k, v) for k, v in parameters.items() if k not in SUMMED + ("ng",)))
        key = (model, gate, bulk, frozenset((drain, source)), parameters["w"], fixed)
        if key not in groups:
            groups[key] = {"name": name, "nets": [drain, gate, source, bulk], "model": model,
                           "fixed": fixed, "ng": 0, "sums": dict.fromkeys(SUMMED, 0.0)}
            order.append(key)
        group = groups[key]
        fingers = int(value(parameters.get("ng", "1")))
        group["ng"] += fingers

        # A finger drawn the other way round gives its source areas to the
        # group's drain side.
        flipped = drain != group["nets"][0]
        sums = group["sums"]
        sums["w"] += value(parameters["w"])
        sums["ad"] += value(parameters["as" if flipped else "ad"])
        sums["as"] += value(parameters["ad" if flipped else "as"])
        sums["pd"] += value(parameters["ps" if flipped else "pd"])
        sums["ps"] += value(parameters["pd" if flipped else "ps"])

    merged = []
    for entry in order:
        if isinstance(entry, str):
            merged.append(entry)
            continue
        group = groups[entry]
        sums = group["sums"]
        fields = [group["name"]] + group["nets"] + [group["model"]]
        fields += ["w=%.6g" % sums["w"], "ng=%d" % group["ng"]]
        fields += ["%s=%s" % item for item in group["fixed"]]
        fields += ["%s=%.6g" % (name, sums[name]) for name in ("ad", "as", "pd", "ps")]
        merged.append(" ".join(fields) + "\n")
    return merged


def main():
    if len(sys.argv) != 3:
        print("usage: merge_fingers.py IN.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        with open(sys.argv[1]) as handle:
            lines = handle.readlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise ValueError("%s holds no subcircuit" % sys.argv[1])
        # continuation lines would split a device, so refuse them
        if any(line.startswith("+") for line in lines):
            raise ValueError("%s has continuation lines" % sys.argv[1])
        merged = merge(lines)
    except (OSError, ValueError) as error:
        print("merge_fingers: %s" % error, file=sys.stderr)
        return 1
    with open(sys.argv[2], "w") as handle:
        handle.write("* written by tools/merge_fingers.py from %s\n" % sys.argv[1])
        handle.writelines(merged)
    before = sum(1 for line in lines if parse_mos(line))
    after = sum(1 for line in merged if parse_mos(line))
    print("merge_fingers: %d MOS fingers as %d devices in %s" % (before, after, sys.argv[2]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
