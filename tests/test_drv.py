import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "drv"

sys.path.insert(0, str(ROOT))
from measure import drv


def close(expected):
    return pytest.approx(expected, rel=0.02)


def copy_case(tmp_path, case):
    return Path(shutil.copytree(CASES / case, tmp_path / case))


# KNOWN ANSWERS

@pytest.mark.parametrize("case, drv_mv, top_snm", [
    ("q0_weak", 725, 0.0675),
    ("q1_weak", 665, 0.0995),
])
def test_retention_of_the_weaker_lobe(case, drv_mv, top_snm):
    assert drv.retention(CASES / case) == (drv_mv, close(top_snm))


def test_first_failure_stops_the_steps():
    assert drv.retention(CASES / "relapse") == (725, close(0.0675))


def test_exchanged_curves_keep_the_answer(tmp_path):
    folder = copy_case(tmp_path, "q1_weak")
    for path in folder.glob("hold_*_q.txt"):
        partner = path.with_name(path.name.replace("_q.txt", "_qb.txt"))
        swap = path.with_suffix(".swap")
        path.rename(swap)
        partner.rename(path)
        swap.rename(partner)

    assert drv.retention(folder) == (665, close(0.0995))


# BAD INPUT

def test_missing_curve_fails(tmp_path):
    folder = copy_case(tmp_path, "q0_weak")
    (folder / "hold_785_qb.txt").unlink()

    with pytest.raises(FileNotFoundError):
        drv.retention(folder)


def test_missing_top_rail_fails(tmp_path):
    folder = copy_case(tmp_path, "q0_weak")
    (folder / "hold_855_q.txt").unlink()

    with pytest.raises(FileNotFoundError):
        drv.retention(folder)


def test_garbled_curve_fails(tmp_path):
    folder = copy_case(tmp_path, "q0_weak")
    path = folder / "hold_765_q.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e-", "x-")
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(ValueError):
        drv.retention(folder)


def test_holding_at_the_floor_fails(tmp_path):
    folder = copy_case(tmp_path, "q0_weak")
    for rail in (675, 685, 695, 705, 715):
        for path in drv.butterfly(folder, rail):
            path.unlink()

    with pytest.raises(ValueError, match="still holds at 725 mV"):
        drv.retention(folder)


def test_no_margin_at_the_top_fails(tmp_path):
    folder = copy_case(tmp_path, "q0_weak")
    for failed, top in zip(drv.butterfly(folder, 715), drv.butterfly(folder, 855)):
        shutil.copyfile(failed, top)

    with pytest.raises(ValueError, match="no hold margin"):
        drv.retention(folder)


def test_rail_off_the_grid_fails(tmp_path):
    folder = copy_case(tmp_path, "q0_weak")
    for source, target in zip(drv.butterfly(folder, 675), drv.butterfly(folder, 670)):
        shutil.copyfile(source, target)

    with pytest.raises(ValueError, match="off the 10 mV grid"):
        drv.retention(folder)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        drv.retention(tmp_path)


# COMMAND LINE

def run_tool(folder):
    return subprocess.run([sys.executable, "-m", "measure.drv", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_line():
    result = run_tool(CASES / "q1_weak")

    assert result.returncode == 0, result.stderr
    names, values = zip(*(line.split(" = ") for line in result.stdout.splitlines()))
    assert names == ("drv_mv", "hold_snm_mv")
    assert values[0] == "665"
    assert float(values[1]) == close(99.5)


def test_command_line_fails_without_a_default(tmp_path):
    folder = copy_case(tmp_path, "q1_weak")
    (folder / "hold_735_q.txt").unlink()
    result = run_tool(folder)

    assert result.returncode != 0
    assert result.stdout == ""
    assert "hold_735_q.txt" in result.stderr
