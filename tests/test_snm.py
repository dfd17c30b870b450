import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "snm"
TOOL = ROOT / "measure" / "snm.py"

sys.path.insert(0, str(ROOT))
from measure import snm


def butterfly(case, name):
    return CASES / case / f"{name}_q.txt", CASES / case / f"{name}_qb.txt"


def close(expected):
    return pytest.approx(expected, rel=0.02)


# READ BUTTERFLIES

@pytest.mark.parametrize("case, q0_lobe, q1_lobe", [
    ("cell_a", 0.30, 0.40),
    ("cell_b", 0.45, 0.30),
])
def test_read_takes_smaller_lobe(case, q0_lobe, q1_lobe):
    path_q, path_qb = butterfly(case, "read")

    assert snm.lobe_margins(path_q, path_qb) == close((q0_lobe, q1_lobe))
    assert snm.read_snm(path_q, path_qb) == close(min(q0_lobe, q1_lobe))


def test_monostable_read_is_negative():
    assert snm.read_snm(*butterfly("monostable", "read")) == close(-0.10)


def test_exchanged_files_swap_the_lobes():
    path_q, path_qb = butterfly("cell_a", "read")

    assert snm.lobe_margins(path_qb, path_q) == close((0.40, 0.30))


def test_swapped_columns_do_not_pass(tmp_path):
    path_q, path_qb = butterfly("cell_a", "read")
    swapped = tmp_path / "read_qb.txt"
    rows = [line.split() for line in path_qb.read_text().splitlines()]
    swapped.write_text("".join(f"{value} {sweep}\n" for sweep, value in rows))

    try:
        lobes = snm.lobe_margins(path_q, swapped)
    except ValueError:
        return
    assert lobes != close((0.30, 0.40))


def test_extra_columns_are_ignored(tmp_path):
    path_q, path_qb = butterfly("cell_a", "read")
    wide = tmp_path / "read_q.txt"
    lines = path_q.read_text().splitlines()
    wide.write_text("".join(f"{line} {line.split()[0]}  5.00000000e-01\n" for line in lines))

    assert snm.lobe_margins(wide, path_qb) == close((0.30, 0.40))


# WRITE BUTTERFLIES

@pytest.mark.parametrize("case, name, old_state, expected", [
    ("cell_a", "write0", "q1", 0.30),
    ("cell_a", "write1", "q0", 0.25),
    ("cell_b", "write0", "q1", -0.10),
    ("cell_b", "write1", "q0", 0.30),
    ("cell_a", "read", "q1", -0.40),
    ("cell_a", "read", "q0", -0.30),
])
def test_write_margin(case, name, old_state, expected):
    assert snm.write_snm(*butterfly(case, name), old_state) == close(expected)


def test_exchanged_write_files_fail_the_write():
    path_q, path_qb = butterfly("cell_a", "write0")

    assert snm.write_snm(path_qb, path_q, "q1") < 0


def test_unknown_old_state_raises():
    with pytest.raises(ValueError):
        snm.write_snm(*butterfly("cell_a", "write0"), "q")


# BAD INPUT

def replace_line(lines, text):
    return lines[:40] + [text] + lines[41:]


CORRUPTIONS = {
    "empty": lambda lines: [],
    "blank": lambda lines: ["", "   "],
    "garbled": lambda lines: replace_line(lines, " 4.00000000e-01  1.0OOOOOOOe+00"),
    "nan": lambda lines: replace_line(lines, " 4.00000000e-01  nan"),
    "one column": lambda lines: [line.split()[0] for line in lines],
    "few points": lambda lines: lines[::12],
    "unsorted sweep": lambda lines: lines[:40] + [lines[41], lines[40]] + lines[42:],
}


@pytest.mark.parametrize("kind", sorted(CORRUPTIONS))
def test_bad_input_raises(tmp_path, kind):
    path_q, path_qb = butterfly("cell_a", "read")
    broken = tmp_path / "read_q.txt"
    broken.write_text("\n".join(CORRUPTIONS[kind](path_q.read_text().splitlines())) + "\n")

    with pytest.raises(ValueError):
        snm.read_snm(broken, path_qb)


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        snm.read_snm(tmp_path / "read_q.txt", butterfly("cell_a", "read")[1])


# COMMAND LINE

def run_tool(folder):
    return subprocess.run([sys.executable, str(TOOL), str(folder)], capture_output=True, text=True)


@pytest.mark.parametrize("case, read_mv, write_mv", [
    ("cell_a", 300.0, 250.0),
    ("cell_b", 300.0, -100.0),
])
def test_command_line(case, read_mv, write_mv):
    result = run_tool(CASES / case)

    assert result.returncode == 0, result.stderr
    names, values = zip(*(line.split(" = ") for line in result.stdout.splitlines()))
    assert names == ("read_snm_mv", "write_snm_mv")
    assert [float(value) for value in values] == close([read_mv, write_mv])


def test_command_line_fails_on_missing_curves():
    result = run_tool(CASES / "monostable")

    assert result.returncode != 0
    assert result.stdout == ""
    assert "write0_q.txt" in result.stderr
