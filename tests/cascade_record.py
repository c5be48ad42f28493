# ------------------------------------------------------------------------------
# cascade_record.py    ideal 1-1 cascade written as a bench record
# ------------------------------------------------------------------------------

import numpy as np

VREF = 0.6
A1 = 0.25
A2 = 0.2
C2V_OVER_CI2 = 0.8
POINTS = 64


def decide(value, offset):
    return 1 if value > offset else -1


def run_cascade(x, clocks, reset_clocks, v1_sign=1.0, y1_sign=1.0, y2_gain=1.0, offset=0.0):
    """Held outputs and decisions at each strobe of an ideal cascade."""
    v1 = np.zeros(clocks)
    v2 = np.zeros(clocks)
    y1 = np.zeros(clocks, dtype=int)
    y2 = np.zeros(clocks, dtype=int)
    for n in range(clocks):
        y1[n] = decide(v1[n], offset)
        y2[n] = decide(v2[n], -offset)
        if n + 1 == clocks:
            break
        if n < reset_clocks:
            continue
        v1[n + 1] = v1[n] + A1 * VREF * (x - y1[n])
        v2[n + 1] = v2[n] - v1_sign * C2V_OVER_CI2 * v1[n] + A2 * VREF * (y1_sign * y1[n] - y2_gain * y2[n])
        v2[n + 1] = float(np.clip(v2[n + 1], -0.5, 0.5))
    return v1, v2, y1, y2


def loop_bits(y1, y2, reset_clocks, lag=0, sign=1):
    """Output bits of fc_cancel in the loop for each clock, LSB first."""
    levels = [(0, 0, 0)] + [(int(clock > reset_clocks), int(y1[clock - 1] > 0), int(y2[clock - 1] > 0))
                            for clock in range(1, len(y1))]
    codes = sign * replay_model(levels, lag)
    return [(codes & 7) >> index & 1 for index in range(3)]


def write_record(folder, x=0.3, clocks=330, reset_clocks=64, period=1 / 2.048e6,
                 vdd=1.2, loop_lag=0, loop_sign=1, **faults):
    """Stepwise waveforms as a deck writes them, with mod_info.txt beside."""
    v1, v2, y1, y2 = run_cascade(x, clocks, reset_clocks, **faults)
    steps = clocks * POINTS
    time = np.arange(steps) * period / POINTS
    phase = np.arange(steps) % POINTS
    clock = np.arange(steps) // POINTS

    clk = np.where(phase < POINTS // 2, vdd, 0.0)
    release = (reset_clocks + 0.25) * period
    rst = np.where(time < release, vdd, 0.0)

    # outputs move in the second half, decisions just after the falling edge
    strobe_index = np.where(phase > POINTS // 2, clock, clock - 1)
    held = np.clip(np.where(phase >= 3 * POINTS // 4, clock + 1, clock), 0, clocks - 1)
    out1 = v1[held]
    out2 = v2[held]
    last = np.clip(strobe_index, 0, clocks - 1)
    dec1 = np.where(y1[last] > 0, vdd, 0.0)
    dec2 = np.where(y2[last] > 0, vdd, 0.0)

    # code bits settle a few points after each rising edge
    settled = np.clip(np.where(phase >= 2, clock, clock - 1), 0, clocks - 1)
    bits = [np.where(bit[settled] > 0, vdd, 0.0)
            for bit in loop_bits(y1, y2, reset_clocks, loop_lag, loop_sign)]

    columns = [time, clk, rst, out1, out2, dec1, dec2] + bits
    names = "time clock reset v1 v2 dec1 dec2 bit0 bit1 bit2"
    np.savetxt(f"{folder}/mod_samples.txt", np.column_stack(columns), header=names, comments="")
    with open(f"{folder}/mod_info.txt", "w") as handle:
        handle.write(f"vdd_pin = {vdd}\nvin_diff = {x * VREF}\nvref_diff = {VREF}\n")


def weight(bit):
    return 1 if bit else -1


def replay_model(levels, lag=0):
    """fc_cancel's registers in Python, optionally some edges late."""
    y1_last = y2_last = 0
    codes = []
    for reset_n, y1, y2 in levels:
        if reset_n:
            code = weight(y1_last) - weight(y2) + weight(y2_last)
            y1_last, y2_last = y1, y2
        else:
            y1_last = y2_last = 0
            code = -1
        codes.append(code)
    codes = [-1] * lag + codes[:len(codes) - lag]
    return np.array(codes)
