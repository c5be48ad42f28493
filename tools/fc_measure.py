# ------------------------------------------------------------------------------
# fc_measure.py    code means and stage fits of a modulator run
# ------------------------------------------------------------------------------
"""Measurements on the per-clock samples of a whole-modulator transient.

Every function raises MeasureError on input it cannot judge, so that a bench
never turns a missing or garbled record into a figure.
"""

import math
import sys

import numpy as np

WINDOW = 256


class MeasureError(Exception):
    pass


# ==============================================================================
# Record
# ==============================================================================

def load_record(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasureError(f"{path} holds no data")
    width = len(header)
    try:
        data = np.array([[float(value) for value in row] for row in rows if len(row) == width])
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers: {error}") from error
    if len(data) != len(rows):
        raise MeasureError(f"{path} has lines of the wrong width")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    names = [name.lower() for name in header]
    record = {}
    for column in columns:
        if column not in names:
            raise MeasureError(f"{path} has no column {column} (has {', '.join(names)})")
        record[column] = data[:, names.index(column)]
    time = record[columns[0]]
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return record


def crossings(time, signal, threshold, rising):
    """Times at which the signal crosses the threshold, by linear interpolation."""
    above = signal > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def clock_timing(time, reset, clock, half, least_edges):
    """Time at which RST falls, the falling CLK edges and the clock period."""
    releases = crossings(time, reset, half, rising=False)
    if len(releases) != 1:
        raise MeasureError(f"RST falls {len(releases)} times, not once")
    rising = crossings(time, clock, half, rising=True)
    falling = crossings(time, clock, half, rising=False)
    if len(rising) < least_edges:
        raise MeasureError("too few clock edges")
    return releases[0], falling, float(np.median(np.diff(rising)))


def sample(time, signal, at):
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError("a sample time lies outside the record")
    return np.interp(at, time, signal)


def logic_level(values, high):
    """Map analog logic levels to 0 and 1; a level between the rails is an error."""
    values = np.asarray(values, dtype=float)
    low_band = values < 0.3 * high
    high_band = values > 0.7 * high
    if not np.all(low_band | high_band):
        bad = values[~(low_band | high_band)][0]
        raise MeasureError(f"logic level {bad:.3f} V is neither low nor high (supply {high:.3f} V)")
    return high_band.astype(int)


def check_codes(codes):
    codes = np.asarray(codes, dtype=int)
    if not np.all(np.isin(codes, (-3, -1, 1, 3))):
        raise MeasureError("a code is not -3, -1, +1 or +3")
    return codes


# ==============================================================================
# Code means
# ==============================================================================

def triangle_weights(count=WINDOW):
    """Two cascaded boxcars of count/2, the first stage of a sinc decimator."""
    if count < 2 or count % 2:
        raise MeasureError("the window must hold an even number of codes")
    index = np.arange(count)
    weights = np.minimum(index + 1, count - index).astype(float)
    return weights / weights.sum()


def weighted_mean(codes, count=WINDOW):
    codes = np.asarray(codes, dtype=float)
    if codes.size != count:
        raise MeasureError(f"the window holds {codes.size} codes, not {count}")
    return float(np.dot(triangle_weights(count), codes))


def plain_mean(codes, count=WINDOW):
    codes = np.asarray(codes, dtype=float)
    if codes.size != count:
        raise MeasureError(f"the window holds {codes.size} codes, not {count}")
    return float(codes.mean())


def cancel(y1, y2):
    """Y[n] = Y1[n-1] - Y2[n] + Y2[n-1] on +-1 decisions; the first entry has no past."""
    y1 = np.asarray(y1, dtype=int)
    y2 = np.asarray(y2, dtype=int)
    return y1[:-1] - y2[1:] + y2[:-1]


# ==============================================================================
# Stage fits
# ==============================================================================

def least_squares(columns, target):
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasureError("the stage samples do not determine every coefficient")
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = target - matrix @ solution
    return solution, float(np.sqrt(np.mean(residual ** 2)))


def fit_stages(v1, v2, y1, y2):
    """Per-clock coefficients of both integrators from held outputs and decisions.

    v1[n], v2[n] are the differential outputs at strobe n, y1[n], y2[n] the
    decisions taken on them (+-1). Stage 1 is fitted as
    dV1 = k0 + kd Y1 + l1 V1 and stage 2 as dV2 = k0 + kv V1 + ky Y1 + kf Y2 + l2 V2.
    """
    v1, v2 = np.asarray(v1, float), np.asarray(v2, float)
    y1, y2 = np.asarray(y1, float), np.asarray(y2, float)
    if not (len(v1) == len(v2) == len(y1) == len(y2)) or len(v1) < 16:
        raise MeasureError("stage samples of unequal length or fewer than 16 clocks")
    if not (set(np.unique(y1)) <= {-1.0, 1.0} and set(np.unique(y2)) <= {-1.0, 1.0}):
        raise MeasureError("decisions must be +1 or -1")
    ones = np.ones(len(v1) - 1)
    (_, kd, _), rms1 = least_squares([ones, y1[:-1], v1[:-1]], np.diff(v1))
    (_, kv, ky, kf, _), rms2 = least_squares(
        [ones, v1[:-1], y1[:-1], y2[:-1], v2[:-1]], np.diff(v2))
    if kf == 0 or ky == 0:
        raise MeasureError("a stage-2 feedback coefficient is exactly zero")
    follow = np.mean(np.where(v2 > 0, 1.0, -1.0) == y2)
    return {
        "kd": kd, "kv": kv, "ky": ky, "kf": kf,
        "interstage_gain": -ky / kf,
        "e1_match": kv * kd / ky,
        "y2_follow_pct": 100.0 * follow,
        "fit1_rms_mv": 1e3 * rms1,
        "fit2_rms_mv": 1e3 * rms2,
    }


def format_figure(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return f"{name} = {value:.6g}"


def print_figures(tool, measure):
    """Print the figures that measure() returns, one a line; 1 on a MeasureError."""
    try:
        lines = [format_figure(name, value) for name, value in measure().items()]
    except MeasureError as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
