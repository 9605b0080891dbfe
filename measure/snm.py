"""Static noise margins and write trip of the pucram bitcell, from the snm bench.

The snm bench sweeps two open-loop half-cells and writes their transfer curves
(read: word line and bitlines at vdd; hold: word line at 0) and the write-trip
sweep of one closed bitcell into its run folder. This script reads them and
prints read_snm_mv, hold_snm_mv and write_margin_mv.

Static noise margin (rotated-axis butterfly): the side of the largest square
that fits inside each lobe of the butterfly; the smaller lobe's square is the
margin. A lobe that has closed gives a negative value.
"""

import math
import os
import sys

import numpy as np

READ_FILE = "snm_read.txt"
HOLD_FILE = "snm_hold.txt"
WRITE_FILE = "snm_write.txt"


class BenchDataError(Exception):
    """A bench output file is missing, short or not numbers."""


def load_columns(path, columns):
    """Read a wrdata file (one scale column, header line) as a float array."""
    if not os.path.isfile(path):
        raise BenchDataError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise BenchDataError(f"{path}: empty")
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if number == 1 and not rows:
                continue  # the header of vector names
            raise BenchDataError(f"{path}:{number}: not numbers: {line!r}")
        if len(values) != columns:
            raise BenchDataError(f"{path}:{number}: {len(values)} columns, want {columns}")
        rows.append(values)
    data = np.array(rows, dtype=float)
    if data.shape[0] < 10:
        raise BenchDataError(f"{path}: {data.shape[0]} points, too few for a curve")
    if not np.all(np.isfinite(data)):
        raise BenchDataError(f"{path}: values not finite")
    return data


def lobe_squares(sweep, out_first, out_second):
    """Largest squares in the two lobes of a butterfly, in volts.

    Curve one is the first inverter, (sweep, out_first). Curve two is the
    second inverter mirrored about the diagonal, (out_second, sweep). In axes
    turned by 45 degrees, u = (x - y)/sqrt2 runs across the lobes and
    v = (x + y)/sqrt2 along the diagonal of each square; a square of side s
    between the curves spans s*sqrt2 in v. Returns (upper-left lobe,
    lower-right lobe) squares; a closed lobe gives a negative value.
    """
    sweep = np.asarray(sweep, dtype=float)
    first = np.asarray(out_first, dtype=float)
    second = np.asarray(out_second, dtype=float)
    root2 = math.sqrt(2.0)
    u1 = (sweep - first) / root2
    v1 = (sweep + first) / root2
    u2 = (second - sweep) / root2
    v2 = (second + sweep) / root2
    order1 = np.argsort(u1, kind="stable")
    order2 = np.argsort(u2, kind="stable")
    low = max(u1.min(), u2.min())
    high = min(u1.max(), u2.max())
    if not high > low:
        raise BenchDataError("the two curves do not overlap across the diagonal")
    grid = np.linspace(low, high, 4001)
    grid = np.union1d(grid, np.concatenate([u1, u2]))
    grid = grid[(grid >= low) & (grid <= high)]
    along1 = np.interp(grid, u1[order1], v1[order1])
    along2 = np.interp(grid, u2[order2], v2[order2])
    gap = along2 - along1
    # curve two lies above curve one in the upper-left lobe (x small, y large)
    upper_left = np.max(-gap) / root2
    lower_right = np.max(gap) / root2
    return upper_left, lower_right


def static_noise_margin(sweep, out_first, out_second):
    """The smaller lobe's square, in volts."""
    return min(lobe_squares(sweep, out_first, out_second))


def write_trip(bitline, q, qb):
    """Bitline voltage at which the cell storing q = 1 flips (q falls through qb).

    The sweep runs from vdd down. Returns None when the cell never flips.
    """
    bitline = np.asarray(bitline, dtype=float)
    difference = np.asarray(q, dtype=float) - np.asarray(qb, dtype=float)
    if difference[0] <= 0:
        raise BenchDataError("the write sweep does not start from a stored 1")
    below = np.nonzero(difference <= 0)[0]
    if below.size == 0:
        return None
    k = below[0]
    d0, d1 = difference[k - 1], difference[k]
    return bitline[k - 1] + (bitline[k] - bitline[k - 1]) * d0 / (d0 - d1)


def measure(folder):
    """The three figures (mV) from a run folder."""
    read = load_columns(os.path.join(folder, READ_FILE), 3)
    hold = load_columns(os.path.join(folder, HOLD_FILE), 3)
    write = load_columns(os.path.join(folder, WRITE_FILE), 3)
    figures = {
        "read_snm_mv": 1000.0 * static_noise_margin(read[:, 0], read[:, 1], read[:, 2]),
        "hold_snm_mv": 1000.0 * static_noise_margin(hold[:, 0], hold[:, 1], hold[:, 2]),
    }
    trip = write_trip(write[:, 0], write[:, 1], write[:, 2])
    if trip is None:
        # no flip down to the sweep's end: the margin is at most that end
        print(f"snm: the cell did not flip down to {write[-1, 0]:.3f} V", file=sys.stderr)
        trip = write[-1, 0]
    figures["write_margin_mv"] = 1000.0 * trip
    return figures


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(folder)
    except BenchDataError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
