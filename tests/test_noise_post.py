# ------------------------------------------------------------------------------
# test_noise_post.py    noise estimate on known spectra and netlists
# ------------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "tools", "noise_post.py")
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import noise_post  # noqa: E402

BOLTZMANN = 1.380649e-23
UNIT = 1.5e-15 * 22.31 ** 2 + 40e-18 * 4 * 22.31       # 750 fF cap_cmim unit


def cmim_lines(prefix, halves, count, size="22.31u"):
    return [f"X{prefix}{half}{n} A{half} B{half} cap_cmim w={size} l={size}"
            for half in halves for n in range(1, count + 1)]


def network_lines(sampling=4, integrating=16, size="22.31u"):
    """fc_sc1's capacitors on their own nets, as the schematic names them."""
    plates = [("CSP", "TOPP BOTP", sampling), ("CSN", "TOPN BOTN", sampling),
              ("CIP", "SUMN OUTP", integrating), ("CIN", "SUMP OUTN", integrating)]
    return [f"X{name}{n} {nets} cap_cmim w={size} l={size}"
            for name, nets, count in plates for n in range(1, count + 1)]


def extracted_lines(sampling=4, integrating=16):
    """The same units as an extraction gives them: renumbered, lower-case inner nets, dummies and wiring."""
    plates = [("topp botp", sampling), ("BOTN TOPN", sampling), ("sumn OUTP", integrating), ("OUTN sump", integrating)]
    lines = [f"{nets} cap_cmim l=22.31u w=22.31u" for nets, count in plates for _ in range(count)]
    lines += ["VSS VSS cap_cmim l=22.31u w=22.31u"] * 32 + ["sump VSS cap_cmim l=8.11u w=8.11u"]
    lines = [f"X{n} {line}" for n, line in enumerate(lines)]
    return lines + ["Cw0 sump VSS 1e-13", "Cw1 sumn topp 2e-14"]


def write_run(folder, density, beta=0.75, gbw=40e6, cells=True, deck_size="25.8u"):
    """A run folder: wrdata spectrum, deck log, and the network in cells.spice or in the deck."""
    frequencies = [10 ** (k / 20) for k in range(0, 141)]
    with open(folder / "noise_psd.txt", "w") as out:
        for f in frequencies:
            out.write(f" {f:.10e}  {density(f):.10e} \n")
    (folder / "run.log").write_text(f"beta                =  {beta:.6e}\ngbw_hz = {gbw:.6g}\n")
    if cells:
        body = [".subckt fc_sc1 A B", *network_lines(), ".ends fc_sc1"]
        (folder / "cells.spice").write_text("\n".join([".subckt fc_ota1 A B", ".ends fc_ota1", *body]) + "\n")
    else:
        (folder / "cells.spice").write_text(".subckt fc_ota1 A B\n.ends fc_ota1\n")
        lines = cmim_lines("CS", "PN", 1, deck_size) + cmim_lines("CI", "PN", 1, "89.4u")
        (folder / "run.sp").write_text("* deck\n" + "\n".join(lines) + "\n")


def expected(band_power, white_power, beta, gbw, sampling, integrating, kelvin):
    parasitic = integrating / beta - integrating - sampling
    gain = (1 + parasitic / sampling) ** 2
    total = 4 * BOLTZMANN * kelvin / (128 * sampling) + gain * (band_power + white_power * math.pi / 2 * beta * gbw / 128)
    return math.sqrt(total) * 1e6


# ==============================================================================
# Known spectra
# ==============================================================================

def test_white_spectrum(tmp_path):
    density = 20e-9
    write_run(tmp_path, lambda f: density)
    result = noise_post.estimate(tmp_path, 70.0)
    want = expected(density ** 2 * (8e3 - 10), density ** 2, 0.75, 40e6, 4 * UNIT, 16 * UNIT, 343.15)
    assert result["noise_uv"] == pytest.approx(want, rel=1e-4)
    assert result["cs1_ff"] == pytest.approx(4 * UNIT * 1e15, rel=1e-6)
    assert result["ktc_uv"] == pytest.approx(math.sqrt(4 * BOLTZMANN * 343.15 / (128 * 4 * UNIT)) * 1e6, rel=1e-6)


def test_flicker_spectrum(tmp_path):
    # S = K/f, so the band holds K ln(800)
    constant = 1e-12
    write_run(tmp_path, lambda f: math.sqrt(constant / f))
    result = noise_post.estimate(tmp_path, 70.0)
    want = expected(constant * math.log(800), constant / 1.024e6, 0.75, 40e6, 4 * UNIT, 16 * UNIT, 343.15)
    assert result["noise_uv"] == pytest.approx(want, rel=1e-4)
    parasitic = 16 * UNIT / 0.75 - 20 * UNIT
    assert result["cp_ff"] == pytest.approx(parasitic * 1e15, rel=1e-6)
    assert result["flicker_uv"] == pytest.approx(math.sqrt((1 + parasitic / (4 * UNIT)) ** 2 * constant * math.log(800)) * 1e6, rel=1e-4)


def test_temperature_scales_kt_over_c(tmp_path):
    write_run(tmp_path, lambda f: 1e-9)
    cold = noise_post.estimate(tmp_path, 0.0)["ktc_uv"]
    hot = noise_post.estimate(tmp_path, 70.0)["ktc_uv"]
    assert hot / cold == pytest.approx(math.sqrt(343.15 / 273.15), rel=1e-6)


def test_bandwidth_enters_white_term(tmp_path):
    write_run(tmp_path, lambda f: 10e-9, gbw=20e6)
    slow = noise_post.estimate(tmp_path, 27.0)["white_uv"]
    write_run(tmp_path, lambda f: 10e-9, gbw=40e6)
    fast = noise_post.estimate(tmp_path, 27.0)["white_uv"]
    assert fast / slow == pytest.approx(math.sqrt(2), rel=1e-6)


def test_capacitors_from_an_extraction(tmp_path):
    write_run(tmp_path, lambda f: 10e-9)
    schematic = noise_post.estimate(tmp_path, 27.0)
    body = [".subckt fc_sc1 A B", *extracted_lines(), ".ends fc_sc1"]
    (tmp_path / "cells.spice").write_text("\n".join(body) + "\n")
    extracted = noise_post.estimate(tmp_path, 27.0)
    assert extracted["cs1_ff"] == pytest.approx(4 * UNIT * 1e15, rel=1e-6)
    assert extracted["cp_ff"] == pytest.approx(schematic["cp_ff"], rel=1e-9)


def test_sampling_and_integrating_told_apart(tmp_path):
    # Cs1 of 2 units and Ci1 of 8 against 4 and 16, in either order of the lines
    for lines in (network_lines(2, 8), network_lines(2, 8)[::-1]):
        write_run(tmp_path, lambda f: 10e-9)
        (tmp_path / "cells.spice").write_text("\n".join([".subckt fc_sc1 A B", *lines, ".ends fc_sc1"]) + "\n")
        result = noise_post.estimate(tmp_path, 27.0)
        assert result["cs1_ff"] == pytest.approx(2 * UNIT * 1e15, rel=1e-6)
        assert result["cp_ff"] == pytest.approx((8 * UNIT / 0.75 - 10 * UNIT) * 1e15, rel=1e-6)


def test_unequal_halves_fail(tmp_path):
    write_run(tmp_path, lambda f: 20e-9)
    lines = network_lines()
    lines.remove("XCSN4 TOPN BOTN cap_cmim w=22.31u l=22.31u")
    (tmp_path / "cells.spice").write_text("\n".join([".subckt fc_sc1 A B", *lines, ".ends fc_sc1"]) + "\n")
    assert run_script(tmp_path).returncode != 0


def test_capacitors_from_the_deck(tmp_path):
    write_run(tmp_path, lambda f: 10e-9, cells=False)
    result = noise_post.estimate(tmp_path, 27.0)
    assert result["cs1_ff"] == pytest.approx((1.5e-15 * 25.8 ** 2 + 40e-18 * 4 * 25.8) * 1e15, rel=1e-6)


# ==============================================================================
# Broken inputs
# ==============================================================================

def run_script(folder, temperature="70"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP=temperature)
    return subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    write_run(tmp_path, lambda f: 20e-9)
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "noise_uv = " in done.stdout and "cp_ff = " in done.stdout


def test_missing_spectrum_fails(tmp_path):
    write_run(tmp_path, lambda f: 20e-9)
    (tmp_path / "noise_psd.txt").unlink()
    assert run_script(tmp_path).returncode != 0


def test_garbled_spectrum_fails(tmp_path):
    write_run(tmp_path, lambda f: 20e-9)
    (tmp_path / "noise_psd.txt").write_text("frequency inoise\n1e3 nan\n")
    assert run_script(tmp_path).returncode != 0


def test_short_spectrum_fails(tmp_path):
    write_run(tmp_path, lambda f: 20e-9)
    (tmp_path / "noise_psd.txt").write_text(" 1.0e+02 1.0e-08\n 1.0e+03 1.0e-08\n")
    assert run_script(tmp_path).returncode != 0


def test_missing_beta_fails(tmp_path):
    write_run(tmp_path, lambda f: 20e-9)
    (tmp_path / "run.log").write_text("gbw_hz = 4e7\n")
    assert run_script(tmp_path).returncode != 0


def test_missing_temperature_fails(tmp_path):
    write_run(tmp_path, lambda f: 20e-9)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_TEMP"}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    assert subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True).returncode != 0


def test_missing_capacitors_fail(tmp_path):
    write_run(tmp_path, lambda f: 20e-9)
    (tmp_path / "cells.spice").write_text(".subckt fc_ota1 A B\n.ends fc_ota1\n")
    assert run_script(tmp_path).returncode != 0


def test_network_without_integrating_capacitors_fails(tmp_path):
    write_run(tmp_path, lambda f: 20e-9)
    lines = [line for line in network_lines() if not line.startswith("XCI")]
    (tmp_path / "cells.spice").write_text("\n".join([".subckt fc_sc1 A B", *lines, ".ends fc_sc1"]) + "\n")
    assert run_script(tmp_path).returncode != 0
