#!/usr/bin/env python3
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
TOP_MV = 855
STEP_MV = 10
POINTS = 20  # sweep intervals per curve
EDGE = 1e-4  # volts, width of each transition

# Both curves are steep inverters tripping at half the rail. A curve's low
# level stays at LEAK volts instead of 0 V, which shrinks the opposite lobe
# to rail/2 - LEAK: a low _qb curve weakens Q=0, a low _q curve weakens Q=1.
# Every case runs from TOP_MV down to its floor. At and below relapse_mv the
# leak is dropped, so the cell holds again under a rail that already failed.
CASES = {
    "q0_weak": {"leak_qb": 0.36, "leak_q": 0.0, "floor_mv": 675},
    "q1_weak": {"leak_qb": 0.0, "leak_q": 0.328, "floor_mv": 625},
    "relapse": {"leak_qb": 0.36, "leak_q": 0.0, "floor_mv": 675, "relapse_mv": 705},
}


def steep_inverter(rail, low, trip):
    sweep = np.linspace(0.0, rail, POINTS + 1)
    sweep = sweep[np.abs(sweep - trip) > EDGE]
    sweep = np.sort(np.append(sweep, [trip - EDGE / 2, trip + EDGE / 2]))
    value = np.interp(sweep, [trip - EDGE / 2, trip + EDGE / 2], [rail, low])
    return sweep, value


def write_curve(path, sweep, value):
    path.write_text("".join(f"{x: .8e} {y: .8e}\n" for x, y in zip(sweep, value)))


# Rerun after editing CASES: this script rewrites every case folder beside
# it, one pair of hold_<mV>_q.txt and hold_<mV>_qb.txt files per rail.
def main():
    for case, setting in CASES.items():
        folder = HERE / case
        folder.mkdir(exist_ok=True)
        for old in folder.glob("hold_*.txt"):
            old.unlink()

        for rail_mv in range(TOP_MV, setting["floor_mv"] - 1, -STEP_MV):
            rail = rail_mv / 1000
            healthy = rail_mv <= setting.get("relapse_mv", 0)
            leak_q = 0.0 if healthy else setting["leak_q"]
            leak_qb = 0.0 if healthy else setting["leak_qb"]
            write_curve(folder / f"hold_{rail_mv}_q.txt", *steep_inverter(rail, leak_q, rail / 2))
            write_curve(folder / f"hold_{rail_mv}_qb.txt", *steep_inverter(rail, leak_qb, rail / 2))


if __name__ == "__main__":
    main()
