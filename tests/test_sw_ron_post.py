# ------------------------------------------------------------------------------
# test_sw_ron_post.py    worst switch resistance on known sweeps
# ------------------------------------------------------------------------------

import os
import shutil
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import fc_measure as fm  # noqa: E402
import sw_ron_post  # noqa: E402

VOLTS = np.round(np.arange(0.30, 0.9001, 0.01), 2)


def bump(peak_ohm, peak_volt, floor=200.0, width=0.08):
    return floor + (peak_ohm - floor) * np.exp(-((VOLTS - peak_volt) / width) ** 2)


def write_sweep(folder, paths, volts=VOLTS):
    """A sweep file as the bench writes it, every path near 300 ohm unless given."""
    columns = [volts] + [paths.get(name, 300.0 + 10 * volts) for name in sw_ron_post.PATHS]
    header = " ".join(["volt"] + sw_ron_post.PATHS)
    np.savetxt(os.path.join(folder, "sw_ron_sweep.txt"), np.column_stack(columns),
               header=header, comments="", fmt="%.6g")


def figures(tmp_path, paths, volts=VOLTS):
    write_sweep(str(tmp_path), paths, volts)
    return sw_ron_post.measure(str(tmp_path))


def copy_case(tmp_path, name):
    shutil.copy(os.path.join(CASES, name), tmp_path / "sw_ron_sweep.txt")


# ==============================================================================
# Known answers
# ==============================================================================

def test_peak_off_mid_rail_is_found(tmp_path):
    result = figures(tmp_path, {"r2_top_sum": bump(1500.0, 0.70)})
    assert result["ron_max_ohm"] == pytest.approx(1500.0, rel=1e-6)
    assert result["ron_max_volt"] == pytest.approx(0.70, abs=1e-9)
    assert result["ron_ohm_sc2_top_sum"] == pytest.approx(1500.0, rel=1e-6)
    assert result["ron_volt_sc2_top_sum"] == pytest.approx(0.70, abs=1e-9)
    assert result["ron_ohm_sc1_input"] == pytest.approx(309.0, rel=1e-6)
    assert result["ron_volt_sc1_input"] == pytest.approx(0.90, abs=1e-9)


def test_factor_of_two_shows(tmp_path):
    single = figures(tmp_path, {"r1_reset": bump(800.0, 0.66)})
    double = figures(tmp_path, {"r1_reset": 2 * bump(800.0, 0.66)})
    assert double["ron_max_ohm"] == pytest.approx(2 * single["ron_max_ohm"], rel=1e-6)


def test_worst_in_either_network_and_either_order(tmp_path, capsys):
    first = figures(tmp_path, {"r1_input": bump(900.0, 0.68), "r2_input": bump(700.0, 0.72)})
    assert first["ron_max_ohm"] == pytest.approx(900.0, rel=1e-6)
    assert first["ron_max_volt"] == pytest.approx(0.68, abs=1e-9)
    assert "sc1_input at 0.68 V" in capsys.readouterr().out
    second = figures(tmp_path, {"r1_input": bump(700.0, 0.68), "r2_input": bump(900.0, 0.72)})
    assert second["ron_max_ohm"] == pytest.approx(900.0, rel=1e-6)
    assert second["ron_max_volt"] == pytest.approx(0.72, abs=1e-9)
    assert "sc2_input at 0.72 V" in capsys.readouterr().out


def test_peak_at_either_end_of_the_sweep(tmp_path):
    low = figures(tmp_path, {"r2_reset": bump(1200.0, 0.30)})
    assert low["ron_max_volt"] == pytest.approx(0.30, abs=1e-9)
    high = figures(tmp_path, {"r2_reset": bump(1200.0, 0.90)})
    assert high["ron_max_volt"] == pytest.approx(0.90, abs=1e-9)


def test_bench_record_at_ss_cold(tmp_path):
    copy_case(tmp_path, "sw_ron_sweep_ss_cold.txt")
    result = sw_ron_post.measure(str(tmp_path))
    assert result["ron_max_ohm"] == pytest.approx(748.938, rel=1e-6)
    assert result["ron_max_volt"] == pytest.approx(0.66, abs=1e-9)
    assert result["ron_ohm_sc1_top_cm"] == pytest.approx(592.999, rel=1e-6)


# ==============================================================================
# Missing and garbled input
# ==============================================================================

def test_missing_sweep_fails(tmp_path, capsys):
    assert sw_ron_post.main(["--folder", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_line_fails(tmp_path):
    copy_case(tmp_path, "sw_ron_sweep_garbled.txt")
    assert sw_ron_post.main(["--folder", str(tmp_path)]) == 1


def test_missing_path_fails(tmp_path, capsys):
    write_sweep(str(tmp_path), {})
    path = tmp_path / "sw_ron_sweep.txt"
    data = np.loadtxt(path, skiprows=1)
    np.savetxt(path, data[:, :-1], header=" ".join(["volt"] + sw_ron_post.PATHS[:-1]), comments="")
    assert sw_ron_post.main(["--folder", str(tmp_path)]) == 1
    assert "no column r2_reset" in capsys.readouterr().err


def test_short_sweep_fails(tmp_path):
    with pytest.raises(fm.MeasureError):
        figures(tmp_path, {}, volts=VOLTS[VOLTS < 0.8])
    with pytest.raises(fm.MeasureError):
        figures(tmp_path, {}, volts=VOLTS[VOLTS > 0.4])


def test_coarse_sweep_fails(tmp_path):
    with pytest.raises(fm.MeasureError):
        figures(tmp_path, {}, volts=VOLTS[::3])


def test_path_without_current_fails(tmp_path):
    values = np.full(len(VOLTS), 300.0)
    values[20] = -5000.0
    with pytest.raises(fm.MeasureError):
        figures(tmp_path, {"r2_dac_cm": values})


def test_repeated_operating_point_fails(tmp_path):
    write_sweep(str(tmp_path), {})
    path = tmp_path / "sw_ron_sweep.txt"
    data = np.loadtxt(path, skiprows=1)
    data[25, 1:] = data[24, 1:]
    np.savetxt(path, data, header=" ".join(["volt"] + sw_ron_post.PATHS), comments="")
    with pytest.raises(fm.MeasureError):
        sw_ron_post.measure(str(tmp_path))


def test_repeated_reset_point_fails(tmp_path):
    values = {name: 400.0 + 10 * VOLTS for name in sw_ron_post.RESET_PATHS}
    for name in sw_ron_post.RESET_PATHS:
        values[name][30] = values[name][29]
    with pytest.raises(fm.MeasureError):
        figures(tmp_path, values)


def test_one_path_level_at_its_peak_passes(tmp_path):
    values = bump(900.0, 0.70)
    values[41] = values[40]
    assert figures(tmp_path, {"r1_top_cm": values})["ron_max_ohm"] == pytest.approx(900.0, rel=1e-6)


def test_success_prints_every_figure(tmp_path, capsys):
    write_sweep(str(tmp_path), {})
    assert sw_ron_post.main(["--folder", str(tmp_path)]) == 0
    printed = "\n" + capsys.readouterr().out
    for name in ("ron_max_ohm", "ron_max_volt", "ron_ohm_sc1_top_sum", "ron_volt_sc2_reset"):
        assert f"\n{name} = " in printed
