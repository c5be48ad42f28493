# ------------------------------------------------------------------------------
# test_noise_transient.py    PWL noise check on known answers
# ------------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "tools", "noise_transient.py")
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import fc_measure as fm  # noqa: E402
import noise_transient as nt  # noqa: E402

VDD = 1.2
PERIOD = 1 / 2.048e6


def one_pole(crossover):
    return [(f, crossover / (1j * f)) for f in np.logspace(3, 9, 121)]


def test_pwl_samples_repeat_with_the_seed():
    first = nt.pwl_samples(1e-3, 1000)
    assert np.array_equal(first, nt.pwl_samples(1e-3, 1000))
    assert not np.array_equal(first, nt.pwl_samples(1e-3, 1000, seed=nt.SEED + 1))
    assert np.std(first) == pytest.approx(1e-3, rel=0.1)


def test_pwl_density_of_its_samples():
    # linear interpolation of samples sigma^2 apart STEP_S: 2 sigma^2 STEP_S at low frequency
    samples = nt.pwl_samples(1.0, 1 << 16)
    fine = np.interp(np.arange(0, len(samples) - 1, 0.25), np.arange(len(samples)), samples)
    spectrum = np.abs(np.fft.rfft(fine)) ** 2 * 2 * (nt.STEP_S / 4) / len(fine)
    frequency = np.fft.rfftfreq(len(fine), nt.STEP_S / 4)
    low = (frequency > 0) & (frequency < 0.05 / nt.STEP_S)
    assert np.mean(spectrum[low]) == pytest.approx(2 * nt.STEP_S, rel=0.05)
    assert nt.pwl_density(2 * nt.STEP_S / nt.SCALE, 0.0) == pytest.approx(2 * nt.STEP_S, rel=1e-12)
    third = (frequency > 0.3 / nt.STEP_S) & (frequency < 0.35 / nt.STEP_S)
    ratio = np.mean(spectrum[third]) / np.mean(spectrum[low])
    assert ratio == pytest.approx(np.mean(np.sinc(frequency[third] * nt.STEP_S) ** 4), rel=0.1)


def test_predicted_power_of_one_pole():
    white = 1e-16
    slow = nt.predicted_power(white, one_pole(10e6))
    fast = nt.predicted_power(white, one_pole(20e6))
    grid = np.linspace(0, 1e9, 2000001)
    for crossover, got in ((10e6, slow), (20e6, fast)):
        exact = np.trapezoid(nt.SCALE * white * np.sinc(grid * nt.STEP_S) ** 4 / (1 + (grid / crossover) ** 2), grid)
        assert got == pytest.approx(exact, rel=0.01)
    # below the PWL's own corner the one-pole loop passes close to (pi/2) fu
    assert slow == pytest.approx(nt.SCALE * white * math.pi / 2 * 10e6, rel=0.15)


def synthetic_steps(noise_rms, clocks=400, seed=3):
    """V1 of alternating decisions with a white step noise and a bounded summing-node term."""
    rng = np.random.default_rng(seed)
    y1 = np.where(np.arange(clocks) % 2, -1.0, 1.0)
    vsum = rng.normal(0, 50e-6, clocks)
    v1 = [0.0]
    for n in range(clocks - 1):
        v1.append(v1[n] - 0.15 * y1[n] - 1e-4 * v1[n] + noise_rms * rng.normal() + 1.07 * (vsum[n + 1] - vsum[n]))
    return np.array(v1), vsum, y1


def test_step_noise_known():
    variance, kd = nt.step_noise(*synthetic_steps(300e-6))
    assert kd == pytest.approx(-0.15, rel=1e-3)
    assert math.sqrt(variance) == pytest.approx(300e-6, rel=0.1)
    doubled, _ = nt.step_noise(*synthetic_steps(600e-6))
    assert doubled / variance == pytest.approx(4.0, rel=0.05)


def test_step_noise_rejects():
    v1, vsum, y1 = synthetic_steps(300e-6)
    with pytest.raises(fm.MeasureError):
        nt.step_noise(v1[:20], vsum[:20], y1[:20])
    with pytest.raises(fm.MeasureError):
        nt.step_noise(v1, vsum[:-1], y1)
    with pytest.raises(fm.MeasureError):
        nt.step_noise(v1, vsum, y1 * 0.5)


def test_clock_averages_of_a_record(tmp_path):
    clocks = 40
    v1 = np.cumsum(np.full(clocks, 1e-3))
    time = np.arange(0, clocks * PERIOD - PERIOD / 128, PERIOD / 64)
    phase = (time / PERIOD) % 1
    index = (time / PERIOD).astype(int)
    level = np.where(phase < 0.75, v1[index], v1[np.minimum(index + 1, clocks - 1)])
    columns = {"time": time, "clock": np.where(phase < 0.5, VDD, 0.0),
               "reset": np.where(time < 0.4 * PERIOD, VDD, 0.0), "phase2": np.where(phase >= 0.5, VDD, 0.0),
               "v1": level, "vsum": -level / 1000, "dec1": np.where(index % 2, 0.0, VDD),
               "supply": np.full_like(time, VDD)}
    path = tmp_path / "noise_transient.txt"
    np.savetxt(path, np.column_stack([columns[name] for name in nt.COLUMNS]), header=" ".join(nt.COLUMNS),
               comments="")
    held, vsum, y1 = nt.clock_averages(fm.load_record(path, nt.COLUMNS))
    assert np.allclose(held, v1[1:len(held) + 1], atol=1e-12)
    assert np.allclose(vsum, -held / 1000, atol=1e-15)
    assert np.array_equal(y1[:4], [-1, 1, -1, 1])


def test_missing_netlist_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, SCRIPT, "--clocks", "30"], env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0 and "SIGNOFF_HEADER" in done.stderr


def test_missing_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    assert subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True).returncode != 0


def test_predicted_power_of_a_transfer():
    white = 1e-16
    crossover = 10e6
    transfer = [(f, 1 / (1 + 1j * f / crossover)) for f in np.logspace(3, 9, 121)]
    assert nt.predicted_power(white, transfer, closed=False) == pytest.approx(
        nt.predicted_power(white, one_pole(crossover)), rel=1e-3)
    with pytest.raises(nt.TransientError):
        nt.transfer_power(transfer, 2e9)
