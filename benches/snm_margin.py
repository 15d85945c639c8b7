#!/usr/bin/env python3
"""Read static noise margin from a butterfly written by the snm bench."""

import math
import os
import sys

import numpy as np

MINIMUM_POINTS = 50
SPAN_TOLERANCE = 5e-3


class ButterflyError(Exception):
    pass


def read_butterfly(path):
    """Return the swept input and the two half-cell outputs as arrays."""
    if not os.path.isfile(path):
        raise ButterflyError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                # Skip the header lines ahead of the data
                if rows:
                    raise ButterflyError(f"{path}: unparsable line {line.strip()!r}")
                continue
            if len(values) != 3:
                raise ButterflyError(f"{path}: expected 3 columns, found {len(values)}")
            rows.append(values)
    if len(rows) < MINIMUM_POINTS:
        raise ButterflyError(f"{path}: {len(rows)} points, at least {MINIMUM_POINTS} needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ButterflyError(f"{path}: non-finite values")
    sweep = data[:, 0]
    if not np.all(np.diff(sweep) > 0):
        raise ButterflyError(f"{path}: the swept input is not increasing")

    # Refuse a sweep that stopped short, since half a butterfly gives a wrong square
    high = float(np.max(data[:, 1:]))
    if abs(sweep[0]) > SPAN_TOLERANCE or sweep[-1] < high - SPAN_TOLERANCE:
        raise ButterflyError(
            f"{path}: the sweep covers {sweep[0]:.3f} to {sweep[-1]:.3f} V, not 0 to the high output {high:.3f} V")
    return sweep, data[:, 1], data[:, 2]


def rotate(x, y):
    """Map points to (u, v), u across the diagonal y = x and v along it."""
    return (y - x) / math.sqrt(2), (x + y) / math.sqrt(2)


def lobes(sweep, out_left, out_right):
    """Return the largest square of each lobe as (lobe_q0, lobe_q1) in volts.

    The plane has Q on x and QB on y. The right half-cell gives QB = f(Q),
    the left one Q = f(QB). Lobe q0 holds Q low (upper left), lobe q1 holds
    Q high (lower right). A missing lobe gives 0.
    """
    # Rotate both curves by 45 degrees, where each becomes a function of u
    u_right, v_right = rotate(sweep, out_right)
    u_left, v_left = rotate(out_left, sweep)
    order_right = np.argsort(u_right)
    order_left = np.argsort(u_left)
    u_right, v_right = u_right[order_right], v_right[order_right]
    u_left, v_left = u_left[order_left], v_left[order_left]

    # Compare both curves on the union of their vertices within the overlap
    low = max(u_right[0], u_left[0])
    high = min(u_right[-1], u_left[-1])
    if not high > low:
        raise ButterflyError("the two curves do not overlap")
    grid = np.union1d(u_right, u_left)
    grid = grid[(grid >= low) & (grid <= high)]
    gap = np.interp(grid, u_right, v_right) - np.interp(grid, u_left, v_left)

    # Convert the largest diagonal of each sign to a side
    lobe_q0 = max(float(np.max(gap)), 0.0) / math.sqrt(2)
    lobe_q1 = max(float(np.max(-gap)), 0.0) / math.sqrt(2)
    return lobe_q0, lobe_q1


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("snm_margin: SIGNOFF_DIR is not set and no file was given", file=sys.stderr)
            return 2
        path = os.path.join(folder, "butterfly.txt")
    print(f"snm_margin: reading {path}")
    try:
        sweep, out_left, out_right = read_butterfly(path)
        lobe_q0, lobe_q1 = lobes(sweep, out_left, out_right)
    except ButterflyError as error:
        print(f"snm_margin: {error}", file=sys.stderr)
        return 1
    print(f"snm_q0_mv = {lobe_q0 * 1e3:.2f}")
    print(f"snm_q1_mv = {lobe_q1 * 1e3:.2f}")
    print(f"snm_mv = {min(lobe_q0, lobe_q1) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
