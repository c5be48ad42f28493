# ------------------------------------------------------------------------------
# test_sc2_post.py    stage-2 weight fit on known records
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import fc_measure as fm  # noqa: E402
import sc2_post  # noqa: E402

VDD = 1.2
VREF = 0.6
POINTS = 64
NAMES = "time clock reset v1 v2 dec1 dec2"

# the bench's inputs, clock by clock after reset
V1 = [0.1, 0.1, -0.1, -0.1, 0.2, -0.2, 0.0, 0.0]
Y1 = [1, -1, -1, 1, 1, -1, -1, 1]
Y2 = [-1, -1, 1, 1, 1, -1, 1, -1]


def write_record(folder, kv=-0.8, ky=0.12, kf=-0.12, k0=1e-3, l2=-2e-3,
                 reset_clocks=2, period=1 / 2.048e6, swap=False):
    """Stepwise waveforms of the sc2_ratio deck, with sc2_info.txt beside."""
    clocks = reset_clocks + len(V1) + 1
    v2 = np.zeros(len(V1) + 1)
    for n in range(len(V1)):
        v2[n + 1] = v2[n] + k0 + kv * V1[n] + ky * Y1[n] + kf * Y2[n] + l2 * v2[n]
    steps = clocks * POINTS
    time = np.arange(steps) * period / POINTS
    phase = np.arange(steps) % POINTS
    clock = np.arange(steps) // POINTS
    after = clock - reset_clocks

    clk = np.where(phase < POINTS // 2, VDD, 0.0)
    rst = np.where(time < (reset_clocks - 0.25) * period, VDD, 0.0)

    # V1 moves in the middle of P2, V2 at the end of P2, decisions in P1
    v1_index = np.clip(np.where(phase >= 3 * POINTS // 4, after + 1, after), 0, len(V1) - 1)
    v2_index = np.clip(after, 0, len(V1))
    y_index = np.clip(np.where(phase >= POINTS // 4, after, after - 1), 0, len(V1) - 1)
    first, second = (Y2, Y1) if swap else (Y1, Y2)
    dec1 = np.where(np.array(first)[y_index] > 0, VDD, 0.0)
    dec2 = np.where(np.array(second)[y_index] > 0, VDD, 0.0)

    columns = [time, clk, rst, np.array(V1)[v1_index], v2[v2_index], dec1, dec2]
    np.savetxt(f"{folder}/sc2_samples.txt", np.column_stack(columns), header=NAMES, comments="")
    with open(f"{folder}/sc2_info.txt", "w") as handle:
        handle.write(f"vdd_pin = {VDD}\nvref_diff = {VREF}\n")


def figures(tmp_path, **options):
    write_record(str(tmp_path), **options)
    return sc2_post.measure(str(tmp_path))


# ==============================================================================
# Known answers
# ==============================================================================

def test_equal_branches_read_unity(tmp_path):
    result = figures(tmp_path)
    assert result["gain_ratio"] == pytest.approx(1.0, abs=1e-9)
    assert result["eps_pct"] == pytest.approx(0.0, abs=1e-7)
    assert result["weight_v1"] == pytest.approx(-0.8, abs=1e-9)
    assert result["weight_y1_mv"] == pytest.approx(120.0, abs=1e-6)
    assert result["weight_y2_mv"] == pytest.approx(-120.0, abs=1e-6)
    assert result["c2v_over_c2y"] == pytest.approx(4.0, abs=1e-6)
    assert result["clocks"] == 8


def test_small_mismatch_in_both_directions(tmp_path):
    high = figures(tmp_path, ky=0.12 * 1.004)
    assert high["eps_pct"] == pytest.approx(0.4, abs=1e-6)
    low = figures(tmp_path, kf=-0.12 * 1.004)
    assert low["eps_pct"] == pytest.approx(100 * (1 / 1.004 - 1), abs=1e-6)


def test_factor_of_two_shows(tmp_path):
    assert figures(tmp_path, ky=0.24)["eps_pct"] == pytest.approx(100.0, abs=1e-6)
    assert figures(tmp_path, kf=-0.24)["eps_pct"] == pytest.approx(-50.0, abs=1e-6)


def test_swapped_rails_of_the_y1_branch(tmp_path):
    assert figures(tmp_path, ky=-0.12)["eps_pct"] == pytest.approx(-200.0, abs=1e-6)


def test_swapped_decisions(tmp_path):
    result = figures(tmp_path, ky=0.12 * 1.004, swap=True)
    assert result["eps_pct"] == pytest.approx(100 * (1 / 1.004 - 1), abs=1e-6)


def test_leakage_does_not_bias_the_ratio(tmp_path):
    result = figures(tmp_path, l2=-0.02)
    assert result["eps_pct"] == pytest.approx(0.0, abs=1e-7)
    assert result["leak_v2"] == pytest.approx(-0.02, abs=1e-9)


# ==============================================================================
# Missing and garbled input
# ==============================================================================

def test_missing_record_fails(tmp_path, capsys):
    assert sc2_post.main(["--folder", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_missing_info_fails(tmp_path):
    write_record(str(tmp_path))
    with open(tmp_path / "sc2_info.txt", "w") as handle:
        handle.write(f"vdd_pin = {VDD}\n")
    assert sc2_post.main(["--folder", str(tmp_path)]) == 1


def test_garbled_line_fails(tmp_path):
    write_record(str(tmp_path))
    with open(tmp_path / "sc2_samples.txt", "a") as handle:
        handle.write("1e-3 0 0 nan 0 0 0\n")
    assert sc2_post.main(["--folder", str(tmp_path)]) == 1


def test_missing_column_fails(tmp_path, capsys):
    write_record(str(tmp_path))
    path = tmp_path / "sc2_samples.txt"
    data = np.loadtxt(path, skiprows=1)
    np.savetxt(path, data[:, :6], header="time clock reset v1 v2 dec1", comments="")
    assert sc2_post.main(["--folder", str(tmp_path)]) == 1
    assert "no column dec2" in capsys.readouterr().err


def test_short_run_fails(tmp_path):
    write_record(str(tmp_path))
    path = tmp_path / "sc2_samples.txt"
    data = np.loadtxt(path, skiprows=1)
    np.savetxt(path, data[: 6 * POINTS], header=NAMES, comments="")
    assert sc2_post.main(["--folder", str(tmp_path)]) == 1


def test_decision_between_the_rails_fails(tmp_path):
    write_record(str(tmp_path))
    path = tmp_path / "sc2_samples.txt"
    data = np.loadtxt(path, skiprows=1)
    data[:, 5] = VDD / 2
    np.savetxt(path, data, header=NAMES, comments="")
    assert sc2_post.main(["--folder", str(tmp_path)]) == 1


def test_fixed_decisions_cannot_be_fitted():
    v = np.linspace(-0.1, 0.1, 9)
    with pytest.raises(fm.MeasureError):
        sc2_post.fit_weights(v, v ** 2, np.ones(9), -np.ones(9))


def test_success_prints_every_figure(tmp_path, capsys):
    write_record(str(tmp_path))
    assert sc2_post.main(["--folder", str(tmp_path)]) == 0
    printed = "\n" + capsys.readouterr().out
    for name in ("gain_ratio", "eps_pct", "weight_v1", "weight_y1_mv", "weight_y2_mv", "fit_rms_uv"):
        assert f"\n{name} = " in printed
