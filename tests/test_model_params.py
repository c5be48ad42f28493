# ------------------------------------------------------------------------------
# test_model_params.py    model parameter fits on known answers
# ------------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "tools", "model_params.py")
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import model_params as mp  # noqa: E402

BOLTZMANN = 1.380649e-23
VDD = 1.2

# the bench's inputs, clock by clock after reset
VIN = [-0.3, -0.1, -0.2, -0.3, 0.3, -0.3, 0.0, 0.3, 0.1, 0.1]
Y1 = [1, -1, -1, -1, 1, 1, -1, -1, 1, 1]
Y2 = [1, 1, 1, -1, -1, -1, 1, -1, 1, 1]

STAGE1 = {"k0": -1e-4, "kx": 0.25, "kd": -0.15, "l1": -3e-4}
STAGE2 = {"k0": -3e-5, "kv": -0.79, "ky": 0.12, "kf": -0.118, "l2": -4e-4}


def stage_record(stage1=STAGE1, stage2=STAGE2):
    v1, v2 = [0.0], [0.0]
    for n in range(len(VIN)):
        v1.append(v1[n] + stage1["k0"] + stage1["kx"] * VIN[n] + stage1["kd"] * Y1[n] + stage1["l1"] * v1[n])
        v2.append(v2[n] + stage2["k0"] + stage2["kv"] * v1[n] + stage2["ky"] * Y1[n]
                  + stage2["kf"] * Y2[n] + stage2["l2"] * v2[n])
    return v1, v2


def stage_samples(**options):
    v1, v2 = stage_record(**options)
    return v1[:-1], v2[:-1]


# ==============================================================================
# Parameter file
# ==============================================================================

def test_read_params_good():
    params = mp.read_params(os.path.join(CASES, "model_params_good.txt"))
    assert set(params) == set(mp.NAMES)
    assert params["s2_kv"] == -0.8
    assert params["fs_hz"] == 2.048e6
    assert all(isinstance(value, float) for value in params.values())


def test_write_then_read(tmp_path):
    params = mp.read_params(os.path.join(CASES, "model_params_good.txt"))
    params["cmp1_offset_v"] = 1.234567891e-3
    mp.write_params(params, tmp_path / "params.txt")
    again = mp.read_params(tmp_path / "params.txt")
    assert again == pytest.approx(params, rel=1e-9)


@pytest.mark.parametrize("case", ["missing", "unknown", "garbled", "twice"])
def test_read_params_rejects(case):
    with pytest.raises(mp.ParamsError):
        mp.read_params(os.path.join(CASES, f"model_params_{case}.txt"))


def test_read_params_no_file(tmp_path):
    with pytest.raises(mp.ParamsError):
        mp.read_params(tmp_path / "none.txt")


def test_write_params_rejects_nan_and_missing(tmp_path):
    params = mp.read_params(os.path.join(CASES, "model_params_good.txt"))
    bad = dict(params, s1_kx=float("nan"))
    with pytest.raises(mp.ParamsError):
        mp.write_params(bad, tmp_path / "params.txt")
    del params["ota2_slew_v_per_s"]
    with pytest.raises(mp.ParamsError):
        mp.write_params(params, tmp_path / "params.txt")


# ==============================================================================
# Integrator coefficients
# ==============================================================================

def test_fit_coefficients_known():
    v1, v2 = stage_samples()
    fit = mp.fit_coefficients(VIN, v1, v2, Y1, Y2)
    assert fit["s1_kx"] == pytest.approx(0.25, rel=1e-9)
    assert fit["s1_kd_v"] == pytest.approx(-0.15, rel=1e-9)
    assert fit["s1_k0_v"] == pytest.approx(-1e-4, rel=1e-6)
    assert fit["s2_kv"] == pytest.approx(-0.79, rel=1e-9)
    assert fit["s2_ky_v"] == pytest.approx(0.12, rel=1e-9)
    assert fit["s2_kf_v"] == pytest.approx(-0.118, rel=1e-9)
    assert fit["s1_rms_v"] < 1e-12 and fit["s2_rms_v"] < 1e-12


def test_fit_coefficients_keeps_the_decisions_apart():
    v1, v2 = stage_samples()
    fit = mp.fit_coefficients(VIN, v1, v2, Y2, Y1)
    assert fit["s1_rms_v"] > 1e-3


def test_fit_coefficients_sign_of_stage_two():
    v1, v2 = stage_samples(stage2=dict(STAGE2, kv=0.79, ky=-0.12))
    fit = mp.fit_coefficients(VIN, v1, v2, Y1, Y2)
    assert fit["s2_kv"] == pytest.approx(0.79, rel=1e-9)
    assert fit["s2_ky_v"] == pytest.approx(-0.12, rel=1e-9)


def test_fit_coefficients_rejects():
    v1, v2 = stage_samples()
    with pytest.raises(mp.ParamsError):
        mp.fit_coefficients(VIN[:-1], v1, v2, Y1, Y2)
    with pytest.raises(mp.ParamsError):
        mp.fit_coefficients(VIN, v1, v2, [0.5] + Y1[1:], Y2)
    with pytest.raises(mp.ParamsError):
        mp.fit_coefficients([0.1] * len(VIN), v1, v2, Y1, Y2)


def write_coefficient_record(path, points=64, reset_clocks=3, p2_share=0.45):
    """Stepwise waveforms of the coefficients deck: P2 high for p2_share of a clock."""
    period = 1 / 2.048e6
    v1, v2 = stage_record()
    clocks = reset_clocks + len(VIN) + 1
    steps = clocks * points
    time = np.arange(steps) * period / points
    phase = np.arange(steps) % points
    after = np.arange(steps) // points - reset_clocks

    clk = np.where(phase < points // 2, VDD, 0.0)
    rst = np.where(time < (reset_clocks - 0.25) * period, VDD, 0.0)
    p2_start = points // 2 + 2
    p2 = np.where((phase >= p2_start) & (phase < p2_start + round(p2_share * points)), VDD, 0.0)
    p2d = np.where((phase >= p2_start + 1) & (phase < p2_start + round(p2_share * points)), VDD, 0.0)

    # the input moves in the middle of P2, V1 and V2 at the end of P2, decisions after CLK falls
    index = lambda k: np.clip(k, 0, len(VIN) - 1)  # noqa: E731
    vin = np.array(VIN)[index(np.where(phase >= 3 * points // 4, after + 1, after))]
    held1 = np.array(v1)[np.clip(after, 0, len(VIN))]
    held2 = np.array(v2)[np.clip(after, 0, len(VIN))]
    y_index = index(np.where(phase > points // 2, after, after - 1))
    dec1 = np.where(np.array(Y1)[y_index] > 0, VDD, 0.0)
    dec2 = np.where(np.array(Y2)[y_index] > 0, VDD, 0.0)
    columns = [time, clk, rst, p2, p2d, vin, held1, held2, dec1, dec2, np.full(steps, VDD)]
    np.savetxt(path, np.column_stack(columns), header=" ".join(mp.COEFFICIENT_COLUMNS), comments="")
    return period


def test_coefficients_from_record(tmp_path):
    period = write_coefficient_record(tmp_path / "coefficients.txt")
    fit = mp.coefficients_from_record(tmp_path / "coefficients.txt")
    assert fit["s1_kx"] == pytest.approx(0.25, rel=1e-6)
    assert fit["s1_kd_v"] == pytest.approx(-0.15, rel=1e-6)
    assert fit["s2_kv"] == pytest.approx(-0.79, rel=1e-6)
    assert fit["s2_kf_v"] == pytest.approx(-0.118, rel=1e-6)
    assert fit["p2_width_s"] == pytest.approx(0.45 * period, rel=0.02)
    assert fit["clocks"] == len(VIN)


def test_coefficients_from_record_garbled(tmp_path):
    write_coefficient_record(tmp_path / "coefficients.txt")
    lines = (tmp_path / "coefficients.txt").read_text().splitlines()
    lines[40] = lines[40].replace(lines[40].split()[6], "nan")
    (tmp_path / "coefficients.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(mp.ParamsError):
        mp.coefficients_from_record(tmp_path / "coefficients.txt")
    with pytest.raises(mp.ParamsError):
        mp.coefficients_from_record(tmp_path / "none.txt")


# ==============================================================================
# OTA gain and slewing
# ==============================================================================

def sweep(peak=2.5e4, knee_low=-0.55, knee_high=0.65, width=0.05):
    """An output that follows its target with a gain that falls off beyond two knees."""
    vod = np.linspace(-1.1, 1.1, 221)
    gain = peak / (1 + np.exp((vod - knee_high) / width) + np.exp((knee_low - vod) / width))
    vid = np.concatenate([[0.0], np.cumsum(np.diff(vod) / (0.5 * (gain[1:] + gain[:-1])))])
    return vod, vid - np.interp(0.0, vod, vid), gain


def collapse_point(peak, knee, width, side):
    return knee + side * width * math.log(peak / 10 - 1)


def test_gain_table_limits_and_levels():
    vod, vid, gain = sweep()
    table = mp.gain_table(vod, vid)
    assert table["vout_min_v"] == pytest.approx(collapse_point(2.5e4, -0.55, 0.05, -1), abs=2e-3)
    assert table["vout_max_v"] == pytest.approx(collapse_point(2.5e4, 0.65, 0.05, 1), abs=2e-3)
    assert table["levels"] == sorted(table["levels"])
    assert table["levels"][0] == table["vout_min_v"] and table["levels"][-1] == table["vout_max_v"]
    assert table["gains"][0] == pytest.approx(10, rel=0.01)
    assert table["gains"][-1] == pytest.approx(10, rel=0.01)
    for level, value in zip(table["levels"][1:-1], table["gains"][1:-1]):
        assert value == pytest.approx(np.interp(level, vod, gain), rel=0.02)


def test_gain_table_mirrored_sweep():
    vod, vid, _ = sweep(knee_low=-0.65, knee_high=0.55)
    table = mp.gain_table(vod, vid)
    assert table["vout_max_v"] == pytest.approx(collapse_point(2.5e4, 0.55, 0.05, 1), abs=2e-3)
    assert table["vout_min_v"] == pytest.approx(collapse_point(2.5e4, -0.65, 0.05, -1), abs=2e-3)


def test_gain_table_ignores_a_jump_beyond_the_limit():
    vod, vid, _ = sweep()
    vod[2], vid[2] = -0.72, -0.46
    table = mp.gain_table(vod, vid)
    assert table["vout_min_v"] == pytest.approx(collapse_point(2.5e4, -0.55, 0.05, -1), abs=2e-3)
    assert table["vout_max_v"] == pytest.approx(collapse_point(2.5e4, 0.65, 0.05, 1), abs=2e-3)


def test_gain_table_limit_at_the_sweep_end():
    vod, vid, _ = sweep()
    assert vod[15] < collapse_point(2.5e4, -0.55, 0.05, -1) < vod[16]
    table = mp.gain_table(vod[15:], vid[15:])
    assert table["vout_min_v"] == pytest.approx(collapse_point(2.5e4, -0.55, 0.05, -1), abs=2e-3)
    with pytest.raises(mp.ParamsError):
        mp.gain_table(vod[16:], vid[16:])


def test_gain_table_rejects():
    vod, vid, _ = sweep(knee_low=-2, knee_high=2)
    with pytest.raises(mp.ParamsError):
        mp.gain_table(vod, vid)
    vod, vid, _ = sweep()
    with pytest.raises(mp.ParamsError):
        mp.gain_table(vod, -vid)
    with pytest.raises(mp.ParamsError):
        mp.gain_table(vod[:4], vid[:4])
    vid[50] = np.nan
    with pytest.raises(mp.ParamsError):
        mp.gain_table(vod, vid)


def step_response(rate=16e6, kick=-0.38, final=0.3, tau=8e-9, t_step=10e-9):
    """Kick at the step, a straight slew back, then exponential settling."""
    time = np.linspace(0, 300e-9, 3001)
    knee = final - rate * tau
    t_knee = t_step + 2e-9 + (knee - kick) / rate
    vod = np.where(time < t_step, 0.0,
                   np.where(time < t_step + 2e-9, kick * (time - t_step) / 2e-9,
                            np.where(time < t_knee, kick + rate * (time - t_step - 2e-9),
                                     final - (final - knee) * np.exp(-(time - t_knee) / tau))))
    return time, vod


def test_slew_rate_known():
    time, vod = step_response()
    assert mp.slew_rate(time, vod, 10e-9) == pytest.approx(16e6, rel=0.01)
    time, vod = step_response(rate=32e6)
    assert mp.slew_rate(time, vod, 10e-9) == pytest.approx(32e6, rel=0.01)


def test_slew_rate_falling_step():
    time, vod = step_response()
    assert mp.slew_rate(time, -vod, 10e-9) == pytest.approx(16e6, rel=0.01)


def test_slew_rate_rejects():
    time, vod = step_response()
    with pytest.raises(mp.ParamsError):
        mp.slew_rate(time, 0.01 * vod, 10e-9)
    time, vod = step_response(tau=200e-9)
    with pytest.raises(mp.ParamsError):
        mp.slew_rate(time, vod, 10e-9)


# ==============================================================================
# Noise
# ==============================================================================

def noise_table(flicker=3.6e-12, white=8e-17):
    frequency = np.logspace(-1, 9, 201)
    return np.column_stack([frequency, flicker / frequency + white])


def test_fit_noise_known():
    fit = mp.fit_noise(noise_table(), 2.048e6)
    assert fit["white"] == pytest.approx(8e-17 + 3.6e-12 / 1.024e6, rel=1e-3)
    assert fit["flicker"] == pytest.approx(3.6e-12, rel=0.01)
    assert abs(fit["check_db"]) < 0.05
    fit = mp.fit_noise(noise_table(flicker=7.2e-12), 128e3)
    assert fit["flicker"] == pytest.approx(7.2e-12, rel=0.01)


def test_fit_noise_check_sees_a_slope_that_is_not_one_over_f():
    frequency = np.logspace(-1, 9, 201)
    steep = np.column_stack([frequency, 3.6e-12 * (1e3 / frequency) ** 1.6 / 1e3 + 8e-17])
    fit = mp.fit_noise(steep, 2.048e6)
    assert fit["check_db"] < -mp.FLICKER_CHECK_DB


def test_fit_noise_rejects():
    table = noise_table()
    with pytest.raises(mp.ParamsError):
        mp.fit_noise(table[::-1], 2.048e6)
    with pytest.raises(mp.ParamsError):
        mp.fit_noise(np.column_stack([table[:, 0], -table[:, 1]]), 2.048e6)
    with pytest.raises(mp.ParamsError):
        mp.fit_noise(noise_table(flicker=0.0), 2.048e6)


def one_pole_loop(crossover=20e6):
    frequency = np.logspace(3, 9, 121)
    loop = crossover / (1j * frequency)
    return np.column_stack([frequency, loop.real, loop.imag])


def one_pole_bandwidth(crossover, fs=2.048e6, high=100e6):
    return fs / 2 + crossover * (math.atan(high / crossover) - math.atan(fs / 2 / crossover))


def test_loop_noise_power_of_one_pole():
    got = mp.loop_noise_power(noise_table(flicker=0.0), one_pole_loop(), 2.048e6)
    assert got == pytest.approx(8e-17 * one_pole_bandwidth(20e6), rel=2e-3)
    twice = mp.loop_noise_power(noise_table(flicker=0.0), one_pole_loop(40e6), 2.048e6)
    assert twice / got == pytest.approx(one_pole_bandwidth(40e6) / one_pole_bandwidth(20e6), rel=2e-3)


def test_loop_noise_power_rejects():
    with pytest.raises(mp.ParamsError):
        mp.loop_noise_power(noise_table(), one_pole_loop()[:60], 2.048e6)
    with pytest.raises(mp.ParamsError):
        mp.loop_noise_power(noise_table(), one_pole_loop()[:, :2], 2.048e6)
    with pytest.raises(mp.ParamsError):
        mp.loop_noise_power(noise_table(), one_pole_loop()[::-1], 2.048e6)


def blocks_folder(folder, flicker=3.6e-12, white=8e-17, crossover=20e6, top=0.0, sampling=6e-12):
    """A mode's block runs as the estimate reads them, and the netlist of both networks."""
    table = noise_table(flicker, white)
    np.savetxt(folder / "ota1_noise.txt", np.column_stack([table[:, 0], np.sqrt(table[:, 1])]), fmt="%.10e")
    np.savetxt(folder / "ota1_loop.txt", one_pole_loop(crossover), fmt="%.10e")
    (folder / "ota1_figures.txt").write_text(
        f"beta = 0.75\nloop_ugf_hz = 1.5e7\ncs1_f = {sampling:.6e}\nctop_f = {top * sampling:.6e}\n")
    text = "".join(open(os.path.join(HERE, "..", "ip", name)).read() for name in ("fc_sc1.spice", "fc_sc2.spice"))
    (folder / "cells.spice").write_text(text)
    return folder, folder / "cells.spice"


def stage_two_term(capacitors, kelvin, fs, low, high):
    kt = BOLTZMANN * kelvin
    per_clock = sum((capacitors[name] / capacitors["ci2_f"]) ** 2 * 4 * kt / capacitors[name]
                    for name in ("c2v_f", "c2y_f", "c2f_f")) * (capacitors["ci2_f"] / capacitors["c2y_f"]) ** 2
    grid = np.linspace(low, high, 20001)
    shaped = np.trapezoid(4 * np.sin(np.pi * grid / fs) ** 2, grid)
    return per_clock * shaped / (fs / 2)


def test_noise_estimate_white(tmp_path):
    blocks, netlist = blocks_folder(tmp_path, flicker=0.0)
    got = mp.noise_estimate_v2(blocks, netlist, 27.0, 2.048e6, 10.0, 8e3)
    capacitors = mp.netlist_capacitors(netlist)
    kt = BOLTZMANN * 300.15
    spread = (4 * kt / capacitors["cs1_f"] + 8e-17 * one_pole_bandwidth(20e6)) * (8e3 - 10) / 1.024e6
    stage2 = stage_two_term(capacitors, 300.15, 2.048e6, 10.0, 8e3)
    assert got == pytest.approx(spread + stage2, rel=2e-3)
    assert 0 < stage2 < 0.05 * spread


def test_noise_estimate_top_plate_and_flicker(tmp_path):
    blocks, netlist = blocks_folder(tmp_path, flicker=0.0)
    base = mp.noise_estimate_v2(blocks, netlist, 27.0, 2.048e6, 10.0, 8e3)
    blocks, netlist = blocks_folder(tmp_path, flicker=3.6e-12)
    flicker = mp.noise_estimate_v2(blocks, netlist, 27.0, 2.048e6, 10.0, 8e3)
    # the flicker density above fs/2 adds a little to the aliased part
    assert flicker - base == pytest.approx(3.6e-12 * math.log(800), rel=0.02)
    blocks, netlist = blocks_folder(tmp_path, flicker=3.6e-12, top=0.1)
    topped = mp.noise_estimate_v2(blocks, netlist, 27.0, 2.048e6, 10.0, 8e3)
    kt = BOLTZMANN * 300.15
    ktc = 4 * kt / mp.netlist_capacitors(netlist)["cs1_f"] * (8e3 - 10) / 1.024e6
    stage2 = stage_two_term(mp.netlist_capacitors(netlist), 300.15, 2.048e6, 10.0, 8e3)
    assert topped - ktc - stage2 == pytest.approx(1.1 ** 2 * (flicker - ktc - stage2), rel=1e-6)


def test_noise_estimate_reads_no_parameter_file(tmp_path):
    blocks, netlist = blocks_folder(tmp_path)
    (tmp_path / "params_h.txt").write_text("garbled\n")
    assert mp.noise_estimate_v2(blocks, netlist, 27.0, 2.048e6, 10.0, 8e3) > 0


def test_noise_estimate_rejects(tmp_path):
    blocks, netlist = blocks_folder(tmp_path)
    with pytest.raises(mp.ParamsError):
        mp.noise_estimate_v2(blocks, netlist, 27.0, 2.048e6, 8e3, 10.0)
    with pytest.raises(mp.ParamsError):
        mp.noise_estimate_v2(blocks, netlist, 27.0, 2.048e6, 10.0, 2e6)
    (tmp_path / "ota1_noise.txt").write_text("1 2\n3 x\n4 5\n")
    with pytest.raises(mp.ParamsError):
        mp.noise_estimate_v2(blocks, netlist, 27.0, 2.048e6, 10.0, 8e3)
    blocks, netlist = blocks_folder(tmp_path)
    (tmp_path / "ota1_loop.txt").unlink()
    with pytest.raises(mp.ParamsError):
        mp.noise_estimate_v2(blocks, netlist, 27.0, 2.048e6, 10.0, 8e3)
    blocks, netlist = blocks_folder(tmp_path)
    (tmp_path / "ota1_figures.txt").write_text("beta = 0.75\ncs1_f = 6e-12\n")
    with pytest.raises(mp.ParamsError):
        mp.noise_estimate_v2(blocks, netlist, 27.0, 2.048e6, 10.0, 8e3)


# ==============================================================================
# Netlist, comparators and command line
# ==============================================================================

def test_netlist_capacitors(tmp_path):
    text = "".join(open(os.path.join(HERE, "..", "ip", name)).read() for name in ("fc_sc1.spice", "fc_sc2.spice"))
    (tmp_path / "cells.spice").write_text(text)
    values = mp.netlist_capacitors(tmp_path / "cells.spice")
    unit = 1.5e-15 * 8.11 ** 2 + 40e-18 * 4 * 8.11
    assert values["c2v_f"] == pytest.approx(4 * unit, rel=1e-9)
    assert values["c2y_f"] == pytest.approx(unit, rel=1e-9)
    assert values["c2f_f"] == pytest.approx(unit, rel=1e-9)
    assert values["ci2_f"] == pytest.approx(5 * unit, rel=1e-9)
    assert values["ci1_f"] == pytest.approx(4 * values["cs1_f"], rel=1e-9)


def test_netlist_capacitors_average_unequal_halves(tmp_path):
    sc2 = open(os.path.join(HERE, "..", "ip", "fc_sc2.spice")).read()
    dropped = "XCVP4  TOPP BVP cap_cmim w=8.11u l=8.11u            $ unit\n"
    assert dropped in sc2
    text = open(os.path.join(HERE, "..", "ip", "fc_sc1.spice")).read() + sc2.replace(dropped, "")
    (tmp_path / "cells.spice").write_text(text)
    values = mp.netlist_capacitors(tmp_path / "cells.spice")
    unit = 1.5e-15 * 8.11 ** 2 + 40e-18 * 4 * 8.11
    assert values["c2v_f"] == pytest.approx(3.5 * unit, rel=1e-9)
    assert values["c2y_f"] == pytest.approx(unit, rel=1e-9)


def test_netlist_capacitors_missing_cell(tmp_path):
    (tmp_path / "cells.spice").write_text(open(os.path.join(HERE, "..", "ip", "fc_sc1.spice")).read())
    with pytest.raises(mp.ParamsError):
        mp.netlist_capacitors(tmp_path / "cells.spice")


def write_search(path, first, second):
    time = np.linspace(0, 725e-9, 30)
    acc1 = np.linspace(0, first, 30)
    acc2 = np.linspace(0, second, 30)
    decisions = np.where(np.arange(30) % 2, VDD, 0.0)
    np.savetxt(path, np.column_stack([time, acc1, acc2, decisions, decisions[::-1]]),
               header="time offset1 offset2 decision1 decision2", comments="")


def test_comparator_offsets(tmp_path):
    write_search(tmp_path / "comparators.txt", 3e-3, -5e-3)
    assert mp.comparator_offsets(tmp_path / "comparators.txt") == pytest.approx([3e-3, -5e-3])
    write_search(tmp_path / "comparators.txt", -5e-3, 3e-3)
    assert mp.comparator_offsets(tmp_path / "comparators.txt") == pytest.approx([-5e-3, 3e-3])


def test_comparator_offsets_at_the_limit(tmp_path):
    write_search(tmp_path / "comparators.txt", 0.064, 1e-3)
    with pytest.raises(mp.ParamsError):
        mp.comparator_offsets(tmp_path / "comparators.txt")


def test_command_without_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, SCRIPT, "--mode", "h", "--out", str(tmp_path / "p.txt")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""


def test_characterise_without_header(tmp_path):
    with pytest.raises(mp.ParamsError):
        mp.characterise("h", tmp_path, {"SIGNOFF_NETLIST": "x", "SIGNOFF_TEMP": "27"})
    with pytest.raises(mp.ParamsError):
        mp.characterise("x", tmp_path, {})


def test_deck_text_mode_l():
    text = mp.deck_text("ota1", "l", "/kit/header.spice", "/run/cells.spice")
    assert ".param modeh = 0" in text and ".param modeh = 1" not in text
    assert ".include /kit/header.spice" in text and ".include /run/cells.spice" in text
    assert "$SIGNOFF" not in text and "$ROOT" not in text
    assert ".param modeh = 1" in mp.deck_text("slew", "h", "/kit/header.spice", "/run/cells.spice")


def test_characterise_without_start_up_file(tmp_path):
    environment = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "x", "SIGNOFF_TEMP": "27"}
    with pytest.raises(mp.ParamsError, match="SPICE_USERINIT_DIR"):
        mp.characterise("h", tmp_path, environment)
    with pytest.raises(mp.ParamsError, match="spiceinit"):
        mp.characterise("h", tmp_path, environment | {"SPICE_USERINIT_DIR": str(tmp_path)})
