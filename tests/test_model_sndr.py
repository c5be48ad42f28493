# ------------------------------------------------------------------------------
# test_model_sndr.py    model and spectrum together on known answers
# ------------------------------------------------------------------------------

import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import fc_spectrum as spectrum  # noqa: E402
import model_bench  # noqa: E402

ROOT = os.path.join(HERE, "..")
CASES = os.path.join(HERE, "cases")
MODEL = os.path.join(os.environ.get("FC_MODEL_BUILD", os.path.join(ROOT, "build", "model")), "fc_model")
MODES = {mode: (fs_hz, model_bench.MODES[mode]["tone_hz"], model_bench.MODES[mode]["band_hz"])
         for mode, fs_hz in (("h", 2.048e6), ("l", 128e3))}


def measure(tmp_path, params_path, mode, noise, tag):
    fs_hz, tone_hz, band_hz = MODES[mode]
    codes = model_bench.run_model(params_path, str(tmp_path / f"codes_{tag}.txt"), model_bench.CLOCKS,
                                  noise, amplitude_dbfs=-6.0, freq_hz=tone_hz, program=MODEL)
    return spectrum.spectrum_figures(codes, fs_hz, tone_hz, band_hz)


def scaled(tmp_path, source, factor):
    """A copy of a parameter set with every injected noise voltage times factor."""
    lines = []
    for line in open(source):
        name, equals, value = line.partition("=")
        name = name.strip()
        if name in ("ota1_white_v2_per_hz", "ota1_flicker_v2"):
            line = f"{name} = {float(value) * factor ** 2!r}\n"
        elif name == "temp_c":
            line = f"{name} = {(float(value) + 273.15) * factor ** 2 - 273.15!r}\n"
        lines.append(line)
    path = tmp_path / f"params_x{factor:g}.txt"
    path.write_text("".join(lines))
    return str(path)


# ==============================================================================
# Ideal cascade against the textbook
# ==============================================================================

# Second-order shaping of a 1-bit error of variance 1/3 at OSR 128 gives
# 88.2 dB at -6 dBFS (Schreier and Temes, Understanding Delta-Sigma Data
# Converters, section 4.2). From reset, the undithered cascade's error is
# tonal and mode H reads 3.5 dB better than that.
@pytest.mark.parametrize("mode", [
    pytest.param("h", marks=pytest.mark.xfail(
        strict=True, reason="from reset the ideal cascade reads 91.7 dB in mode H, 3.5 dB above "
                            "the textbook 88.2 dB, because its stage-2 error is tonal, not white")),
    "l"])
def test_ideal_cascade_reads_the_textbook_figure(tmp_path, mode):
    figures = measure(tmp_path, os.path.join(CASES, f"model_ideal_{mode}.txt"), mode, False, mode)
    assert figures["sndr_db"] == pytest.approx(spectrum.textbook_sqnr_db(-6.0), abs=1.0)


def test_ideal_cascade_figures_as_measured(tmp_path):
    assert measure(tmp_path, os.path.join(CASES, "model_ideal_h.txt"), "h", False, "h")["sndr_db"] \
        == pytest.approx(91.7, abs=0.3)
    # mode L at bin 205; the earlier 100 Hz, bin 204.8, read 87.4 dB from window leakage
    assert measure(tmp_path, os.path.join(CASES, "model_ideal_l.txt"), "l", False, "l")["sndr_db"] \
        == pytest.approx(88.7, abs=0.3)


# ==============================================================================
# Circuit noise
# ==============================================================================

def circuit_noise(tmp_path, params_path):
    noisy = measure(tmp_path, params_path, "h", True, "noisy")
    clean = measure(tmp_path, params_path, "h", False, "clean")
    return noisy["error_power_fs2"] - clean["error_power_fs2"]


def test_doubled_noise_voltage_adds_six_db(tmp_path):
    source = os.path.join(CASES, "model_noise_h.txt")
    once = circuit_noise(tmp_path, source)
    twice = circuit_noise(tmp_path, scaled(tmp_path, source, 2.0))
    assert 10 * math.log10(twice / once) == pytest.approx(6.02, abs=0.5)


def test_noise_free_run_has_no_circuit_noise(tmp_path):
    params = os.path.join(CASES, "model_noise_h.txt")
    clean = measure(tmp_path, params, "h", False, "a")
    again = measure(tmp_path, params, "h", False, "b")
    assert clean["error_power_fs2"] == again["error_power_fs2"]


# ==============================================================================
# Bench helpers
# ==============================================================================

def test_e1_weight_of_the_ideal_set_and_of_a_missing_unit():
    import model_params
    params = model_params.read_params(os.path.join(CASES, "model_ideal_h.txt"))
    assert model_bench.e1_weight(params) == pytest.approx(1.0, abs=1e-12)
    params["s2_kv"] *= 0.875
    assert model_bench.e1_weight(params) == pytest.approx(0.875, abs=1e-12)
    params["s2_kf_v"] = -params["s2_kf_v"]
    assert model_bench.e1_weight(params) == pytest.approx(-0.875, abs=1e-12)


def test_missing_model_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.run_model(os.path.join(CASES, "model_ideal_h.txt"), str(tmp_path / "codes.txt"), 100,
                              False, input_dc=0.1, program=str(tmp_path / "no_model"))


def test_model_error_is_reported(tmp_path):
    bad = tmp_path / "params.txt"
    bad.write_text("fs_hz = 2.048e6\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.run_model(str(bad), str(tmp_path / "codes.txt"), 100, False, input_dc=0.1, program=MODEL)


def test_figure_that_is_not_finite_is_printed_as_nan():
    lines = model_bench.format_figures({"sndr_h_db": 80.123456, "noise_h_diff_db": math.nan})
    assert lines == ["sndr_h_db = 80.1235", "noise_h_diff_db = nan"]


# ==============================================================================
# Command line
# ==============================================================================

def test_help_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit) as stop:
        model_bench.main(["-h"])
    assert stop.value.code == 0
    assert "usage:" in capsys.readouterr().out
    assert os.listdir(tmp_path) == []


def test_run_folder_is_required(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main([]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "missing"))
    assert model_bench.main([]) == 1
    assert os.listdir(tmp_path) == []


# ==============================================================================
# Circuit noise from two noise levels
# ==============================================================================

def test_noise_power_removes_the_dithered_floor():
    quantization, noise = 3.0e-9, 1.0e-9
    single = [quantization + noise * k for k in (0.9, 1.1)]
    doubled = [quantization + 4 * noise * k for k in (0.9, 1.1)]
    assert model_bench.noise_power(single, doubled) == pytest.approx(noise)
    # levels given the wrong way round read negative, so the bench prints nan
    assert model_bench.noise_power(doubled, single) == pytest.approx(-noise)


def test_noise_power_needs_pairs():
    for single, doubled in (([], []), ([1.0], [1.0, 2.0])):
        with pytest.raises(model_bench.BenchError):
            model_bench.noise_power(single, doubled)
