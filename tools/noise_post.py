#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise_post.py    input-referred noise estimate of integrator 1
# ------------------------------------------------------------------------------
"""Estimate the in-band input-referred noise of the first integrator, mode H.

ngspice has no periodic noise analysis, so this is an estimate built from a
.noise run of OTA1 at its operating point and .ac runs of the integrating
phase and of the network:

    v^2 = 4kT/(OSR Cs1) + (1 + Ctop/Cs1)^2 [ int S(f) df over 10 Hz..8 kHz
                                             + W / OSR ]
    W   = S(fs/2) fs/2 + int S(f) |T/(1 + T)|^2 df from fs/2 up

with S the differential input-referred density of OTA1, T the loop gain of
the integrating phase, and Ctop the parasitic that P1 resets together with
Cs1. The rest of the summing node is never reset, so it refers no noise.
"""

import math
import os
import re
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
OSR = 128
FS_HZ = 2.048e6
BAND_HZ = (10.0, 8e3)

# cap_cmim at the typical corner: area and perimeter densities
CMIM_AREA_F_PER_UM2 = 1.5e-15
CMIM_PERIMETER_F_PER_UM = 40e-18

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PostError(Exception):
    pass


# ==============================================================================
# Inputs
# ==============================================================================

def read_density(path):
    """(frequency, V/sqrt(Hz)) pairs from a two-column wrdata file, ascending."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PostError(f"cannot read {path}: {error}")
    points = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise PostError(f"{path}:{number}: expected frequency and density, got {line!r}")
        try:
            frequency, density = float(words[0]), float(words[1])
        except ValueError:
            raise PostError(f"{path}:{number}: not a number: {line!r}")
        if not (math.isfinite(frequency) and math.isfinite(density)) or frequency <= 0 or density <= 0:
            raise PostError(f"{path}:{number}: frequency and density must be positive and finite: {line!r}")
        points.append((frequency, density))
    if len(points) < 2:
        raise PostError(f"{path}: fewer than two points")
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise PostError(f"{path}: frequencies do not ascend")
    return points


def read_measure(log_path, name):
    """The last 'name = number' that the deck's log holds."""
    try:
        text = Path(log_path).read_text()
    except OSError as error:
        raise PostError(f"cannot read {log_path}: {error}")
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if not found:
        raise PostError(f"{log_path}: no value of {name}")
    if not re.fullmatch(NUMBER, found[-1]):
        raise PostError(f"{log_path}: {name} = {found[-1]} is not a number")
    return float(found[-1])


def read_loop(path):
    """(frequency, complex loop gain) pairs from a three-column wrdata file, ascending."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PostError(f"cannot read {path}: {error}")
    points = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3:
            raise PostError(f"{path}:{number}: expected frequency and the loop gain's real and imaginary parts, got {line!r}")
        try:
            frequency, real, imaginary = (float(word) for word in words)
        except ValueError:
            raise PostError(f"{path}:{number}: not a number: {line!r}")
        if not all(math.isfinite(x) for x in (frequency, real, imaginary)) or frequency <= 0:
            raise PostError(f"{path}:{number}: the frequency must be positive and every value finite: {line!r}")
        points.append((frequency, complex(real, imaginary)))
    if len(points) < 2:
        raise PostError(f"{path}: fewer than two points")
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise PostError(f"{path}: frequencies do not ascend")
    return points


def cmim_farads(width_um, length_um):
    return CMIM_AREA_F_PER_UM2 * width_um * length_um + CMIM_PERIMETER_F_PER_UM * 2 * (width_um + length_um)


def instance_farads(name, tail):
    """Capacitance of one cap_cmim instance from the w and l in microns on its line."""
    sizes = dict(re.findall(r"(?i)\b([wl])\s*=\s*([\d.]+(?:e-?\d+)?)u\b", tail))
    sizes = {key.lower(): float(value) for key, value in sizes.items()}
    if set(sizes) != {"w", "l"}:
        raise PostError(f"{name}: cannot read w and l in microns from {tail.strip()!r}")
    return cmim_farads(sizes["w"], sizes["l"])


def capacitor_sum(text, prefix):
    """Total cap_cmim capacitance of the instances whose names start with prefix."""
    total, count = 0.0, 0
    pattern = rf"(?im)^(x{prefix}\w*)\s+\S+\s+\S+\s+cap_cmim\b(.*)$"
    for name, tail in re.findall(pattern, text):
        total += instance_farads(name, tail)
        count += 1
    return total, count


# the plates of Cs1 and Ci1 in fc_sc1, one pair for each half
SAMPLING_PLATES = ({"topp", "botp"}, {"topn", "botn"})
INTEGRATING_PLATES = ({"sumn", "outp"}, {"sump", "outn"})


def capacitors_on(text, where, plates):
    """Total cap_cmim capacitance of one half, found by the nets of its plates.

    An extracted fc_sc1 renumbers its devices but keeps the schematic's net
    names, so the nets and not the instance names tell Cs1 from Ci1.
    """
    totals = half_capacitors(text, where, plates)
    if abs(totals[0] - totals[1]) > 1e-6 * max(totals):
        raise PostError(f"{where}: the halves differ, {totals[0] * 1e15:.1f} fF against {totals[1] * 1e15:.1f} fF")
    return totals[0]


def half_capacitors(text, where, plates):
    """Total cap_cmim capacitance of each half, in the order of plates."""
    totals = []
    for pair in plates:
        total, count = 0.0, 0
        for name, first, second, tail in re.findall(r"(?im)^(x\w*)\s+(\S+)\s+(\S+)\s+cap_cmim\b(.*)$", text):
            if {first.lower(), second.lower()} != pair:
                continue
            total += instance_farads(name, tail)
            count += 1
        if count == 0:
            raise PostError(f"{where}: no cap_cmim between {' and '.join(sorted(pair)).upper()}")
        totals.append(total)
    return totals


def network_capacitors(folder):
    """Cs1 and Ci1 of one half, from fc_sc1 in cells.spice, else from the deck."""
    cells = folder / "cells.spice"
    if cells.exists():
        body = re.search(r"(?ims)^\.subckt\s+fc_sc1\b.*?^\.ends\b", cells.read_text())
        if body:
            where = f"{cells} (fc_sc1)"
            return (capacitors_on(body[0], where, SAMPLING_PLATES),
                    capacitors_on(body[0], where, INTEGRATING_PLATES), where)
    deck = folder / "run.sp"
    if not deck.exists():
        raise PostError(f"{folder}: neither fc_sc1 in cells.spice nor a deck to read Cs1 from")
    where, text = str(deck), deck.read_text()
    sampling, sampling_count = capacitor_sum(text, "cs")
    integrating, integrating_count = capacitor_sum(text, "ci")
    for label, count in (("XCS", sampling_count), ("XCI", integrating_count)):
        if count == 0 or count % 2:
            raise PostError(f"{where}: {count} {label} capacitors, expected an equal number on each half")
    return sampling / 2, integrating / 2, where


# ==============================================================================
# Spectrum
# ==============================================================================

def power_at(points, frequency):
    """S(f) in V^2/Hz, interpolated log-log between the points around f."""
    for (f1, d1), (f2, d2) in zip(points, points[1:]):
        if f1 <= frequency <= f2:
            slope = math.log(d2 / d1) / math.log(f2 / f1)
            return (d1 * (frequency / f1) ** slope) ** 2
    raise PostError(f"{frequency:g} Hz lies outside the noise run ({points[0][0]:g} to {points[-1][0]:g} Hz)")


def band_power(points, low, high):
    """Integral of S(f) df from low to high, exact for a power law on each segment."""
    if low < points[0][0] or high > points[-1][0]:
        raise PostError(f"the band {low:g} to {high:g} Hz is not covered by the noise run")
    grid = [low] + [f for f, _ in points if low < f < high] + [high]
    total = 0.0
    for f1, f2 in zip(grid, grid[1:]):
        s1, s2 = power_at(points, f1), power_at(points, f2)
        exponent = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return total


def closed_loop_power(loop, frequency):
    """|T/(1 + T)|^2, interpolated log-log between the loop points around f."""
    for (f1, t1), (f2, t2) in zip(loop, loop[1:]):
        if f1 <= frequency <= f2:
            h1, h2 = abs(t1 / (1 + t1)) ** 2, abs(t2 / (1 + t2)) ** 2
            if h1 <= 0 or h2 <= 0:
                return 0.0
            slope = math.log(h2 / h1) / math.log(f2 / f1)
            return h1 * (frequency / f1) ** slope
    raise PostError(f"{frequency:g} Hz lies outside the loop run ({loop[0][0]:g} to {loop[-1][0]:g} Hz)")


# Grid of the loop integral: the points of both runs and at least this many a
# decade, so that a peak between two points of a coarse run is not cut off.
LOOP_GRID_PER_DECADE = 200

# Above 100 MHz the open-loop copy's input-referred density rises with the
# fall of its own gain, and S |T/(1 + T)|^2 falls only as 1/f up to 1 GHz.
# The switches in series with Cs1 (about 1.4 kohm with 6 pF, a pole near
# 19 MHz) keep that noise off the sampled charge, so the integral stops here.
LOOP_TOP_HZ = 100e6


def loop_noise_power(points, loop, fs_hz):
    """W = S(fs/2) fs/2 + int S |T/(1 + T)|^2 df from fs/2 to LOOP_TOP_HZ.

    The loop is taken as closed below fs/2, where the P2 loop has tens of dB
    of gain, and the density above its white level there belongs to the
    in-band term.
    """
    low = fs_hz / 2
    high = LOOP_TOP_HZ
    if not (points[0][0] <= low and loop[0][0] <= low and min(points[-1][0], loop[-1][0]) >= high):
        raise PostError(f"the runs do not cover fs/2 = {low:g} Hz to {high:g} Hz")
    count = max(2, int(LOOP_GRID_PER_DECADE * math.log10(high / low)) + 1)
    grid = {low * (high / low) ** (k / (count - 1)) for k in range(count)}
    grid |= {f for f, _ in points if low < f < high} | {f for f, _ in loop if low < f < high}
    grid = sorted(grid | {low, high})
    values = [power_at(points, f) * closed_loop_power(loop, f) for f in grid]
    total = 0.0
    for (f1, g1), (f2, g2) in zip(zip(grid, values), zip(grid[1:], values[1:])):
        total += 0.5 * (g1 * f1 + g2 * f2) * math.log(f2 / f1)
    return power_at(points, low) * low + total


# ==============================================================================
# Estimate
# ==============================================================================

def estimate(folder, temperature_c):
    folder = Path(folder)
    points = read_density(folder / "noise_psd.txt")
    loop = read_loop(folder / "noise_loop.txt")
    log = folder / "run.log"
    beta = read_measure(log, "beta")
    gbw_hz = read_measure(log, "gbw_hz")
    top = read_measure(log, "ctop_f")
    measured_cs = read_measure(log, "cs1_f")
    if not 0 < beta < 1:
        raise PostError(f"beta = {beta} lies outside 0..1")
    if gbw_hz <= 0:
        raise PostError(f"gbw_hz = {gbw_hz} is not positive")
    if measured_cs <= 0 or top < 0:
        raise PostError(f"cs1_f = {measured_cs} and ctop_f = {top} must be above zero and not negative")
    sampling, integrating, where = network_capacitors(folder)
    if abs(measured_cs / sampling - 1) > 0.15:
        raise PostError(f"Cs1 of the .ac run, {measured_cs * 1e15:.0f} fF, is not Cs1 of {where}, "
                        f"{sampling * 1e15:.0f} fF")

    # The summing node's parasitic beside Cs1 and Ci1 sets beta and so the
    # bandwidth of the loop, but refers no noise.
    parasitic = integrating / beta - integrating - sampling
    if parasitic < 0:
        raise PostError(f"beta = {beta} is larger than Ci1/(Ci1 + Cs1) from {where}")

    kelvin = temperature_c + 273.15
    ktc = 4 * BOLTZMANN * kelvin / (OSR * sampling)
    gain = (1 + top / measured_cs) ** 2
    in_band = gain * band_power(points, *BAND_HZ)
    white = loop_noise_power(points, loop, FS_HZ)
    aliased = gain * white / OSR
    return {
        "noise_uv": math.sqrt(ktc + in_band + aliased) * 1e6,
        "ktc_uv": math.sqrt(ktc) * 1e6,
        "flicker_uv": math.sqrt(in_band) * 1e6,
        "white_uv": math.sqrt(aliased) * 1e6,
        "cs1_ff": sampling * 1e15,
        "ctop_ff": top * 1e15,
        "cp_ff": parasitic * 1e15,
        "referral": math.sqrt(gain),
        "nbw_hz": white / power_at(points, FS_HZ / 2),
        "gbw_hz": gbw_hz,
        "beta": beta,
    }


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"noise_post: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    except ValueError:
        print(f"noise_post: SIGNOFF_TEMP = {os.environ['SIGNOFF_TEMP']!r} is not a number", file=sys.stderr)
        return 1
    try:
        figures = estimate(folder, temperature)
    except PostError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
