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


def write_loop(folder, crossover=20e6):
    """A one-pole P2 loop, T = fu/(jf), so that |T/(1 + T)|^2 = 1/(1 + (f/fu)^2)."""
    with open(folder / "noise_loop.txt", "w") as out:
        for k in range(60, 181):
            f = 10 ** (k / 20)
            loop = crossover / (1j * f)
            out.write(f" {f:.10e}  {loop.real:.10e}  {loop.imag:.10e} \n")


def write_run(folder, density, beta=0.75, gbw=40e6, cells=True, deck_size="25.8u", top=0.0,
              crossover=20e6):
    """A run folder: wrdata spectrum and loop, deck log, and the network in cells.spice or in the deck."""
    frequencies = [10 ** (k / 20) for k in range(0, 181)]
    with open(folder / "noise_psd.txt", "w") as out:
        for f in frequencies:
            out.write(f" {f:.10e}  {density(f):.10e} \n")
    write_loop(folder, crossover)
    sampling = 4 * UNIT if cells else 1.5e-15 * 25.8 ** 2 + 40e-18 * 4 * 25.8
    (folder / "run.log").write_text(f"beta                =  {beta:.6e}\ngbw_hz = {gbw:.6g}\n"
                                    f"ctop_f = {top * sampling:.6e}\ncs1_f = {sampling:.6e}\n")
    if cells:
        body = [".subckt fc_sc1 A B", *network_lines(), ".ends fc_sc1"]
        (folder / "cells.spice").write_text("\n".join([".subckt fc_ota1 A B", ".ends fc_ota1", *body]) + "\n")
    else:
        (folder / "cells.spice").write_text(".subckt fc_ota1 A B\n.ends fc_ota1\n")
        lines = cmim_lines("CS", "PN", 1, deck_size) + cmim_lines("CI", "PN", 1, "89.4u")
        (folder / "run.sp").write_text("* deck\n" + "\n".join(lines) + "\n")


def one_pole_bandwidth(crossover, low=1.024e6, high=100e6):
    """fs/2 + int 1/(1 + (f/fu)^2) df from fs/2 to 100 MHz."""
    return low + crossover * (math.atan(high / crossover) - math.atan(low / crossover))


def expected(band_power, white_power, crossover, sampling, kelvin, top=0.0):
    gain = (1 + top) ** 2
    aliased = white_power * one_pole_bandwidth(crossover) / 128
    total = 4 * BOLTZMANN * kelvin / (128 * sampling) + gain * (band_power + aliased)
    return math.sqrt(total) * 1e6


# ==============================================================================
# Known spectra
# ==============================================================================

def test_white_spectrum(tmp_path):
    density = 20e-9
    write_run(tmp_path, lambda f: density)
    result = noise_post.estimate(tmp_path, 70.0)
    want = expected(density ** 2 * (8e3 - 10), density ** 2, 20e6, 4 * UNIT, 343.15)
    # log-log interpolation of |T/(1 + T)|^2 between the loop run's 20 points a decade
    assert result["noise_uv"] == pytest.approx(want, rel=1e-3)
    assert result["nbw_hz"] == pytest.approx(one_pole_bandwidth(20e6), rel=2e-3)
    assert result["cs1_ff"] == pytest.approx(4 * UNIT * 1e15, rel=1e-6)
    assert result["ktc_uv"] == pytest.approx(math.sqrt(4 * BOLTZMANN * 343.15 / (128 * 4 * UNIT)) * 1e6, rel=1e-6)


def test_flicker_spectrum(tmp_path):
    # S = K/f, so the band holds K ln(800); above fs/2 the loop integral takes K/f too
    constant = 1e-12
    write_run(tmp_path, lambda f: math.sqrt(constant / f))
    result = noise_post.estimate(tmp_path, 70.0)
    above = constant * 0.5 * math.log(1 + (100e6 / 20e6) ** 2) - constant * 0.5 * math.log(1 + (1.024e6 / 20e6) ** 2)
    aliased = (constant + above) / 128
    want = math.sqrt(4 * BOLTZMANN * 343.15 / (128 * 4 * UNIT) + constant * math.log(800) + aliased) * 1e6
    assert result["noise_uv"] == pytest.approx(want, rel=1e-3)
    assert result["flicker_uv"] == pytest.approx(math.sqrt(constant * math.log(800)) * 1e6, rel=1e-4)


def test_top_plate_refers_the_ota_noise(tmp_path):
    write_run(tmp_path, lambda f: 20e-9)
    bare = noise_post.estimate(tmp_path, 70.0)
    write_run(tmp_path, lambda f: 20e-9, top=0.3)
    topped = noise_post.estimate(tmp_path, 70.0)
    assert topped["referral"] == pytest.approx(1.3, rel=1e-6)
    assert topped["white_uv"] / bare["white_uv"] == pytest.approx(1.3, rel=1e-6)
    assert topped["flicker_uv"] / bare["flicker_uv"] == pytest.approx(1.3, rel=1e-6)
    assert topped["ktc_uv"] == pytest.approx(bare["ktc_uv"], rel=1e-9)


def test_summing_node_parasitic_refers_nothing(tmp_path):
    write_run(tmp_path, lambda f: 20e-9, beta=0.75)
    light = noise_post.estimate(tmp_path, 70.0)
    write_run(tmp_path, lambda f: 20e-9, beta=0.6)
    heavy = noise_post.estimate(tmp_path, 70.0)
    assert heavy["cp_ff"] > light["cp_ff"] + 1000
    assert heavy["noise_uv"] == pytest.approx(light["noise_uv"], rel=1e-9)


def test_temperature_scales_kt_over_c(tmp_path):
    write_run(tmp_path, lambda f: 1e-9)
    cold = noise_post.estimate(tmp_path, 0.0)["ktc_uv"]
    hot = noise_post.estimate(tmp_path, 70.0)["ktc_uv"]
    assert hot / cold == pytest.approx(math.sqrt(343.15 / 273.15), rel=1e-6)


def test_loop_bandwidth_enters_white_term(tmp_path):
    write_run(tmp_path, lambda f: 10e-9, crossover=10e6)
    slow = noise_post.estimate(tmp_path, 27.0)["white_uv"]
    write_run(tmp_path, lambda f: 10e-9, crossover=20e6)
    fast = noise_post.estimate(tmp_path, 27.0)["white_uv"]
    ratio = one_pole_bandwidth(20e6) / one_pole_bandwidth(10e6)
    assert fast / slow == pytest.approx(math.sqrt(ratio), rel=1e-3)


def test_rising_density_adds_to_the_white_term(tmp_path):
    write_run(tmp_path, lambda f: 10e-9)
    flat = noise_post.estimate(tmp_path, 27.0)
    write_run(tmp_path, lambda f: 10e-9 * (1 + f / 20e6))
    rising = noise_post.estimate(tmp_path, 27.0)
    assert rising["nbw_hz"] > 1.5 * flat["nbw_hz"]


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
        (tmp_path / "run.log").write_text(f"beta = 0.75\ngbw_hz = 4e7\nctop_f = 0\ncs1_f = {2 * UNIT:.6e}\n")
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
    assert "noise_uv = " in done.stdout and "ctop_ff = " in done.stdout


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


def test_missing_loop_fails(tmp_path):
    write_run(tmp_path, lambda f: 20e-9)
    (tmp_path / "noise_loop.txt").unlink()
    assert run_script(tmp_path).returncode != 0


def test_garbled_loop_fails(tmp_path):
    write_run(tmp_path, lambda f: 20e-9)
    (tmp_path / "noise_loop.txt").write_text(" 1e3 2 \n 1e9 1 0\n")
    assert run_script(tmp_path).returncode != 0


def test_short_loop_fails(tmp_path):
    write_run(tmp_path, lambda f: 20e-9)
    lines = (tmp_path / "noise_loop.txt").read_text().splitlines()
    (tmp_path / "noise_loop.txt").write_text("\n".join(lines[:100]) + "\n")
    assert run_script(tmp_path).returncode != 0


def test_missing_top_plate_fails(tmp_path):
    write_run(tmp_path, lambda f: 20e-9)
    (tmp_path / "run.log").write_text("beta = 0.75\ngbw_hz = 4e7\ncs1_f = 3e-12\n")
    assert run_script(tmp_path).returncode != 0


def test_sampling_capacitor_of_another_network_fails(tmp_path):
    write_run(tmp_path, lambda f: 20e-9)
    (tmp_path / "run.log").write_text(f"beta = 0.75\ngbw_hz = 4e7\nctop_f = 0\ncs1_f = {8 * UNIT:.6e}\n")
    assert run_script(tmp_path).returncode != 0
