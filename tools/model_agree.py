# ------------------------------------------------------------------------------
# model_agree.py    model against transistors in the DC run
# ------------------------------------------------------------------------------
"""The noise-free model runs from the reset state on the DC input of the
whole-modulator transient, with its parameters from block runs made in the
same bench run, and its record is read as the transistor record is: the
triangle-weighted mean of the same 256 codes and the per-clock fit of both
stages."""

import os
import tomllib

import numpy as np

import fc_measure as fm
import model_bench

# coefficients of the per-clock fit that set the cancellation of E1
COEFFICIENTS = ("kd", "kv", "ky", "kf")

# run.sp of a deck holds the corner's header between its title and the cells
CELLS_LINE = ".include cells.spice"

# The block runs simulate OTA1 and its network alone, which mod_h's netlist
# holds only inside the drawn integrator's flat extraction.
CONFIG = os.path.join("signoff", "firstcascade.toml")
ALONE = ("fc_ota1", "fc_sc1")


def header_from_deck(folder):
    """Write the models, temperature and parameters that the deck ran with.

    A deck's post script is given no header file of its own, so the block runs
    take the header lines that signoff wrote into the deck it ran.
    """
    deck = os.path.join(folder, "run.sp")
    try:
        with open(deck) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise fm.MeasureError(f"cannot read {deck}: {error}") from error
    if CELLS_LINE not in lines:
        raise fm.MeasureError(f"{deck} has no line '{CELLS_LINE}'")
    header = lines[1:lines.index(CELLS_LINE)]
    if not any(line.startswith(".temp") for line in header):
        raise fm.MeasureError(f"{deck}: no .temp ahead of the cells")
    path = os.path.join(folder, "model_header.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(header) + "\n")
    return path


def block_netlist(folder, config=CONFIG):
    """mod_h's cells with the extracted OTA1 and network that the configuration names."""
    try:
        with open(config, "rb") as handle:
            cells = {cell["name"]: cell for cell in tomllib.load(handle).get("cell", [])}
        with open(os.path.join(folder, "cells.spice")) as handle:
            text = [handle.read()]
        for name in ALONE:
            if "extracted" not in cells.get(name, {}):
                raise fm.MeasureError(f"{config} names no extracted netlist of {name}")
            with open(cells[name]["extracted"]) as handle:
                text.append(f"* {name}, extracted\n" + handle.read())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise fm.MeasureError(f"cannot build the block netlist: {error}") from error
    path = os.path.join(folder, "model_cells.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(text))
    return path


def read_states(path, count):
    """Per-clock v1, v2, y1, y2 and code of a model run."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise fm.MeasureError(f"cannot read model states {path}: {error}") from error
    if data.shape[1] != 5 or len(data) < count:
        raise fm.MeasureError(f"{path}: {len(data)} rows of {data.shape[1]} columns, need {count} of 5")
    if not np.all(np.isfinite(data)):
        raise fm.MeasureError(f"{path} holds a value that is not finite")
    return {name: data[:count, index] for index, name in enumerate(("v1", "v2", "y1", "y2", "code"))}


def compare(transistor, states, window=fm.WINDOW):
    """Agreement figures of a model record against the transistor figures.

    transistor holds mean_weighted_fs, the fit coefficients kd, kv, ky, kf and
    fit_clocks, the number of strobes that its fit used. Code k of the model
    lines up with code k of the transistor window: both are the code after the
    k-th rising edge that follows the release of reset.
    """
    clocks = int(transistor["fit_clocks"])
    if len(states["code"]) < max(window, clocks):
        raise fm.MeasureError("the model record is shorter than the transistor window")
    codes = fm.check_codes(np.rint(states["code"][:window]))
    fit = fm.fit_stages(states["v1"][:clocks], states["v2"][:clocks],
                        states["y1"][:clocks], states["y2"][:clocks])
    mean = fm.weighted_mean(codes, window)
    figures = {
        "model_mean_fs": mean,
        "agree_pct": 100 * abs(mean - transistor["mean_weighted_fs"]),
    }
    for name in COEFFICIENTS:
        if transistor[name] == 0:
            raise fm.MeasureError(f"the transistor fit gives {name} = 0")
        figures[f"model_{name}"] = fit[name]
        figures[f"{name}_dev_pct"] = 100 * abs(fit[name] / transistor[name] - 1)
    return figures


def agreement(folder, transistor, program=model_bench.MODEL):
    """Block runs at the deck's corner, the noise-free model, and compare()."""
    os.environ["SIGNOFF_HEADER"] = header_from_deck(folder)
    os.environ["SIGNOFF_NETLIST"] = block_netlist(folder)
    count = max(fm.WINDOW, int(transistor["fit_clocks"])) + 1
    states_path = os.path.join(folder, "model_states.txt")
    try:
        params_path, params = model_bench.characterise(folder, "h")
        model_bench.run_model(params_path, os.path.join(folder, "model_codes.txt"), count, False,
                              input_dc=transistor["input_fs"], states_path=states_path, program=program)
    except (model_bench.BenchError, model_bench.mp.ParamsError) as error:
        raise fm.MeasureError(str(error)) from error
    figures = compare(transistor, read_states(states_path, count))
    figures["model_c_v"] = model_bench.e1_weight(params)
    return figures
