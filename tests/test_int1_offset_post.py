# ------------------------------------------------------------------------------
# test_int1_offset_post.py    offset step of integrator 1 on known records
# ------------------------------------------------------------------------------

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "tools", "int1_offset_post.py")
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import fc_measure as fm  # noqa: E402
import int1_offset_post as post  # noqa: E402

VDD = 1.2
PERIOD = 1 / 2.048e6
VIN = [-0.3, -0.1, -0.2, -0.3, 0.3, -0.3, 0.0, 0.3, 0.1, 0.1]
Y1 = [1, -1, -1, -1, 1, 1, -1, -1, 1, 1]


def stage_one(offset, a1=0.25, kd=-0.15, leak=-3e-4, k0=-1e-4, referral=1.0):
    v1 = [0.0]
    for n in range(len(VIN)):
        v1.append(v1[n] + k0 + a1 * VIN[n] + kd * Y1[n] + leak * v1[n] + a1 * referral * offset)
    return v1


def write_record(path, v1):
    """CLK high in P1 with V1 held, V1 moving and Y1 set in P2, RST released before the first clock."""
    clocks = len(v1)
    time = np.arange(0, clocks * PERIOD - PERIOD / 128, PERIOD / 64)
    phase = (time / PERIOD) % 1
    index = np.minimum((time / PERIOD).astype(int), clocks - 1)
    clock = np.where(phase < 0.5, VDD, 0.0)
    reset = np.where(time < 0.4 * PERIOD, VDD, 0.0)
    held = np.array(v1)[index]
    later = np.array(v1[1:] + [v1[-1]])[index]
    level = np.where(phase < 0.75, held, later)
    vin = np.array(VIN + [VIN[-1]])[np.minimum(index, len(VIN))]
    decision = np.where(np.array(Y1 + [Y1[-1]])[np.minimum(index, len(Y1))] > 0, VDD, 0.0)
    decision = np.where(phase < 0.5, np.roll(decision, 32), decision)
    phase2 = np.where(phase >= 0.5, VDD, 0.0)
    phase2d = np.where(phase >= 0.52, VDD, 0.0)
    supply = np.full_like(time, VDD)
    columns = [time, clock, reset, phase2, phase2d, vin, level, decision, supply]
    np.savetxt(path, np.column_stack(columns), header=" ".join(post.COLUMNS), comments="")


def samples(offset, **options):
    v1 = stage_one(offset, **options)
    return np.array(VIN), np.array(v1[:-1]), np.array(Y1), np.sign(offset)


# ==============================================================================
# Fit
# ==============================================================================

def test_fit_offset_known():
    fit = post.fit_offset([samples(1e-3), samples(-1e-3)])
    assert fit["a1"] == pytest.approx(0.25, rel=1e-9)
    assert fit["offset_ratio"] == pytest.approx(1.0, rel=1e-9)
    assert fit["offset_step_uv"] == pytest.approx(500.0, rel=1e-9)


def test_fit_offset_in_both_orders():
    forward = post.fit_offset([samples(1e-3, referral=1.04), samples(-1e-3, referral=1.04)])
    backward = post.fit_offset([samples(-1e-3, referral=1.04), samples(1e-3, referral=1.04)])
    assert forward["offset_ratio"] == pytest.approx(1.04, rel=1e-9)
    assert backward["offset_ratio"] == pytest.approx(1.04, rel=1e-9)


def test_fit_offset_catches_sign_and_factor_of_two():
    swapped = post.fit_offset([(*samples(-1e-3)[:3], 1.0), (*samples(1e-3)[:3], -1.0)])
    assert swapped["offset_ratio"] == pytest.approx(-1.0, rel=1e-9)
    doubled = post.fit_offset([samples(1e-3, referral=2.0), samples(-1e-3, referral=2.0)])
    assert doubled["offset_ratio"] == pytest.approx(2.0, rel=1e-9)


def test_fit_offset_rejects():
    with pytest.raises(fm.MeasureError):
        post.fit_offset([samples(1e-3), samples(1e-3)])
    short = tuple(x[:4] if hasattr(x, "__len__") else x for x in samples(1e-3))
    with pytest.raises(fm.MeasureError):
        post.fit_offset([short, samples(-1e-3)])
    vin, v1, y1, sign = samples(1e-3)
    with pytest.raises(fm.MeasureError):
        post.fit_offset([(vin, v1, y1 * 0.5, sign), samples(-1e-3)])


def test_top_plate_referral():
    fit = post.fit_offset([samples(1e-3, referral=1.04), samples(-1e-3, referral=1.04)])
    figures = post.with_top_plate(fit, {"cs1_f": 6e-12, "ctop_f": 0.24e-12})
    assert figures["referral"] == pytest.approx(1.04, rel=1e-12)
    assert figures["offset_ratio_top"] == pytest.approx(1.0, rel=1e-9)
    assert figures["ctop_ff"] == pytest.approx(240.0, rel=1e-12)


# ==============================================================================
# Records and files
# ==============================================================================

def test_clock_samples_of_a_record(tmp_path):
    v1 = stage_one(1e-3)
    write_record(tmp_path / "offset_plus.txt", v1)
    vin, held, y1 = post.clock_samples(fm.load_record(tmp_path / "offset_plus.txt", post.COLUMNS))
    assert len(held) == len(v1)
    assert np.allclose(held, v1, atol=1e-12)
    assert np.allclose(vin[:len(VIN)], VIN, atol=1e-12)
    assert np.array_equal(y1[:len(Y1)], Y1)


def test_measure_from_records(tmp_path, monkeypatch):
    write_record(tmp_path / "offset_plus.txt", stage_one(1e-3, referral=1.04))
    write_record(tmp_path / "offset_minus.txt", stage_one(-1e-3, referral=1.04))
    monkeypatch.setattr(post, "top_plate", lambda folder, environment: {"cs1_f": 6e-12, "ctop_f": 0.24e-12})
    figures = post.measure(tmp_path)
    assert figures["offset_ratio"] == pytest.approx(1.04, rel=1e-6)
    assert figures["offset_ratio_top"] == pytest.approx(1.0, rel=1e-6)


def test_read_top_plate(tmp_path):
    (tmp_path / "top_plate.txt").write_text("cs1_f = 6.0e-12\nctop_f = 2.4e-13\n")
    assert post.read_top_plate(tmp_path / "top_plate.txt") == {"cs1_f": 6e-12, "ctop_f": 2.4e-13}
    for text in ("cs1_f = 6.0e-12\n", "cs1_f = 6e-12\nctop_f = x\n", "cs1_f = 0\nctop_f = 1e-13\n",
                 "cs1_f = 6e-12\nctop_f = -1e-13\n"):
        (tmp_path / "top_plate.txt").write_text(text)
        with pytest.raises(fm.MeasureError):
            post.read_top_plate(tmp_path / "top_plate.txt")
    with pytest.raises(fm.MeasureError):
        post.read_top_plate(tmp_path / "none.txt")


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)


def test_missing_run_fails(tmp_path):
    write_record(tmp_path / "offset_plus.txt", stage_one(1e-3))
    assert run_script(tmp_path).returncode != 0


def test_garbled_run_fails(tmp_path):
    write_record(tmp_path / "offset_plus.txt", stage_one(1e-3))
    (tmp_path / "offset_minus.txt").write_text("time clock\n0 x\n")
    assert run_script(tmp_path).returncode != 0


def test_missing_netlist_fails(tmp_path):
    write_record(tmp_path / "offset_plus.txt", stage_one(1e-3))
    write_record(tmp_path / "offset_minus.txt", stage_one(-1e-3))
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
    assert done.returncode != 0 and "SIGNOFF_HEADER" in done.stderr


def test_header_cut_from_the_deck(tmp_path):
    (tmp_path / "run.sp").write_text("* run at tt\n.lib models.lib mos_tt\n.temp 27\n.param vdd=1.2\n"
                                     ".include cells.spice\nV1 a 0 1\n")
    environment = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    path = post.header_path(tmp_path, environment)
    assert open(path).read() == ".lib models.lib mos_tt\n.temp 27\n.param vdd=1.2\n"
    (tmp_path / "header.spice").write_text(".lib given.lib mos_tt\n")
    assert post.header_path(tmp_path, environment) == str(tmp_path / "header.spice")


def test_deck_without_a_header_fails(tmp_path):
    environment = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    with pytest.raises(fm.MeasureError):
        post.header_path(tmp_path, environment)
    (tmp_path / "run.sp").write_text("* run\n.include cells.spice\n")
    with pytest.raises(fm.MeasureError):
        post.header_path(tmp_path, environment)


# ==============================================================================
# Clock timing
# ==============================================================================

def clock_record(period=1e-6, release=2.2e-6, clocks=8):
    time = np.linspace(0, clocks * period, clocks * 400 + 1)
    clock = np.where((time % period) < period / 2, 1.2, 0.0)
    reset = np.where(time < release, 1.2, 0.0)
    return time, reset, clock


def test_clock_timing_known_clock():
    time, reset, clock = clock_record()
    release, falling, period = fm.clock_timing(time, reset, clock, 0.6, 3)
    assert release == pytest.approx(2.2e-6, abs=3e-9)
    assert period == pytest.approx(1e-6, rel=1e-3)
    assert falling[0] == pytest.approx(0.5e-6, abs=3e-9)


def test_clock_timing_reads_the_falling_edge_of_reset():
    time, reset, clock = clock_record()
    with pytest.raises(fm.MeasureError):
        fm.clock_timing(time, 1.2 - reset, clock, 0.6, 3)


def test_clock_timing_needs_its_edges():
    time, reset, clock = clock_record(clocks=2)
    with pytest.raises(fm.MeasureError):
        fm.clock_timing(time, reset, clock, 0.6, 3)
