# ------------------------------------------------------------------------------
# test_model.py    real-number model against known answers
# ------------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import cascade_record  # noqa: E402

ROOT = os.path.join(HERE, "..")
CASES = os.path.join(HERE, "cases")
BUILD = os.environ.get("FC_MODEL_BUILD", os.path.join(ROOT, "build", "model"))
BOLTZMANN = 1.380649e-23


# ==============================================================================
# Running the model
# ==============================================================================

def built(name):
    path = os.path.join(BUILD, name)
    if not os.path.isfile(path):
        pytest.fail(f"{path} is missing: run make model")
    return path


@pytest.fixture(scope="module")
def verilated():
    return [built("fc_model")]


@pytest.fixture(scope="module")
def icarus():
    return ["vvp", "-n", built("fc_model.vvp")]


def read_params(name):
    params = {}
    with open(os.path.join(CASES, name)) as handle:
        for line in handle:
            body = line.split("#")[0].strip()
            if body:
                key, value = (part.strip() for part in body.split("="))
                params[key] = value
    return params


def write_params(folder, params, name="params.txt"):
    path = os.path.join(str(folder), name)
    with open(path, "w") as handle:
        handle.writelines(f"{key} = {value}\n" for key, value in params.items())
    return path


def run(command, params_path, folder, clocks, **plusargs):
    folder = str(folder)
    codes = os.path.join(folder, "codes.txt")
    states = os.path.join(folder, "states.txt")
    dump = os.path.join(folder, "dump.txt")
    arguments = [f"+params={params_path}", f"+clocks={clocks}", f"+codes={codes}",
                 f"+states={states}", f"+noise_dump={dump}"]
    arguments += [f"+{key}={value}" for key, value in plusargs.items()]
    result = subprocess.run(command + arguments, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    record = {
        "codes": np.loadtxt(codes, dtype=int, ndmin=1),
        "states": np.loadtxt(states, ndmin=2),
        "dump": np.loadtxt(dump, ndmin=2),
    }
    assert len(record["codes"]) == clocks
    return record


def run_case(command, folder, clocks, case="model_ideal_h.txt", changes=None, **plusargs):
    params = read_params(case)
    params.update(changes or {})
    return run(command, write_params(folder, params), folder, clocks, **plusargs)


# ==============================================================================
# Reference cascade
# ==============================================================================

def ideal_cascade(params, x):
    """Held outputs and decisions of the noise-free cascade with a flat gain table."""
    value = {key: float(text) for key, text in params.items()}
    for ota in ("ota1", "ota2"):
        assert len({value[f"{ota}_gain_a{k}"] for k in range(9)}) == 1
    leak1 = (value["cs1_f"] + value["ctop1_f"]) / (value["ci1_f"] * value["ota1_gain_a0"])
    leak2 = ((value["c2v_f"] + value["c2y_f"] + value["c2f_f"])
             / (value["ci2_f"] * value["ota2_gain_a0"]))
    clocks = len(x)
    v1 = np.zeros(clocks)
    v2 = np.zeros(clocks)
    y1 = np.zeros(clocks, dtype=int)
    y2 = np.zeros(clocks, dtype=int)
    for n in range(clocks):
        y1[n] = 1 if v1[n] > value["cmp1_offset_v"] else -1
        y2[n] = 1 if v2[n] > value["cmp2_offset_v"] else -1
        if n + 1 == clocks:
            break
        step1 = value["s1_k0_v"] + value["s1_kx"] * value["vref_v"] * x[n] + value["s1_kd_v"] * y1[n]
        step2 = (value["s2_k0_v"] + value["s2_kv"] * v1[n] + value["s2_ky_v"] * y1[n]
                 + value["s2_kf_v"] * y2[n])
        v1[n + 1] = np.clip(v1[n] + step1 - leak1 * v1[n], value["ota1_vout_min_v"],
                            value["ota1_vout_max_v"])
        v2[n + 1] = np.clip(v2[n] + step2 - leak2 * v2[n], value["ota2_vout_min_v"],
                            value["ota2_vout_max_v"])
    return v1, v2, y1, y2


def expected_codes(y1, y2):
    last1 = np.concatenate(([-1], y1[:-1]))
    last2 = np.concatenate(([-1], y2[:-1]))
    return last1 - y2 + last2


def assert_matches_cascade(record, params, x):
    v1, v2, y1, y2 = ideal_cascade(params, x)
    states = record["states"]
    assert np.max(np.abs(states[:, 0] - v1)) < 1e-9
    assert np.max(np.abs(states[:, 1] - v2)) < 1e-9
    assert np.array_equal(states[:, 2], y1)
    assert np.array_equal(states[:, 3], y2)
    assert np.array_equal(record["codes"], expected_codes(y1, y2))
    assert np.array_equal(states[:, 4], record["codes"])


def welch(signal, fs, points):
    window = np.hanning(points)
    total = 0.0
    segments = 0
    for start in range(0, len(signal) - points + 1, points // 2):
        piece = signal[start:start + points]
        total = total + np.abs(np.fft.rfft((piece - piece.mean()) * window)) ** 2
        segments += 1
    density = 2.0 * total / segments / (fs * np.sum(window ** 2))
    return np.arange(len(density)) * fs / points, density


# ==============================================================================
# Ideal cascade
# ==============================================================================

def test_reset_state(verilated, tmp_path):
    record = run_case(verilated, tmp_path, 4, input_dc=0.2345)
    assert record["states"][0, :2].tolist() == [0.0, 0.0]
    assert record["codes"][0] == -1


@pytest.mark.parametrize("case", ["model_ideal_h.txt", "model_ideal_l.txt"])
def test_dc_follows_cascade(verilated, tmp_path, case):
    clocks = 600
    record = run_case(verilated, tmp_path, clocks, case, input_dc=0.2345)
    assert_matches_cascade(record, read_params(case), np.full(clocks, 0.2345))


@pytest.mark.parametrize("case", ["model_ideal_h.txt", "model_ideal_l.txt"])
def test_sine_follows_cascade(verilated, tmp_path, case):
    clocks = 3000
    params = read_params(case)
    fs = float(params["fs_hz"])
    frequency = fs / 400.3
    record = run_case(verilated, tmp_path, clocks, case, amplitude_dbfs=-3, freq_hz=frequency)
    x = 10 ** (-3 / 20) * np.sin(2 * np.pi * frequency * np.arange(clocks) / fs)
    assert_matches_cascade(record, params, x)


def test_signs_agree_with_bench_record(verilated, tmp_path):
    """The record of the transistor bench's tests is an ideal cascade in the same volts."""
    clocks = 400
    record = run_case(verilated, tmp_path, clocks, input_dc=-0.4321)
    v1, v2, y1, y2 = cascade_record.run_cascade(-0.4321, clocks, 0)
    assert np.max(np.abs(record["states"][:, 0] - v1)) < 1e-9
    assert np.max(np.abs(record["states"][:, 1] - v2)) < 1e-9
    assert np.array_equal(record["states"][:, 2], y1)
    assert np.array_equal(record["states"][:, 3], y2)


def test_dc_mean_of_codes(verilated, tmp_path):
    record = run_case(verilated, tmp_path, 4096, input_dc=-0.3)
    assert np.mean(record["codes"][64:]) == pytest.approx(-0.3, abs=2e-3)


# ==============================================================================
# Noise
# ==============================================================================

def test_seed_matters_only_with_noise(verilated, tmp_path):
    def codes(noise, seed, folder):
        os.makedirs(tmp_path / folder)
        return run_case(verilated, tmp_path / folder, 3000, "model_noise_h.txt",
                        noise=noise, seed=seed, amplitude_dbfs=-6, freq_hz=1000)["codes"]

    assert np.array_equal(codes(0, 1, "quiet1"), codes(0, 2, "quiet2"))
    first = codes(1, 1, "noisy1")
    assert not np.array_equal(first, codes(1, 2, "noisy2"))
    assert np.array_equal(first, codes(1, 1, "noisy1again"))
    assert not np.array_equal(first, codes(0, 1, "quiet3"))


def open_loop_noise(verilated, folder, white):
    """Stage 1 without feedback integrates its input noise alone."""
    changes = {"s1_kd_v": "0", "ota1_white_v2_per_hz": white, "ota1_flicker_v2": "0",
               "ctop1_f": "0.3e-12", "cp1_f": "1.5e-12", "temp_c": "-273"}
    record = run_case(verilated, folder, 4096, "model_noise_h.txt", changes=changes,
                      noise=1, seed=11)
    return np.diff(record["states"][:, 0]), record["dump"]


def test_white_noise_scales_with_density(verilated, tmp_path):
    os.makedirs(tmp_path / "low")
    os.makedirs(tmp_path / "high")
    low, low_dump = open_loop_noise(verilated, tmp_path / "low", "1.7e-16")
    high, high_dump = open_loop_noise(verilated, tmp_path / "high", "6.8e-16")
    assert 20 * math.log10(np.std(high) / np.std(low)) == pytest.approx(6.02, abs=0.05)

    # step = kx (1 + ctop/cs) white, white with variance S nbw; the summing
    # node's cp1 refers nothing
    expected = 0.25 * (1 + 0.3 / 3) * math.sqrt(1.7e-16 * 30e6)
    assert np.std(low) == pytest.approx(expected, rel=0.05)
    assert np.std(low_dump[:, 1]) == pytest.approx(math.sqrt(1.7e-16 * 30e6), rel=0.05)
    assert np.std(high_dump[:, 1]) == pytest.approx(2 * math.sqrt(1.7e-16 * 30e6), rel=0.05)


def test_ktc_noise_levels(verilated, tmp_path):
    changes = {"ota1_white_v2_per_hz": "0", "ota1_flicker_v2": "0", "temp_c": "70"}
    record = run_case(verilated, tmp_path, 8192, "model_noise_h.txt", changes=changes, noise=1)
    four_kt = 4 * BOLTZMANN * (70 + 273.15)
    stage2 = math.sqrt(four_kt * (2.4e-12 + 0.6e-12 + 0.6e-12)) / 3e-12
    assert np.std(record["dump"][:, 0]) == pytest.approx(math.sqrt(four_kt / 3e-12), rel=0.05)
    assert np.std(record["dump"][:, 3]) == pytest.approx(stage2, rel=0.05)
    assert np.all(record["dump"][:, 1:3] == 0.0)


def test_flicker_follows_one_over_f(verilated, tmp_path):
    fs = 16384.0
    flicker = 4e-12
    changes = {"fs_hz": f"{fs:g}", "p2_width_s": "20e-6", "ota1_flicker_v2": f"{flicker:g}"}
    record = run_case(verilated, tmp_path, 1 << 19, "model_noise_h.txt", changes=changes,
                      noise=1, seed=5)
    frequency, density = welch(record["dump"][:, 2], fs, 8192)
    edges = np.logspace(1, math.log10(fs / 20), 9)
    for low, high in zip(edges[:-1], edges[1:]):
        band = (frequency >= low) & (frequency < high)
        error_db = 10 * math.log10(np.mean(density[band] * frequency[band]) / flicker)
        assert abs(error_db) < 1.0, f"{low:.0f} to {high:.0f} Hz reads {error_db:+.2f} dB"


# ==============================================================================
# Integrator
# ==============================================================================

def test_clipping_and_recovery(verilated, tmp_path):
    changes = {"ota1_vout_min_v": "-0.25", "ota1_vout_max_v": "0.25",
               "ota2_vout_min_v": "-0.2", "ota2_vout_max_v": "0.2"}
    record = run_case(verilated, tmp_path, 4096, changes=changes, input_dc=0.95,
                      input_clocks=2048)
    v1 = record["states"][:, 0]
    v2 = record["states"][:, 1]
    assert v1.min() >= -0.25 and v1.max() <= 0.25
    assert v2.min() >= -0.2 and v2.max() <= 0.2
    assert np.any(np.abs(v1[:2048]) == 0.25) and np.any(np.abs(v2[:2048]) == 0.2)
    assert np.mean(record["codes"][1024:2048]) > 0.9
    assert abs(np.mean(record["codes"][2048 + 64:2048 + 64 + 1024])) < 0.01


@pytest.mark.parametrize("gain", [1000.0, 2000.0])
def test_finite_gain_leak(verilated, tmp_path, gain):
    changes = {"s1_kd_v": "0", "ctop1_f": "0.3e-12", "cp1_f": "1.5e-12",
               "ota1_vout_min_v": "-1", "ota1_vout_max_v": "1"}
    changes.update({f"ota1_gain_a{k}": f"{gain:g}" for k in range(9)})
    record = run_case(verilated, tmp_path, 40, changes=changes, input_dc=0.05)
    v1 = record["states"][:, 0]
    step = 0.25 * 0.6 * 0.05
    leak = (v1[1:-1] + step - v1[2:]) / v1[1:-1]
    assert leak == pytest.approx((3e-12 + 0.3e-12) / (12e-12 * gain), rel=1e-6)


def test_gain_against_output_voltage(verilated, tmp_path):
    """With 1/A = r + s V the input error is r V + s V^2 / 2."""
    levels = [-0.4 + 0.1 * k for k in range(9)]
    changes = {"s1_kd_v": "0", "ota1_vout_min_v": "-1", "ota1_vout_max_v": "1"}
    changes.update({f"ota1_gain_a{k}": repr(1 / (1e-3 + 1e-3 * level)) for k, level in enumerate(levels)})
    record = run_case(verilated, tmp_path, 40, changes=changes, input_dc=0.05)
    v1 = record["states"][:, 0]
    step = 0.25 * 0.6 * 0.05
    leak = v1[1:-1] + step - v1[2:]
    error = 1e-3 * v1[1:-1] + 1e-3 * v1[1:-1] ** 2 / 2
    assert leak == pytest.approx(3 / 12 * error, rel=1e-6)


# P1 recovers the charge that P2 left on the summing node's Cp1 and Ci1, and
# only Cs1's share, Cs1/(Cs1 + Cp1 + Ci1), of P2's shortfall is lost.
@pytest.mark.parametrize("parasitic", [0.0, 1.5e-12])
def test_linear_settling(verilated, tmp_path, parasitic):
    ugf = 2e6
    changes = {"s1_kd_v": "0", "ota1_loop_ugf_hz": f"{ugf:g}", "cp1_f": f"{parasitic:g}"}
    record = run_case(verilated, tmp_path, 20, changes=changes, input_dc=0.01)
    share = 3e-12 / (3e-12 + parasitic + 12e-12)
    short = math.exp(-230e-9 * 2 * math.pi * ugf)
    assert np.diff(record["states"][:, 0]) == pytest.approx(0.25 * 0.6 * 0.01 * (1 - share * short), rel=1e-6)


def test_slewing(verilated, tmp_path):
    slew = 2e5
    changes = {"s1_kd_v": "0", "ota1_slew_v_per_s": f"{slew:g}", "ota1_loop_ugf_hz": "1e8"}
    record = run_case(verilated, tmp_path, 8, changes=changes, input_dc=0.5)
    step = 0.25 * 0.6 * 0.5
    lost = (step - slew * 230e-9) * 3 / 15
    assert np.diff(record["states"][:, 0]) == pytest.approx(step - lost, rel=1e-6)


def test_comparator_offset(verilated, tmp_path):
    changes = {"cmp1_offset_v": "0.02", "cmp2_offset_v": "-0.03"}
    clocks = 600
    record = run_case(verilated, tmp_path, clocks, changes=changes, input_dc=0.2345)
    params = read_params("model_ideal_h.txt")
    params.update(changes)
    assert_matches_cascade(record, params, np.full(clocks, 0.2345))


# ==============================================================================
# Bad input
# ==============================================================================

def garbled_files(folder):
    good = read_params("model_ideal_h.txt")
    lines = [f"{key} = {value}\n" for key, value in good.items()]
    variants = {
        "short": lines[:-1],
        "unknown": lines + ["s3_kx = 0.1\n"],
        "twice": lines + [lines[5]],
        "not_a_number": [line.replace("= 0.25", "= 0.25abc") for line in lines],
        "no_equals": [line.replace("s1_kx = ", "s1_kx ") for line in lines],
        "empty_value": [line.replace("s1_kx = 0.25", "s1_kx =") for line in lines],
        "infinite": [line.replace("s1_kx = 0.25", "s1_kx = inf") for line in lines],
        "falling_gain_table": [line.replace("ota1_gain_v8 = 0.4", "ota1_gain_v8 = 0.25")
                               for line in lines],
        "top_plate_above_summing_node": [line.replace("ctop1_f = 0", "ctop1_f = 1e-12")
                                         for line in lines],
        "negative_top_plate": [line.replace("ctop1_f = 0", "ctop1_f = -1e-13") for line in lines],
        "empty": [],
    }
    paths = {"missing": os.path.join(str(folder), "missing.txt")}
    for name, text in variants.items():
        paths[name] = os.path.join(str(folder), f"{name}.txt")
        with open(paths[name], "w") as handle:
            handle.writelines(text)
    return paths


def test_bad_parameter_files_stop_the_model(verilated, tmp_path):
    codes = os.path.join(str(tmp_path), "codes.txt")
    for name, path in garbled_files(tmp_path).items():
        result = subprocess.run(verilated + [f"+params={path}", "+clocks=10", f"+codes={codes}"],
                                capture_output=True, text=True)
        assert result.returncode != 0, name
        assert "fc_model:" in result.stderr, name


def test_bad_plusargs_stop_the_model(verilated, tmp_path):
    params = os.path.join(CASES, "model_ideal_h.txt")
    codes = os.path.join(str(tmp_path), "codes.txt")
    cases = [
        [f"+codes={codes}", "+clocks=abc"],
        [f"+codes={codes}", "+clocks=10.5"],
        [f"+codes={codes}"],
        [f"+codes={codes}", "+clocks=10", "+noise=2"],
        [f"+codes={codes}", "+clocks=10", "+amplitude_dbfs=-6"],
        [f"+codes={codes}", "+clocks=10", "+input_dc=0.1", "+amplitude_dbfs=-6", "+freq_hz=1000"],
        ["+clocks=10"],
    ]
    for extra in cases:
        result = subprocess.run(verilated + [f"+params={params}"] + extra, capture_output=True, text=True)
        assert result.returncode != 0, extra
        assert "fc_model:" in result.stderr, extra


def test_help_prints_usage(verilated, icarus):
    for command in (verilated, icarus):
        result = subprocess.run(command + ["+help"], capture_output=True, text=True)
        assert result.returncode == 0, command
        assert result.stdout.lstrip().startswith("usage: fc_model"), command
        assert "+params=FILE" in result.stdout and "+noise_dump=FILE" in result.stdout


def test_bare_call_fails_with_usage(verilated):
    result = subprocess.run(verilated, capture_output=True, text=True)
    assert result.returncode != 0
    assert "usage: fc_model" in result.stderr
    assert "+params=FILE is required" in result.stderr


def test_icarus_stops_on_a_bad_file(icarus, tmp_path):
    path = garbled_files(tmp_path)["unknown"]
    result = subprocess.run(icarus + [f"+params={path}", "+clocks=10",
                                      f"+codes={tmp_path / 'codes.txt'}"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "unknown name" in result.stderr


# ==============================================================================
# Simulators
# ==============================================================================

def test_icarus_and_verilator_agree(verilated, icarus, tmp_path):
    os.makedirs(tmp_path / "verilator")
    os.makedirs(tmp_path / "icarus")
    options = dict(noise=1, seed=7, amplitude_dbfs=-6, freq_hz=1000)
    first = run_case(verilated, tmp_path / "verilator", 2000, "model_noise_h.txt", **options)
    second = run_case(icarus, tmp_path / "icarus", 2000, "model_noise_h.txt", **options)
    assert np.array_equal(first["codes"], second["codes"])
    assert np.array_equal(first["states"], second["states"])
    assert np.array_equal(first["dump"], second["dump"])


def test_noise_scale_multiplies_every_source(verilated, tmp_path):
    records = {}
    for scale in (0, 1, 2):
        os.makedirs(tmp_path / str(scale))
        records[scale] = run_case(verilated, tmp_path / str(scale), 4, "model_noise_h.txt",
                                  noise=1, seed=7, input_dc=0.1, noise_scale=scale)
    quiet = run_case(verilated, tmp_path, 4, "model_noise_h.txt", noise=0, input_dc=0.1)
    assert np.array_equal(records[0]["states"], quiet["states"])
    first = records[1]["states"][1, :2] - quiet["states"][1, :2]
    second = records[2]["states"][1, :2] - quiet["states"][1, :2]
    assert np.all(first != 0)
    assert second == pytest.approx(2 * first, rel=1e-9)
    for scale in (1, 2):
        assert np.array_equal(records[scale]["dump"], records[1]["dump"])


def test_negative_noise_scale_fails(verilated, tmp_path):
    params = write_params(tmp_path, read_params("model_noise_h.txt"))
    result = subprocess.run(verilated + [f"+params={params}", "+clocks=4", f"+codes={tmp_path / 'c.txt'}",
                                         "+noise_scale=-1"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "noise_scale" in result.stderr
