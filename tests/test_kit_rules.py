import functools
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "kit_rules"
TOOL = ROOT / "measure" / "kit_rules.py"

WIDE_FIGURES = [f"{metal}_{rule}" for metal in ("metal1", "metal2", "metal3", "metal4", "metal5")
                for rule in ("wide_space", "very_wide_space")] + ["topmetal2_wide_space"]


# INTERPRETER

@functools.cache
def interpreter():
    # The test venv has no klayout, so the script runs under PYTHON_EXE.
    executable = os.environ.get("PYTHON_EXE")
    if not executable:
        return None, "PYTHON_EXE is not set"
    probe = subprocess.run([executable, "-c", "import klayout.db"], capture_output=True, text=True)
    if probe.returncode != 0:
        return None, f"{executable} cannot import klayout.db"
    return executable, None


def case_file(name):
    return CASES / f"{name}.gds.txt"


def run(*paths):
    executable, problem = interpreter()
    if problem:
        pytest.fail(problem)
    command = [executable, str(TOOL), *map(str, paths)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        key, value = line.split(" = ")
        values[key] = value
    return values


def measured(case, figure):
    result = run(case_file(case))
    return result, figures(result)[f"{case}.{figure}"]


def exit_matches_misses(result):
    missed = any(value != "0" for key, value in figures(result).items() if key.endswith("_misses"))
    return result.returncode == (1 if missed else 0)


def approx(value, expected, tolerance):
    return float(value) == pytest.approx(expected, abs=tolerance)


# LATCH-UP LU.b

@pytest.mark.parametrize("case, expected, passes", [
    ("lu_b_met", 19.990, True),
    ("lu_b_at_limit", 20.000, True),
    ("lu_b_missed", 20.050, False),
    ("lu_b_diagonal_at_limit", 20.000, True),
    ("lu_b_diagonal_missed", 20.050, False),
    ("lu_b_two_near_first", 15.000, True),
    ("lu_b_two_far_first", 15.000, True),
    ("lu_b_wells", 10.000, True),
    ("lu_b_uncontacted", 12.000, True),
])
def test_lu_b_distance(case, expected, passes):
    result, value = measured(case, "lu_b_max_um")

    assert approx(value, expected, 0.002)
    assert figures(result)[f"{case}.lu_b_misses"] == ("0" if passes else "1")
    assert result.returncode == (0 if passes else 1), result.stderr


def test_lu_b_without_tie_is_missed():
    result = run(case_file("lu_b_no_tie"))

    assert figures(result)["lu_b_no_tie.lu_b_max_um"] == "inf"
    assert figures(result)["lu_b_no_tie.lu_b_misses"] == "1"
    assert result.returncode == 1
    assert "misses LU.b" in result.stderr


def test_lu_b_without_nplus_does_not_apply():
    result, value = measured("metal1_met", "lu_b_max_um")

    assert value == "none"
    assert result.returncode == 0


# WIDE-LINE SPACE

@pytest.mark.parametrize("case, figure, expected, misses", [
    ("metal1_met", "metal1_wide_space", 0.220, 0),
    ("metal1_missed", "metal1_wide_space", 0.215, 1),
    ("metal1_run_over_limit", "metal1_wide_space", 0.200, 1),
    ("metal1_both_wide", "metal1_wide_space", 0.200, 1),
    ("metal1_notch", "metal1_wide_space", 0.200, 1),
    ("metal1_lower_first", "metal1_wide_space", 0.210, 1),
    ("metal1_upper_first", "metal1_wide_space", 0.210, 1),
    ("metal1_very_wide_met", "metal1_very_wide_space", 0.600, 0),
    ("metal1_very_wide_met", "metal1_wide_space", 0.600, 0),
    ("metal1_very_wide_missed", "metal1_very_wide_space", 0.500, 1),
    ("metal1_very_wide_missed", "metal1_wide_space", 0.500, 0),
    ("metal1_very_wide_run_at_limit", "metal1_wide_space", 0.500, 0),
    ("metal2_met", "metal2_wide_space", 0.240, 0),
    ("metal2_missed", "metal2_wide_space", 0.235, 1),
    ("topmetal2_met", "topmetal2_wide_space", 5.000, 0),
    ("topmetal2_missed", "topmetal2_wide_space", 4.900, 1),
])
def test_wide_space(case, figure, expected, misses):
    result, value = measured(case, f"{figure}_min_um")

    assert approx(value, expected, 0.0005)
    assert figures(result)[f"{case}.{figure}_misses"] == str(misses)
    assert exit_matches_misses(result), result.stderr


@pytest.mark.parametrize("case, figure", [
    ("metal1_narrow", "metal1_wide_space"),
    ("metal1_width_at_limit", "metal1_wide_space"),
    ("metal1_run_at_limit", "metal1_wide_space"),
    ("metal1_very_wide_run_at_limit", "metal1_very_wide_space"),
])
def test_wide_space_does_not_apply(case, figure):
    result, value = measured(case, f"{figure}_min_um")

    assert value == "none"
    assert figures(result)[f"{case}.{figure}_misses"] == "0"
    assert result.returncode == 0, result.stderr


def test_every_figure_is_printed():
    values = figures(run(case_file("metal2_met")))

    expected = ["lu_b_max_um", "lu_b_misses"]
    expected += [f"{figure}_{suffix}" for figure in WIDE_FIGURES for suffix in ("min_um", "misses")]
    assert sorted(values) == sorted(f"metal2_met.{name}" for name in expected)
    assert values["metal2_met.metal1_wide_space_min_um"] == "none"


# FAULTY INPUT

@pytest.mark.parametrize("case, message", [
    ("absent", "no such layout file"),
    ("garbled", "unreadable layout"),
    ("empty", "is empty"),
])
def test_faulty_layout_fails(case, message):
    result = run(case_file(case))

    assert result.returncode == 2
    assert message in result.stderr
    assert result.stdout == ""


def test_faulty_layout_fails_beside_good_one():
    result = run(case_file("metal1_met"), case_file("absent"))

    assert result.returncode == 2
    assert figures(result)["metal1_met.metal1_wide_space_min_um"] == "0.220"
