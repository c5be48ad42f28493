#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ota_headroom.py    least Vds - Vdsat of the OTAs' devices
# ------------------------------------------------------------------------------
"""Runs benches/ota_headroom.sp with a probe on every MOS device of fc_ota1
and fc_ota2, and prints the least Vds - Vdsat over the output swing as
name = number, with the worst device named on its own line.

    python3 tools/ota_headroom.py            (a command bench of signoff)
"""

import os
import re
import subprocess
import sys

DECK = os.path.join("benches", "ota_headroom.sp")

# instance of each OTA copy in the deck: OTA, output level
COPIES = {
    "xa1l": ("fc_ota1", "low"), "xa1m": ("fc_ota1", "mid"), "xa1h": ("fc_ota1", "high"),
    "xa2l": ("fc_ota2", "low"), "xa2m": ("fc_ota2", "mid"), "xa2h": ("fc_ota2", "high"),
}
MODELS = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}
QUANTITIES = ("vds", "vdss")


class HeadroomError(Exception):
    pass


# ==============================================================================
# Netlists
# ==============================================================================

def joined_lines(text):
    """SPICE lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise HeadroomError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def mos_devices(text, cell):
    """MOS instances of one subcircuit as (name, model, drain, gate, source)."""
    devices, inside, found = [], False, False
    for line in joined_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside, found = True, True
            continue
        if keyword == ".ends" and inside:
            inside = False
            continue
        if inside and keyword.startswith("x"):
            model = next((word.lower() for word in words[1:] if word.lower() in MODELS), None)
            if model is None:
                continue
            if len(words) < 6 or words[5].lower() != model:
                raise HeadroomError(f"{cell}: {words[0]} does not have four terminals")
            devices.append((words[0], model, words[1], words[2], words[3]))
    if not found:
        raise HeadroomError(f"no subcircuit {cell} in the netlist")
    if not devices:
        raise HeadroomError(f"subcircuit {cell} holds no MOS device")
    return devices


def device_key(model, drain, gate, source):
    return model, gate.lower(), frozenset((drain.lower(), source.lower()))


def schematic_names(schematic_text, cell):
    """Schematic names by terminal nets; devices in parallel share one key."""
    names = {}
    for name, model, drain, gate, source in mos_devices(schematic_text, cell):
        names.setdefault(device_key(model, drain, gate, source), []).append(name)
    return {key: "+".join(found) for key, found in names.items()}


def label(device, names):
    name, model, drain, gate, source = device
    return names.get(device_key(model, drain, gate, source), f"{name} ({drain} {gate} {source})")


# ==============================================================================
# Probes and their values
# ==============================================================================

def probe(copy, device, quantity):
    return f"@n.{copy}.{device[0].lower()}.{MODELS[device[1]]}[{quantity}]"


def control_block(devices):
    """One print a probe, after one operating point."""
    lines = [".control", "op"]
    for copy, (cell, _) in COPIES.items():
        for device in devices[cell]:
            for quantity in QUANTITIES:
                lines.append(f"print {probe(copy, device, quantity)}")
    lines += [".endc"]
    return "\n".join(lines)


def read_probes(log_text):
    values = {}
    for line in log_text.splitlines():
        match = re.match(r"^\s*(@\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError as error:
                raise HeadroomError(f"unreadable value in '{line.strip()}'") from error
    return values


def margins(devices, values):
    """(Vds - Vdsat in V, OTA, level, device label) for every device of every copy."""
    found = []
    for copy, (cell, level) in COPIES.items():
        for device in devices[cell]:
            try:
                vds = values[probe(copy, device, "vds")]
                vdsat = values[probe(copy, device, "vdss")]
            except KeyError as error:
                raise HeadroomError(f"no operating point for {probe(copy, device, 'vds')}") from error
            if vds != vds or vdsat != vdsat:
                raise HeadroomError(f"operating point of {copy}.{device[0]} is not a number")
            if vdsat <= 0:
                raise HeadroomError(f"{copy}.{device[0]}: Vdsat {vdsat} V is not positive")
            found.append((abs(vds) - vdsat, cell, level, device, abs(vds), vdsat))
    if not found:
        raise HeadroomError("no device was probed")
    return found


def worst(found, cell=None):
    chosen = [entry for entry in found if cell is None or entry[1] == cell]
    if not chosen:
        raise HeadroomError(f"no device of {cell}")
    return min(chosen, key=lambda entry: entry[0])[:4]


# ==============================================================================
# Bench
# ==============================================================================

def deck_text(template, devices, header, netlist, modeh):
    text = template.replace("$SIGNOFF_HEADER", header).replace("$SIGNOFF_NETLIST", netlist)
    text, count = re.subn(r"(?im)^\.param\s+modeh\s*=\s*1\s*$", f".param modeh = {modeh}", text)
    if count != 1:
        raise HeadroomError("the deck needs exactly one '.param modeh = 1' line")
    text, count = re.subn(r"(?im)^\.end[ \t]*$", control_block(devices) + "\n.end", text)
    if count != 1:
        raise HeadroomError("the deck needs exactly one .end line")
    return text


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise HeadroomError(f"cannot read {path}: {error}") from error


def measure(folder, environment):
    header, netlist = environment.get("SIGNOFF_HEADER"), environment.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise HeadroomError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    modeh = environment.get("SIGNOFF_MODEH", "1")
    if modeh not in ("0", "1"):
        raise HeadroomError(f"modeh must be 0 or 1, not {modeh}")
    netlist_text = read(netlist)
    devices, names = {}, {}
    for cell in ("fc_ota1", "fc_ota2"):
        devices[cell] = mos_devices(netlist_text, cell)
        names[cell] = schematic_names(read(os.path.join("ip", f"{cell}.spice")), cell)

    deck = os.path.join(folder, "ota_headroom.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text(read(DECK), devices, header, netlist, modeh))
    run = subprocess.run(["ngspice", "-b", "ota_headroom.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    with open(os.path.join(folder, "ota_headroom.log"), "w") as handle:
        handle.write(log)
    if run.returncode != 0:
        raise HeadroomError(f"ngspice exited with {run.returncode}, see {folder}/ota_headroom.log")
    found = margins(devices, read_probes(log))
    with open(os.path.join(folder, "ota_headroom_devices.txt"), "w") as handle:
        for margin, cell, level, device, vds, vdsat in sorted(found, key=lambda entry: entry[0]):
            handle.write(f"{1e3 * margin:9.1f} mV  {cell}  {level:4s}  {label(device, names[cell]):16s}"
                         f"  Vds {1e3 * vds:6.1f} mV  Vdsat {1e3 * vdsat:6.1f} mV\n")
    return found, names


def report(found, names):
    lines = []
    for figure, cell in (("headroom_mv", None), ("ota1_headroom_mv", "fc_ota1"), ("ota2_headroom_mv", "fc_ota2")):
        lines.append(f"{figure} = {1e3 * worst(found, cell)[0]:.2f}")
    margin, cell, level, device = worst(found)
    lines.append(f"worst device: {cell} {label(device, names[cell])}, outputs {level}, "
                 f"{1e3 * margin:.1f} mV")
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        found, names = measure(folder, os.environ)
        lines = report(found, names)
    except HeadroomError as error:
        print(f"ota_headroom: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
