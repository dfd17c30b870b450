#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

MIN_POINTS = 10
GAP_TOLERANCE = 1e-5  # volts, below DC solution accuracy
LOBE_SIGN = {"q0": -1, "q1": 1}  # sign of s(c) inside each state's lobe

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


# INPUT

def load_sweep(path):
    """Return the sweep and value columns of an ngspice wrdata file, ordered by rising sweep.

    Only the first two columns are used; wrdata of several vectors repeats
    the sweep before each vector. The value must be an inverting transfer
    curve of the sweep with a slope below +1 everywhere.
    """
    path = Path(path)
    rows = []
    columns = None
    with path.open() as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if columns is None:
                columns = len(fields)
            if len(fields) < 2 or len(fields) != columns:
                raise ValueError(f"{path}:{number}: expected {max(columns, 2)} columns, found {len(fields)}")
            for field in fields:
                if not NUMBER.fullmatch(field):
                    raise ValueError(f"{path}:{number}: not a number: {field!r}")
            rows.append((float(fields[0]), float(fields[1])))

    if len(rows) < MIN_POINTS:
        raise ValueError(f"{path}: {len(rows)} points, need at least {MIN_POINTS}")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: value is not finite")
    sweep, value = data[:, 0], data[:, 1]

    steps = np.diff(sweep)
    if np.all(steps < 0):
        sweep, value = sweep[::-1], value[::-1]
    elif not np.all(steps > 0):
        raise ValueError(f"{path}: sweep is not monotonic")

    if np.any(np.diff(sweep - value) <= 0):
        raise ValueError(f"{path}: transfer curve rises with a slope of +1 or more")
    if value[-1] >= value[0]:
        raise ValueError(f"{path}: transfer curve does not invert")
    return sweep, value


# ROTATED GAP

def gap_profile(path_q, path_qb):
    """Return c = x - y and s(c) = xB(c) - xA(c) over the overlap of both curves.

    Curve A is y = QB = fA(x = Q) from the _q file, curve B is x = Q = fB(y = QB)
    from the _qb file. Both curves are piecewise linear, so s is piecewise
    linear in c; it is sampled at every breakpoint of either curve, at both
    ends of the overlap and at c = 0, which makes its extremes exact.
    """
    q_sweep, qb_value = load_sweep(path_q)
    qb_sweep, q_value = load_sweep(path_qb)

    c_a, x_a = q_sweep - qb_value, q_sweep
    c_b, x_b = (q_value - qb_sweep)[::-1], q_value[::-1]

    low = max(c_a[0], c_b[0])
    high = min(c_a[-1], c_b[-1])
    if low >= high:
        raise ValueError(f"{path_q}, {path_qb}: curves do not overlap along x - y")

    c = np.concatenate([c_a, c_b, [low, high, 0.0]])
    c = np.unique(c[(c >= low) & (c <= high)])
    s = np.interp(c, c_b, x_b) - np.interp(c, c_a, x_a)
    return c, s


def sign_runs(s):
    """Split the samples of s into runs of one sign; |s| within GAP_TOLERANCE counts as no sign.

    Returns a list of (sign, indices). Runs of the same sign separated only by
    samples without sign are merged, since the curves merely touch there.
    """
    signs = np.where(s > GAP_TOLERANCE, 1, np.where(s < -GAP_TOLERANCE, -1, 0))
    runs = []
    for index in np.flatnonzero(signs):
        if runs and runs[-1][0] == signs[index]:
            runs[-1][1].append(index)
        else:
            runs.append((int(signs[index]), [index]))
    return runs


def state_side(c, state, closed):
    """Mask of the half of the c range that belongs to a state: c < 0 for Q=0, c > 0 for Q=1."""
    if state == "q0":
        return c <= 0 if closed else c < 0
    return c >= 0 if closed else c > 0


def largest_square(s, runs):
    return float(max(np.max(np.abs(s[run])) for run in runs))


# NOISE MARGINS

def lobe_margins(path_q, path_qb):
    """Return the noise margins in volts of the Q=0 lobe and the Q=1 lobe of a butterfly.

    The Q=0 lobe (upper left, x < y) has s < 0 and the Q=1 lobe (lower right)
    has s > 0. The metastable crossing is the one sign change of s from
    negative to positive (loop gain above one); the lobes are the runs of one
    sign on either side of it, and each margin is the largest |s| in its run.

    Without a metastable crossing the cell is monostable. A state whose half
    of the c range (c < 0 for Q=0, c > 0 for Q=1) holds no sample of its
    lobe's sign has lost its lobe, and its margin is the negative of the
    smallest |s| across that half, the noise still needed to make the curves
    meet there. A surviving lobe is the run of its sign reaching into its half.
    """
    c, s = gap_profile(path_q, path_qb)
    runs = sign_runs(s)
    label = f"{path_q}, {path_qb}"

    rising = [k for k in range(len(runs) - 1) if runs[k][0] < 0 < runs[k + 1][0]]
    if len(rising) > 1:
        raise ValueError(f"{label}: {len(rising)} metastable crossings, expected one")
    if rising:
        k = rising[0]
        return largest_square(s, [runs[k][1]]), largest_square(s, [runs[k + 1][1]])

    if len(runs) == 1 and np.min(np.abs(s)) > GAP_TOLERANCE:
        raise ValueError(f"{label}: curves never meet, the cell has no equilibrium in the swept range")

    margins = []
    for state in ("q0", "q1"):
        inside = state_side(c, state, closed=False)
        lobe = [run for sign, run in runs if sign == LOBE_SIGN[state] and np.any(inside[run])]
        if lobe:
            margins.append(largest_square(s, lobe))
            continue
        half = state_side(c, state, closed=True)
        if not np.any(half):
            raise ValueError(f"{label}: curves do not reach the {state} half of the butterfly")
        margins.append(0.0 - float(np.min(np.abs(s[half]))))
    return tuple(margins)


def read_snm(path_q, path_qb):
    """Return the read (or hold) static noise margin in volts: the smaller lobe of lobe_margins.

    A monostable butterfly gives a negative figure, minus the smallest gap
    across the half of the missing lobe.
    """
    return min(lobe_margins(path_q, path_qb))


def write_snm(path_q, path_qb, old_state):
    """Return the write margin in volts of a write butterfly overwriting old_state ("q1" or "q0").

    With sigma the sign of s in the new state's lobe (-1 when writing Q=0 over
    "q1", +1 when writing Q=1 over "q0"), the margin is the smallest
    sigma * s(c) over the old state's half of the c range, c >= 0 for "q1" and
    c <= 0 for "q0". When a run of the old lobe's sign still reaches into that
    half the write fails, and the margin is minus the largest |s| in that old
    lobe.
    """
    if old_state not in LOBE_SIGN:
        raise ValueError(f"old_state must be 'q1' or 'q0', not {old_state!r}")

    c, s = gap_profile(path_q, path_qb)
    sigma = -LOBE_SIGN[old_state]
    inside = state_side(c, old_state, closed=False)
    if not np.any(inside):
        raise ValueError(f"{path_q}, {path_qb}: curves do not reach the {old_state} half of the butterfly")

    old_lobe = [run for sign, run in sign_runs(s) if sign == -sigma and np.any(inside[run])]
    if old_lobe:
        return 0.0 - largest_square(s, old_lobe)

    half = state_side(c, old_state, closed=True)
    return max(0.0, float(np.min(sigma * s[half])))


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Static noise margins of an SRAM cell from ngspice butterfly curves.")
    parser.add_argument("directory", type=Path,
                        help="folder with read_q.txt, read_qb.txt, write0_q.txt, write0_qb.txt, write1_q.txt, write1_qb.txt")
    folder = parser.parse_args(argv).directory

    try:
        read = read_snm(folder / "read_q.txt", folder / "read_qb.txt")
        write = min(write_snm(folder / "write0_q.txt", folder / "write0_qb.txt", "q1"),
                    write_snm(folder / "write1_q.txt", folder / "write1_qb.txt", "q0"))
    except (OSError, ValueError) as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1

    print(f"read_snm_mv = {read * 1e3:.3f}")
    print(f"write_snm_mv = {write * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
