# ------------------------------------------------------------------------------
# test_model_sweeps.py    recovery, leakage and scaling of the model sweeps
# ------------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import model_bench  # noqa: E402
import model_params  # noqa: E402
import model_sweeps as sweeps  # noqa: E402

ROOT = os.path.join(HERE, "..")
CASES = os.path.join(HERE, "cases")
MODEL = os.path.join(os.environ.get("FC_MODEL_BUILD", os.path.join(ROOT, "build", "model")), "fc_model")
IDEAL_H = os.path.join(CASES, "model_ideal_h.txt")


def case(name):
    return os.path.join(CASES, name)


def ideal():
    return model_params.read_params(IDEAL_H)


# ==============================================================================
# Recovery
# ==============================================================================

# V1 is outside 0.3 V on clocks 10 to 13 and V2 outside 0.3 V on clocks 10 to 16.
def test_recovery_waits_for_the_later_integrator():
    states = sweeps.read_states(case("sweeps_states_recovery.txt"))
    assert sweeps.recovery_clocks(states, 8, 0.3, 0.3) == 9
    assert sweeps.recovery_clocks(states, 8, 0.3, 0.45) == 6
    assert sweeps.recovery_clocks(states, 8, 0.6, 0.3) == 9
    assert sweeps.recovery_clocks(states, 8, 0.6, 0.45) == 0


def test_recovery_in_both_orders_of_the_columns():
    states = sweeps.read_states(case("sweeps_states_recovery.txt"))
    swapped = states[:, [1, 0]]
    assert sweeps.recovery_clocks(swapped, 8, 0.3, 0.3) == 9
    assert sweeps.recovery_clocks(swapped, 8, 0.45, 0.3) == 6


def test_recovery_counts_from_the_release_clock():
    states = sweeps.read_states(case("sweeps_states_recovery.txt"))
    assert sweeps.recovery_clocks(states, 12, 0.3, 0.3) == 5
    assert sweeps.recovery_clocks(states, 17, 0.3, 0.3) == 0


def test_no_recovery_within_the_record_is_none():
    states = np.zeros((10, 5))
    states[-1, 0] = 1.0
    assert sweeps.recovery_clocks(states, 2, 0.3, 0.3) is None


@pytest.mark.parametrize("release, limit_v1, limit_v2", [
    (-1, 0.3, 0.3), (20, 0.3, 0.3), (2.5, 0.3, 0.3), (8, 0.0, 0.3), (8, 0.3, math.nan), (8, 0.3, -0.3)])
def test_recovery_rejects_bad_arguments(release, limit_v1, limit_v2):
    states = sweeps.read_states(case("sweeps_states_recovery.txt"))
    with pytest.raises(sweeps.SweepError):
        sweeps.recovery_clocks(states, release, limit_v1, limit_v2)


@pytest.mark.parametrize("name", ["sweeps_states_garbled.txt", "sweeps_states_columns.txt",
                                  "sweeps_states_decision.txt", "codes_two.txt", "no_such_file.txt"])
def test_bad_states_file_fails(name):
    with pytest.raises(sweeps.SweepError):
        sweeps.read_states(case(name))


def test_empty_states_file_fails(tmp_path):
    empty = tmp_path / "states.txt"
    empty.write_text("\n")
    with pytest.raises(sweeps.SweepError):
        sweeps.read_states(str(empty))


# The ideal set's V1 stands at its 0.5 V limit under +1.2 FS and steps down
# by |kd| = 0.15 V a clock once the input is removed: 0.35 V, then 0.20 V.
def test_model_overload_recovery_of_the_first_integrator(tmp_path):
    runner = sweeps.Runner(str(tmp_path), MODEL)
    states = runner.overload("dc", ideal(), {"input_dc": 1.2}, 100, 140)
    assert states.shape == (140, 5)
    assert states[99, 0] == pytest.approx(0.5)
    assert sweeps.recovery_clocks(states, 100, 0.225, 10.0) == 2
    assert sweeps.recovery_clocks(states, 100, 0.375, 10.0) == 1


def test_missing_model_fails(tmp_path):
    runner = sweeps.Runner(str(tmp_path), str(tmp_path / "no_model"))
    with pytest.raises(sweeps.SweepError):
        runner.overload("dc", ideal(), {"input_dc": 1.2}, 10, 20)


# ==============================================================================
# Parameter scaling
# ==============================================================================

def tt_like():
    """The ideal set with a gain table shaped like OTA1's at tt."""
    params = ideal()
    table = (10.0, 73.4, 14331.0, 23722.0, 25212.0, 23651.0, 14334.0, 73.4, 10.0)
    for k, gain in enumerate(table):
        params[f"ota1_gain_a{k}"] = gain
    return params


def test_gain_scaling_sets_the_midscale_and_keeps_the_shape():
    params = tt_like()
    assert sweeps.midscale_gain(params) == pytest.approx(25212.0)
    scaled = sweeps.with_gain(params, 1000.0)
    assert sweeps.midscale_gain(scaled) == pytest.approx(1000.0)
    assert scaled["ota1_gain_a3"] / scaled["ota1_gain_a4"] == pytest.approx(23722.0 / 25212.0)
    assert scaled["ota1_gain_a0"] == scaled["ota1_gain_a8"] == 10.0
    assert scaled["ota1_gain_a1"] == 10.0
    doubled = sweeps.with_gain(params, 2 * 25212.0)
    assert doubled["ota1_gain_a4"] == pytest.approx(2 * 25212.0)
    assert doubled["ota1_gain_a1"] == pytest.approx(2 * 73.4)
    assert doubled["ota1_gain_a8"] == 10.0


def test_mismatch_lowers_c_v_for_a_positive_eps():
    params = ideal()
    assert model_bench.e1_weight(sweeps.with_mismatch(params, 0.02)) == pytest.approx(0.98)
    assert model_bench.e1_weight(sweeps.with_mismatch(params, -0.02)) == pytest.approx(1.02)
    params["s2_kv"] *= 0.99
    assert model_bench.e1_weight(sweeps.with_unit_weight(params)) == pytest.approx(1.0, abs=1e-12)


def test_leak_factor_counts_the_top_plate_alone():
    params = ideal()
    params["cp1_f"] = 1.5e-12
    assert sweeps.leak_factor(params, 1000.0) == pytest.approx(3 / 12 / 1000)
    params["ctop1_f"] = 0.12e-12
    assert sweeps.leak_factor(params, 1000.0) == pytest.approx(3.12 / 12 / 1000)


# Budget lines of firstcascade architecture, section 5: 2.4 uV at A1 = 70 dB
# with mu = a1/A1, and 2.2 uV at eps = 0.5 %.
def test_estimates_reproduce_the_budget_lines():
    assert sweeps.gain_leak_uv(0.25 / 10 ** (70 / 20), 0.6) == pytest.approx(2.42, abs=0.01)
    assert sweeps.mismatch_leak_uv(0.005, 0.6) == pytest.approx(2.17, abs=0.01)
    assert sweeps.mismatch_leak_uv(-0.005, 0.6) == pytest.approx(2.17, abs=0.01)


def test_excess_is_nan_when_not_above_the_reference():
    assert sweeps.excess_uv(2e-12, 1e-12, 0.6) == pytest.approx(0.6)
    assert math.isnan(sweeps.excess_uv(1e-12, 2e-12, 0.6))
    assert math.isnan(sweeps.excess_uv(1e-12, 1e-12, 0.6))


# ==============================================================================
# Leakage shape
# ==============================================================================

FS = 2.048e6
FREQUENCIES = np.arange(8193) * FS / 16 / 16384


def shaped_spectra(mu, order):
    """White E1, a reference shaped 40 dB/decade and a leak of mu (f/1 kHz)^order."""
    e1 = np.full(FREQUENCIES.size, 1e-6)
    reference = 1e-20 * (FREQUENCIES / 1e3) ** 4
    fault = reference + mu ** 2 * e1 * (FREQUENCIES / 1e3) ** (2 * order)
    return fault, reference, e1


@pytest.mark.parametrize("order, slope", [(0, 0.0), (1, 20.0), (2, 40.0)])
def test_leakage_shape_of_known_spectra(order, slope):
    fault, reference, e1 = shaped_spectra(1e-3, order)
    shape = sweeps.leakage_shape(FREQUENCIES, fault, reference, e1)
    assert shape["slope"] == pytest.approx(slope, abs=0.3)
    assert shape["level"] == pytest.approx(-60.0, abs=0.5)


def test_leakage_shape_of_a_double_leak_is_six_db_up():
    fault, reference, e1 = shaped_spectra(2e-3, 0)
    assert sweeps.leakage_shape(FREQUENCIES, fault, reference, e1)["level"] == pytest.approx(-54.0, abs=0.1)


def test_leakage_shape_with_swapped_runs_fails():
    fault, reference, e1 = shaped_spectra(1e-3, 0)
    with pytest.raises(sweeps.SweepError):
        sweeps.leakage_shape(FREQUENCIES, reference, fault, e1)


def test_leakage_shape_rejects_bad_spectra():
    fault, reference, e1 = shaped_spectra(1e-3, 0)
    with pytest.raises(sweeps.SweepError):
        sweeps.leakage_shape(FREQUENCIES, fault[:-1], reference, e1)
    broken = fault.copy()
    broken[100] = math.nan
    with pytest.raises(sweeps.SweepError):
        sweeps.leakage_shape(FREQUENCIES, broken, reference, e1)
    with pytest.raises(sweeps.SweepError):
        sweeps.leakage_shape(FREQUENCIES, fault, reference, np.zeros_like(e1))


def test_tone_mask_clears_the_tone_and_harmonics():
    keep = sweeps.tone_mask(FREQUENCIES, 1000.0)
    resolution = FREQUENCIES[1]
    for order in (1, 2, 9):
        centre = int(round(order * 1000.0 / resolution))
        assert not keep[centre - 4:centre + 5].any()
        assert keep[centre + 5] and keep[centre - 5]
    assert not keep[:4].any()


# ==============================================================================
# Model leakage on the ideal set
# ==============================================================================

# At A1 = 40 dB the leak mu z^-1 E1 swamps the quantization error, so its
# in-band power over the ideal run's is mu^2 times E1's in-band power.
def test_finite_gain_leakage_matches_mu_times_e1(tmp_path):
    runner = sweeps.Runner(str(tmp_path), MODEL)
    params = ideal()
    reference = runner.tone("ideal", params, "h", -6.0, False)
    low = runner.tone("low", sweeps.with_gain(params, 100.0), "h", -6.0, False, states=True)
    measured = sweeps.excess_uv(low["error_power_fs2"], reference["error_power_fs2"], params["vref_v"])
    estimate = sweeps.gain_leak_uv(sweeps.leak_factor(params, 100.0), params["vref_v"], low["e1_band"])
    assert 20 * math.log10(measured / estimate) == pytest.approx(0.0, abs=1.0)


# ==============================================================================
# Command line
# ==============================================================================

def test_missing_params_folder_fails(tmp_path, capsys):
    status = sweeps.main(["--params", f"tt={tmp_path / 'none'}", "--worst", f"ss_hot={tmp_path / 'none'}",
                          "--work", str(tmp_path / "work"), "--out", str(tmp_path / "out"), "--no-figures"])
    assert status == 1
    assert "no params_h.txt" in capsys.readouterr().err


def test_params_option_needs_a_corner(tmp_path):
    assert sweeps.main(["--params", str(tmp_path), "--worst", f"ss_hot={tmp_path}", "--work", str(tmp_path),
                        "--out", str(tmp_path), "--no-figures"]) == 1


def test_two_parameter_files_below_a_folder_fail(tmp_path):
    for corner in ("tt", "ss_hot"):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "params_h.txt").write_text(open(IDEAL_H).read())
    with pytest.raises(sweeps.SweepError):
        sweeps.find_params(str(tmp_path), "h")
    assert sweeps.find_params(str(tmp_path / "tt"), "h").endswith(os.path.join("tt", "params_h.txt"))


def test_garbled_params_fail(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "params_h.txt").write_text(open(case("model_params_garbled.txt")).read())
    (folder / "params_l.txt").write_text(open(IDEAL_H).read())
    assert sweeps.main(["--params", f"tt={folder}", "--worst", f"ss_hot={folder}", "--work", str(tmp_path / "w"),
                        "--out", str(tmp_path / "out"), "--no-figures"]) == 1
