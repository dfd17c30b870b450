import argparse
import re
import sys
from pathlib import Path

from measure import snm

TOP_MV = 855  # low end of the low-mode rail
STEP_MV = 10
HOLD_FILE = re.compile(r"hold_(\d+)_q\.txt")


def butterfly(folder, rail_mv):
    return folder / f"hold_{rail_mv}_q.txt", folder / f"hold_{rail_mv}_qb.txt"


def floor_mv(folder):
    """Return the lowest rail in millivolts with a hold butterfly in folder."""
    rails = [int(match.group(1)) for path in Path(folder).iterdir() if (match := HOLD_FILE.fullmatch(path.name))]
    if not rails:
        raise ValueError(f"{folder}: no hold butterflies")
    lowest = min(rails)
    if lowest > TOP_MV or (TOP_MV - lowest) % STEP_MV:
        raise ValueError(f"{folder}: lowest rail {lowest} mV is off the {STEP_MV} mV grid below {TOP_MV} mV")
    return lowest


def retention(folder):
    """Return the data retention voltage in millivolts and the hold SNM in volts at TOP_MV.

    The rail is stepped down from TOP_MV and stops at the first hold SNM at or
    below zero; the retention voltage is the rail just above it. Rails below
    that are not read, since their butterflies can be too flat to parse.
    """
    folder = Path(folder)
    lowest = floor_mv(folder)
    top_snm = snm.read_snm(*butterfly(folder, TOP_MV))
    if top_snm <= 0:
        raise ValueError(f"{folder}: no hold margin at {TOP_MV} mV ({top_snm * 1e3:.3f} mV)")

    holding = TOP_MV
    for rail in range(TOP_MV - STEP_MV, lowest - 1, -STEP_MV):
        if snm.read_snm(*butterfly(folder, rail)) <= 0:
            return holding, top_snm
        holding = rail
    raise ValueError(f"{folder}: the cell still holds at {lowest} mV, the lowest rail swept")


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Data retention voltage of an SRAM cell from ngspice hold butterflies.")
    parser.add_argument("directory", type=Path, help="folder with hold_<mV>_q.txt and hold_<mV>_qb.txt for each rail")
    folder = parser.parse_args(argv).directory

    try:
        drv, top_snm = retention(folder)
    except (OSError, ValueError) as error:
        print(f"drv: {error}", file=sys.stderr)
        return 1

    print(f"drv_mv = {drv}")
    print(f"hold_snm_mv = {top_snm * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
