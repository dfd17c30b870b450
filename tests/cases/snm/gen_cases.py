#!/usr/bin/env python3
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VDD = 1.0
STEP = 0.01  # volts, sweep step
EDGE = 1e-4  # volts, width of each transition

# Every curve is a steep inverter (high, low, trip), so each lobe is a
# rectangle and its largest square is the shorter side. The first curve of
# a butterfly goes to its _q file, the second to its _qb file.
CASES = {
    "cell_a": {
        "read": ((1.00, 0.10, 0.45), (1.00, 0.15, 0.50)),
        "write0": ((1.00, 0.10, 0.50), (0.20, 0.00, 0.50)),
        "write1": ((0.25, 0.00, 0.50), (1.00, 0.10, 0.50)),
    },
    "cell_b": {
        "read": ((1.00, 0.15, 0.55), (1.00, 0.10, 0.45)),
        "write0": ((1.00, 0.10, 0.50), (0.60, 0.00, 0.50)),
        "write1": ((0.20, 0.00, 0.50), (1.00, 0.10, 0.50)),
    },
    "monostable": {
        "read": ((1.00, 0.10, 0.30), (1.00, 0.40, 0.50)),
    },
}


def steep_inverter(high, low, trip):
    sweep = np.arange(round(VDD / STEP) + 1) * STEP
    sweep = sweep[np.abs(sweep - trip) > EDGE]
    sweep = np.sort(np.append(sweep, [trip - EDGE / 2, trip + EDGE / 2]))
    value = np.interp(sweep, [trip - EDGE / 2, trip + EDGE / 2], [high, low])
    return sweep, value


def write_curve(path, sweep, value):
    path.write_text("".join(f"{x: .8e} {y: .8e}\n" for x, y in zip(sweep, value)))


# Rerun after editing CASES: this script writes every generated .txt file
# in the case folders beside it, in the column layout of ngspice wrdata.
def main():
    for case, butterflies in CASES.items():
        folder = HERE / case
        folder.mkdir(exist_ok=True)
        for butterfly, (curve_q, curve_qb) in butterflies.items():
            write_curve(folder / f"{butterfly}_q.txt", *steep_inverter(*curve_q))
            write_curve(folder / f"{butterfly}_qb.txt", *steep_inverter(*curve_qb))


if __name__ == "__main__":
    main()
