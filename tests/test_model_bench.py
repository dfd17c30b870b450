import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "bench" / "model"))

import model  # noqa: E402

COLUMN = ["bitline_ns", "slope_v_per_ns", "write_ns", "restore_ns"]


# LOG READING

def test_figures_known_answer():
    figures = model.read_figures((CASES / "column_log.txt").read_text(), COLUMN)
    assert figures == {"bitline_ns": 0.59221, "slope_v_per_ns": 1.80211,
                       "write_ns": 0.07926, "restore_ns": 0.15218}


def test_figures_ignore_other_lines():
    figures = model.read_figures((CASES / "column_log.txt").read_text(), ["bitline_ns"])
    assert figures == {"bitline_ns": 0.59221}


def test_figures_garbled_fails():
    with pytest.raises(model.BenchError, match="not a number"):
        model.read_figures((CASES / "column_log_garbled.txt").read_text(), COLUMN)


def test_figures_missing_fails():
    with pytest.raises(model.BenchError, match="not printed: trip_v"):
        model.read_figures((CASES / "column_log.txt").read_text(), COLUMN + ["trip_v"])


def test_figures_repeated_fails():
    with pytest.raises(model.BenchError, match="twice"):
        model.read_figures((CASES / "column_log_repeated.txt").read_text(), COLUMN)


def test_figures_not_finite_fails():
    with pytest.raises(model.BenchError, match="finite"):
        model.read_figures("bitline_ns = nan\n", ["bitline_ns"])


def test_empty_log_fails():
    with pytest.raises(model.BenchError, match="not printed"):
        model.read_figures("", ["bitline_ns"])


# AGREEMENT

def test_agreement_known_answer():
    assert model.agreement_pct(2.2, 2.0) == pytest.approx(10.0, abs=1e-9)
    assert model.agreement_pct(1.8, 2.0) == pytest.approx(10.0, abs=1e-9)


def test_agreement_divides_by_reference():
    # Swapped arguments give 9.09% instead of 10%.
    assert model.agreement_pct(2.0, 2.2) == pytest.approx(100 * 0.2 / 2.2, abs=1e-9)


@pytest.mark.parametrize("model_ns, reference_ns", [(1.0, 0.0), (1.0, -1.0), (0.0, 1.0), (float("nan"), 1.0)])
def test_agreement_bad_input_fails(model_ns, reference_ns):
    with pytest.raises(model.BenchError):
        model.agreement_pct(model_ns, reference_ns)


# PARAMETER FILE WRITER

def delays():
    return {mode: {"wordline": 0.25 * scale, "bitline": 0.625 * scale, "buffer": 0.125 * scale,
                   "write": 0.0625 * scale, "restore": 0.15 * scale, "setup": 0.4 * scale,
                   "release": 0.35 * scale}
            for mode, scale in (("fast", 1.0), ("low", 2.0))}


def test_params_text_known_answer():
    lines = model.params_text("tt", delays()).splitlines()
    assert lines[0].startswith("# cb_macro_model delays at tt")
    assert "t_bitline_fast 0.62500" in lines
    assert "t_bitline_low 1.25000" in lines
    assert "t_write_low 0.12500" in lines
    assert "t_release_low 0.70000" in lines
    assert len(lines) == 15


def test_params_text_non_positive_fails():
    bad = delays()
    bad["low"]["restore"] = 0.0
    with pytest.raises(model.BenchError, match="restore"):
        model.params_text("tt", bad)


# PARAMETER FILE IN THE MODEL

def probe(tmp_path, params):
    build = tmp_path / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(build), f'-Pparams_probe_tb.FILE="{params}"',
                    str(ROOT / "model" / "cb_macro_model.sv"), str(CASES / "params_probe_tb.sv")],
                   check=True)
    return subprocess.run(["vvp", "-n", str(build)], capture_output=True, text=True, cwd=tmp_path)


def test_model_reads_known_answer(tmp_path):
    result = probe(tmp_path, CASES / "params_good.txt")
    assert result.returncode == 0, result.stdout
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(printed["read_access_fast"]) == pytest.approx(0.25 + 0.625 + 0.125)
    assert float(printed["read_access_low"]) == pytest.approx(0.5 + 1.5 + 0.75)
    assert float(printed["write_time_fast"]) == pytest.approx(0.25 + 0.0625)
    assert float(printed["write_time_low"]) == pytest.approx(0.5 + 0.175)
    assert float(printed["restore_fast"]) == pytest.approx(0.15)
    assert float(printed["restore_low"]) == pytest.approx(0.2)
    assert float(printed["setup_fast"]) == pytest.approx(0.4)
    assert float(printed["setup_low"]) == pytest.approx(0.9)
    assert float(printed["release_fast"]) == pytest.approx(0.35)
    assert float(printed["release_low"]) == pytest.approx(0.55)


@pytest.mark.parametrize("case, message", [
    ("params_garbled.txt", "is not 'name value'"),
    ("params_missing.txt", "lacks t_setup_low"),
    ("params_repeated.txt", "gives t_buffer_low twice"),
    ("params_unknown.txt", "unknown name t_recover_low"),
    ("params_negative.txt", "out of range"),
    ("no_such_file.txt", "can't open"),
])
def test_model_bad_file_fails(tmp_path, case, message):
    result = probe(tmp_path, CASES / case)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


# PRE AGAINST WLE

def test_model_takes_a_late_pre_up_to_the_bound(tmp_path):
    # Within 0.25 ns the words read back; at 0.3 ns the written word, and the
    # word read with PRE that late, are unknown.
    build = tmp_path / "skew.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(build), f'-Pskew_tb.FILE="{CASES / "params_good.txt"}"',
                    str(ROOT / "model" / "cb_macro_model.sv"), str(CASES / "skew_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(build)], capture_output=True, text=True, cwd=tmp_path)
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert printed == {"late_0.00": "a", "late_0.20": "5", "written_late_0.30": "x", "read_late_0.30": "x"}


# CHECKERBOARD MEASUREMENT

def checkerboard(tmp_path, params):
    (tmp_path / "cb_macro_params.txt").write_text((CASES / params).read_text())
    return model.run_model(tmp_path)


def test_checkerboard_known_answer(tmp_path):
    figures = checkerboard(tmp_path, "params_good.txt")
    assert figures["model_read_fast_ns"] == pytest.approx(1.0, abs=1e-3)
    assert figures["model_read_low_ns"] == pytest.approx(2.75, abs=1e-3)
    assert figures["checkerboard_errors"] == 0


def test_checkerboard_counts_a_slow_read(tmp_path):
    # DLB reaches the trip 5.65 ns after WLE rises, and the wordline is off at
    # 5.35 ns, so every fast-mode read is unknown: 64 words, low mode untouched.
    figures = checkerboard(tmp_path, "params_slow_bitline.txt")
    assert figures["checkerboard_errors"] == 64
    assert figures["model_read_low_ns"] == pytest.approx(2.75, abs=1e-3)


# DLB EDGE FOR THE BUFFER RUN

def crossings(times):
    return {f"dlb_{tenth}_ns": time for tenth, time in zip(range(9, 0, -1), times)}


def test_dlb_edge_known_answer():
    pwl, start, end = model.dlb_edge(crossings([-0.8, -0.6, -0.4, -0.2, 0.0, 0.3, 0.6, 1.0, 1.5]))
    assert start == pytest.approx(-1.0)
    assert end == pytest.approx(2.0)
    points = pwl.split()
    assert points[0] == "{t0+(-1.00000e-9)}" and points[1] == "{1.0*vcore}"
    assert points[2] == "{t0+(-0.80000e-9)}" and points[3] == "{0.9*vcore}"
    assert points[-4] == "{t0+(1.50000e-9)}" and points[-3] == "{0.1*vcore}"
    assert points[-2] == "{t0+(2.00000e-9)}" and points[-1] == "{0.0*vcore}"
    assert len(points) == 22


def test_dlb_edge_out_of_order_fails():
    with pytest.raises(model.BenchError, match="steadily"):
        model.dlb_edge(crossings([-0.8, -0.6, -0.4, -0.2, 0.3, 0.0, 0.6, 1.0, 1.5]))


def test_dlb_edge_missing_level_fails():
    times = crossings([-0.8, -0.6, -0.4, -0.2, 0.0, 0.3, 0.6, 1.0, 1.5])
    del times["dlb_4_ns"]
    with pytest.raises(KeyError):
        model.dlb_edge(times)


def test_checkerboard_counts_a_late_wordline(tmp_path):
    # The wordline goes off 2.6 ns after WLE falls, 0.1 ns into the next
    # precharge in fast mode, so every fast-mode row is lost.
    figures = checkerboard(tmp_path, "params_slow_release.txt")
    assert figures["checkerboard_errors"] == 64
    assert "model_read_fast_ns" not in figures
    assert figures["model_read_low_ns"] == pytest.approx(2.75, abs=1e-3)


def test_checkerboard_without_params_fails(tmp_path):
    with pytest.raises(model.BenchError, match="checkerboard run failed"):
        model.run_model(tmp_path)
