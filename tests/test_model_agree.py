# ------------------------------------------------------------------------------
# test_model_agree.py    model against transistor records
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import cascade_record  # noqa: E402
import fc_measure as fm  # noqa: E402
import mod_post  # noqa: E402
import model_agree  # noqa: E402


def transistor_figures(tmp_path, x=0.3):
    cascade_record.write_record(str(tmp_path), x=x)
    return mod_post.measure(str(tmp_path), replay=lambda levels: cascade_record.replay_model(levels))


def model_states(x=0.3, clocks=300, **faults):
    """Record of an ideal cascade from the reset state, as the model writes it."""
    v1, v2, y1, y2 = cascade_record.run_cascade(x, clocks, 0, **faults)
    last1 = np.concatenate([[-1], y1[:-1]])
    last2 = np.concatenate([[-1], y2[:-1]])
    code = last1 - y2 + last2
    return {"v1": v1, "v2": v2, "y1": y1.astype(float), "y2": y2.astype(float), "code": code.astype(float)}


# ==============================================================================
# Known answers
# ==============================================================================

def test_same_cascade_agrees_exactly(tmp_path):
    result = model_agree.compare(transistor_figures(tmp_path), model_states())
    assert result["agree_pct"] < 1e-9
    for name in model_agree.COEFFICIENTS:
        assert result[f"{name}_dev_pct"] < 1e-6


def test_weight_error_shows_in_its_coefficient_alone(tmp_path):
    result = model_agree.compare(transistor_figures(tmp_path), model_states(y2_gain=1.02))
    assert result["kf_dev_pct"] == pytest.approx(2.0, rel=1e-3)
    assert result["kd_dev_pct"] < 1e-6
    assert result["kv_dev_pct"] < 1e-6


def test_miswired_stage_two_fails_although_the_mean_agrees(tmp_path):
    result = model_agree.compare(transistor_figures(tmp_path), model_states(v1_sign=-1.0))
    assert result["kv_dev_pct"] == pytest.approx(200.0, rel=1e-3)
    assert result["agree_pct"] < 1.5


def test_other_input_moves_the_mean(tmp_path):
    result = model_agree.compare(transistor_figures(tmp_path, x=0.3), model_states(x=0.25))
    assert result["agree_pct"] == pytest.approx(5.0, abs=0.1)
    result = model_agree.compare(transistor_figures(tmp_path, x=0.25), model_states(x=0.3))
    assert result["agree_pct"] == pytest.approx(5.0, abs=0.1)


# ==============================================================================
# Bad input
# ==============================================================================

def test_short_model_record_fails(tmp_path):
    states = {name: values[:100] for name, values in model_states().items()}
    with pytest.raises(fm.MeasureError):
        model_agree.compare(transistor_figures(tmp_path), states)


def test_garbled_states_file_fails(tmp_path):
    path = tmp_path / "states.txt"
    path.write_text("0.1 0.2 1 -1 1\n0.1 zero 1 -1 1\n")
    with pytest.raises(fm.MeasureError):
        model_agree.read_states(str(path), 2)


def test_header_needs_the_cells_line(tmp_path):
    (tmp_path / "run.sp").write_text("* mod_h at tt\n.temp 27\n.param vdd=1.2\nXmod a b fc_modulator\n")
    with pytest.raises(fm.MeasureError):
        model_agree.header_from_deck(str(tmp_path))
    (tmp_path / "run.sp").write_text("* mod_h at tt\n.lib models mos_tt\n.temp 27\n.include cells.spice\nX1 a b c\n")
    path = model_agree.header_from_deck(str(tmp_path))
    assert open(path).read() == ".lib models mos_tt\n.temp 27\n"


def test_block_netlist_adds_the_extracted_blocks(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt fc_bias a b\n.ends fc_bias\n")
    for name in ("fc_ota1", "fc_sc1"):
        (tmp_path / f"{name}.spice").write_text(f".subckt {name} a b\n.ends {name}\n")
    config = tmp_path / "config.toml"
    config.write_text("".join(f'[[cell]]\nname = "{name}"\nextracted = "{tmp_path}/{name}.spice"\n'
                              for name in ("fc_ota1", "fc_sc1")))
    text = open(model_agree.block_netlist(str(tmp_path), str(config))).read()
    assert text.count(".subckt") == 3 and ".subckt fc_sc1" in text and ".subckt fc_ota1" in text
    config.write_text(f'[[cell]]\nname = "fc_ota1"\nextracted = "{tmp_path}/fc_ota1.spice"\n')
    with pytest.raises(fm.MeasureError):
        model_agree.block_netlist(str(tmp_path), str(config))
