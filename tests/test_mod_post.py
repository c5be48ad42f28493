# ------------------------------------------------------------------------------
# test_mod_post.py    code means and stage fits on known records
# ------------------------------------------------------------------------------

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import cascade_record  # noqa: E402
import fc_measure as fm  # noqa: E402
import mod_post  # noqa: E402


ROOT = os.path.join(HERE, "..")


def figures(tmp_path, lag=0, **options):
    cascade_record.write_record(str(tmp_path), **options)
    return mod_post.measure(str(tmp_path), replay=lambda levels: cascade_record.replay_model(levels, lag))


@pytest.fixture(scope="module")
def replay_program(tmp_path_factory):
    program = str(tmp_path_factory.mktemp("cosim") / "fc_cancel_replay.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", program, "-s", "fc_cancel_replay",
                    os.path.join(ROOT, "benches", "cosim", "fc_cancel_replay.sv"),
                    os.path.join(ROOT, "rtl", "fc_cancel.sv")], check=True)
    return program


# ==============================================================================
# Ideal cascade
# ==============================================================================

def test_positive_input_is_recovered(tmp_path):
    result = figures(tmp_path, x=0.3)
    assert abs(result["mean_weighted_fs"] - 0.3) < 2e-4
    assert result["error_pct"] < 0.02
    assert result["code_mismatches"] == 0
    assert result["interstage_gain"] == pytest.approx(1.0, abs=1e-6)
    assert result["e1_match"] == pytest.approx(1.0, abs=1e-6)
    assert result["a1_fit"] == pytest.approx(0.25, abs=1e-6)
    assert result["y2_follow_pct"] == pytest.approx(100.0)


def test_negative_input_keeps_its_sign(tmp_path):
    result = figures(tmp_path, x=-0.3)
    assert abs(result["mean_weighted_fs"] + 0.3) < 2e-4


def test_rtl_replay_matches_the_algebra(tmp_path, replay_program):
    cascade_record.write_record(str(tmp_path), x=0.3)
    result = mod_post.measure(str(tmp_path), replay=lambda levels: mod_post.replay_vvp(levels, replay_program))
    assert result["code_mismatches"] == 0
    assert abs(result["mean_weighted_fs"] - 0.3) < 2e-4


def test_rtl_replay_rejects_a_garbled_level(replay_program):
    with pytest.raises(fm.MeasureError):
        mod_post.replay_vvp([(1, 2, 0)], replay_program)


def test_missing_replay_program_fails(tmp_path):
    with pytest.raises(fm.MeasureError):
        mod_post.replay_vvp([(1, 1, 0)], str(tmp_path / "none.vvp"))


def test_half_input_reads_as_error(tmp_path):
    cascade_record.write_record(str(tmp_path), x=0.15)
    with open(tmp_path / "mod_info.txt", "w") as handle:
        handle.write("vdd_pin = 1.2\nvin_diff = 0.18\nvref_diff = 0.6\n")
    result = mod_post.measure(str(tmp_path), replay=cascade_record.replay_model)
    assert result["error_pct"] == pytest.approx(15.0, abs=0.1)


def test_plain_mean_is_printed_beside(tmp_path):
    result = figures(tmp_path, x=0.3)
    assert result["error_plain_pct"] > result["error_pct"]


# ==============================================================================
# Miswired stage 2
# ==============================================================================

def test_crossed_v1_shows_in_e1_match(tmp_path):
    result = figures(tmp_path, v1_sign=-1.0)
    assert result["e1_match"] == pytest.approx(-1.0, abs=0.05)
    assert result["interstage_gain"] == pytest.approx(1.0, abs=0.05)


def test_crossed_v1_and_y1_show_in_gain(tmp_path):
    result = figures(tmp_path, v1_sign=-1.0, y1_sign=-1.0)
    assert result["interstage_gain"] == pytest.approx(-1.0, abs=0.05)


def test_dead_second_stage_passes_the_mean_but_not_the_fit(tmp_path):
    result = figures(tmp_path, y2_gain=0.0)
    assert result["error_pct"] < 2.5
    assert abs(result["interstage_gain"] - 1) > 0.5


def test_stuck_decisions_cannot_be_fitted():
    v = np.linspace(-0.1, 0.1, 64)
    with pytest.raises(fm.MeasureError):
        fm.fit_stages(v, v, np.sign(v + 1e-9), np.ones(64))


def test_replay_one_clock_late_is_counted(tmp_path):
    result = figures(tmp_path, lag=1)
    assert result["code_mismatches"] > 10
    assert result["replay_mismatches"] > 10
    assert result["algebra_mismatches"] == 0


def test_inverted_clock_breaks_the_fit(tmp_path):
    cascade_record.write_record(str(tmp_path))
    path = tmp_path / "mod_samples.txt"
    data = np.loadtxt(path, skiprows=1)
    data[:, 1] = 1.2 - data[:, 1]
    np.savetxt(path, data, header="time clock reset v1 v2 dec1 dec2 bit0 bit1 bit2", comments="")
    try:
        result = mod_post.measure(str(tmp_path), replay=cascade_record.replay_model)
    except fm.MeasureError:
        return
    assert result["code_mismatches"] > 10 or abs(result["interstage_gain"] - 1) > 0.05


# ==============================================================================
# Codes of fc_cancel in the loop
# ==============================================================================

def test_loop_codes_agree_with_replay_and_algebra(tmp_path):
    result = figures(tmp_path, x=0.3)
    assert result["replay_mismatches"] == 0
    assert result["algebra_mismatches"] == 0


def test_figures_take_the_loop_codes(tmp_path):
    result = figures(tmp_path, x=0.3, loop_sign=-1)
    assert result["mean_weighted_fs"] == pytest.approx(-0.3, abs=2e-4)
    assert result["error_pct"] == pytest.approx(60.0, abs=0.05)
    assert result["code_mismatches"] > 200


def test_loop_one_clock_late_is_counted(tmp_path):
    result = figures(tmp_path, loop_lag=1)
    assert result["replay_mismatches"] > 10
    assert result["algebra_mismatches"] > 10
    assert result["code_mismatches"] >= result["replay_mismatches"]


def bit_record(codes, vdd=1.2):
    bits = np.array(codes) & 7
    return {f"bit{index}": np.where(bits >> index & 1, vdd, 0.0) for index in range(3)}


def test_loop_bits_decode_in_both_orders():
    time = np.arange(4.0)
    for codes in ([3, 1, -1, -3], [-3, -1, 1, 3]):
        decoded = mod_post.loop_codes(time, bit_record(codes), time, 1.2)
        assert list(decoded) == codes


def test_swapped_bit_order_fails():
    time = np.arange(2.0)
    record = bit_record([3, 1])
    record["bit0"], record["bit2"] = record["bit2"], record["bit0"]
    with pytest.raises(fm.MeasureError):
        mod_post.loop_codes(time, record, time, 1.2)


def test_loop_bit_between_the_rails_fails(tmp_path, replay_program):
    cascade_record.write_record(str(tmp_path))
    path = tmp_path / "mod_samples.txt"
    data = np.loadtxt(path, skiprows=1)
    data[-2000:, 8] = 0.6
    np.savetxt(path, data, header="time clock reset v1 v2 dec1 dec2 bit0 bit1 bit2", comments="")
    assert mod_post.main(["--mode", "h", "--folder", str(tmp_path), "--replay", replay_program]) == 1


def test_missing_loop_bits_fail(tmp_path, capsys, replay_program):
    cascade_record.write_record(str(tmp_path))
    path = tmp_path / "mod_samples.txt"
    data = np.loadtxt(path, skiprows=1)
    np.savetxt(path, data[:, :9], header="time clock reset v1 v2 dec1 dec2 bit0 bit1", comments="")
    assert mod_post.main(["--mode", "h", "--folder", str(tmp_path), "--replay", replay_program]) == 1
    assert "no column bit2" in capsys.readouterr().err


# ==============================================================================
# Missing and garbled input
# ==============================================================================

def test_missing_record_fails(tmp_path, capsys, replay_program):
    assert mod_post.main(["--mode", "h", "--folder", str(tmp_path), "--replay", replay_program]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_line_fails(tmp_path, replay_program):
    cascade_record.write_record(str(tmp_path))
    with open(tmp_path / "mod_samples.txt", "a") as handle:
        handle.write("1e-3 0.0 0.0 nan 0 0 0 0 0 0\n")
    assert mod_post.main(["--mode", "h", "--folder", str(tmp_path), "--replay", replay_program]) == 1


def test_short_line_fails(tmp_path, replay_program):
    cascade_record.write_record(str(tmp_path))
    with open(tmp_path / "mod_samples.txt", "a") as handle:
        handle.write("1e-3 0.0 0.0\n")
    assert mod_post.main(["--mode", "h", "--folder", str(tmp_path), "--replay", replay_program]) == 1


def test_missing_info_fails(tmp_path, replay_program):
    cascade_record.write_record(str(tmp_path))
    with open(tmp_path / "mod_info.txt", "w") as handle:
        handle.write("vdd_pin = 1.2\nvin_diff = 0.18\n")
    assert mod_post.main(["--mode", "h", "--folder", str(tmp_path), "--replay", replay_program]) == 1


def test_short_run_fails(tmp_path, replay_program):
    cascade_record.write_record(str(tmp_path), clocks=200)
    assert mod_post.main(["--mode", "h", "--folder", str(tmp_path), "--replay", replay_program]) == 1


def test_success_prints_every_figure(tmp_path, capsys, replay_program):
    cascade_record.write_record(str(tmp_path))
    assert mod_post.main(["--mode", "h", "--folder", str(tmp_path), "--replay", replay_program]) == 0
    printed = capsys.readouterr().out
    for name in ("error_pct", "error_plain_pct", "interstage_gain", "e1_match", "code_mismatches",
                 "replay_mismatches", "algebra_mismatches"):
        assert f"\n{name} = " in "\n" + printed


# ==============================================================================
# Pieces
# ==============================================================================

def test_triangle_weights():
    weights = fm.triangle_weights(256)
    assert weights.sum() == pytest.approx(1.0)
    assert weights[127] == weights[128] == weights.max()
    assert weights[0] == weights[-1] == pytest.approx(1 / 16512)
    with pytest.raises(fm.MeasureError):
        fm.triangle_weights(255)


def test_weighted_mean_of_a_ramp_is_its_middle():
    ramp = np.arange(256, dtype=float)
    assert fm.weighted_mean(ramp) == pytest.approx(127.5)
    assert fm.weighted_mean(ramp[::-1]) == pytest.approx(127.5)
    with pytest.raises(fm.MeasureError):
        fm.weighted_mean(ramp[:100])


def test_check_codes():
    assert list(fm.check_codes([3, -1, 1, -3])) == [3, -1, 1, -3]
    with pytest.raises(fm.MeasureError):
        fm.check_codes([3, 2])


def test_logic_level_rejects_a_middle_value():
    assert list(fm.logic_level([0.05, 1.15], 1.2)) == [0, 1]
    with pytest.raises(fm.MeasureError):
        fm.logic_level([0.6], 1.2)


def test_crossings_tell_edges_apart():
    time = np.linspace(0, 4, 401)
    square = np.where((time % 2) < 1, 1.0, 0.0)
    rising = fm.crossings(time, square, 0.5, rising=True)
    falling = fm.crossings(time, square, 0.5, rising=False)
    assert np.allclose(rising, [1.995, 3.995], atol=1e-6)
    assert np.allclose(falling, [0.995, 2.995], atol=1e-6)


def test_cancel_algebra():
    y1 = np.array([1, -1, 1, 1])
    y2 = np.array([-1, 1, 1, -1])
    assert list(fm.cancel(y1, y2)) == [1 - 1 - 1, -1 - 1 + 1, 1 + 1 + 1]


def test_print_figures_prints_each_figure(capsys):
    assert fm.print_figures("probe", lambda: {"a": 0.5, "b": -2.0}) == 0
    assert capsys.readouterr().out.splitlines() == ["a = 0.5", "b = -2"]


def test_print_figures_rejects_a_value_that_is_not_finite(capsys):
    assert fm.print_figures("probe", lambda: {"a": 1.0, "b": float("nan")}) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "probe: b is not finite" in captured.err
