import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECKS = Path(__file__).resolve().parent

# PHASES OF EACH MODE
# Ticks of the 400 MHz sequencer clock, as the column benches use them.
MODES = {
    "fast": {"vcore": "{vdd}", "fastpin": "{vdd}", "tick": "2.5n", "tpre": "2.5n",
             "twl": "5n", "tlat": "2.5n", "tdec": "4n", "tstep": "20p"},
    "low": {"vcore": "{vlow}", "fastpin": "0", "tick": "10n", "tpre": "10n",
            "twl": "20n", "tlat": "10n", "tdec": "8n", "tstep": "50p"},
}

DLB_LEVELS = [f"dlb_{tenth}_ns" for tenth in range(9, 0, -1)]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


# LOG READING

def read_figures(text, names):
    """Return the named 'name = value' figures of a log; each must appear exactly once as a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise BenchError(f"{name} is not finite: {value!r}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("not printed: " + ", ".join(missing))
    return found


# The buffer run replays DLB from the column run: its crossings of each tenth
# of the rail, in ns from its trip crossing, extended by one tenth at each end.
def dlb_edge(crossings):
    times = [crossings[f"dlb_{tenth}_ns"] for tenth in range(9, 0, -1)]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"DLB does not fall steadily: {times}")
    start = times[0] - (times[1] - times[0])
    end = times[-1] + (times[-1] - times[-2])
    points = [(start, 10)] + [(time, tenth) for time, tenth in zip(times, range(9, 0, -1))] + [(end, 0)]
    pwl = " ".join(f"{{t0+({time:.5f}e-9)}} {{{tenth / 10:.1f}*vcore}}" for time, tenth in points)
    return pwl, start, end


def agreement_pct(model_ns, reference_ns):
    if not reference_ns > 0 or not model_ns > 0:
        raise BenchError(f"read access must be positive: model {model_ns}, reference {reference_ns}")
    return abs(model_ns - reference_ns) / reference_ns * 100.0


# PARAMETER FILE

def params_text(corner, delays):
    lines = [f"# cb_macro_model delays at {corner}, in ns, written by bench/model/model.py from its block runs"]
    for mode in ("fast", "low"):
        for quantity in ("wordline", "bitline", "buffer", "write", "restore", "setup", "release"):
            value = delays[mode][quantity]
            if not value > 0:
                raise BenchError(f"{quantity} delay of {mode} mode is {value} ns")
            lines.append(f"t_{quantity}_{mode} {value:.5f}")
    return "\n".join(lines) + "\n"


# SIMULATION

def spiceinit(pdk_root):
    osdi = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


def mode_text(mode):
    return "".join(f".param {name}={value}\n" for name, value in MODES[mode].items()) + ".param vaon={vdd}\n"


def run_ngspice(run_dir, name, text):
    deck = run_dir / f"{name}.sp"
    log = run_dir / f"{name}.log"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True, text=True,
                            timeout=1800)
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise BenchError(f"ngspice {deck.name} exited {result.returncode}, see {log}")
    for line in output.splitlines():
        if re.search(r"\berror\b|failed", line, re.IGNORECASE):
            raise BenchError(f"ngspice {deck.name}: {line.strip()}")
    return output


def deck(template, substitutions):
    text = (DECKS / template).read_text()
    for key, value in substitutions.items():
        text = text.replace(f"@{key}@", str(value))
    if re.search(r"@[A-Z_]+@", text):
        raise BenchError(f"{template} has a placeholder left")
    return text


def block_runs(run_dir, mode, base):
    subs = dict(base, MODE=run_dir / f"mode_{mode}.spice")

    trip = read_figures(run_ngspice(run_dir, f"buffer_trip_{mode}", deck("buffer_trip.sp", subs)),
                        ["trip_v"])["trip_v"]
    subs["TRIP"] = f"{trip:.5f}"

    column = read_figures(run_ngspice(run_dir, f"column_{mode}", deck("column.sp", subs)),
                          ["bitline_ns", "write_ns", "restore_ns"] + DLB_LEVELS)
    subs["DLB_PWL"], start, end = dlb_edge(column)
    if start < -4.5:
        raise BenchError(f"DLB edge starts {start} ns ahead of its trip, before the buffer run's t0")
    subs["DLB_END"] = f"{end:.5f}e-9"

    buffer = read_figures(run_ngspice(run_dir, f"buffer_{mode}", deck("buffer.sp", subs)),
                          ["buffer_ns"])
    decoder = read_figures(run_ngspice(run_dir, f"decoder_{mode}", deck("decoder.sp", subs)),
                           ["wordline_ns", "release_ns", "setup_ns"])

    return {"wordline": decoder["wordline_ns"], "bitline": column["bitline_ns"],
            "buffer": buffer["buffer_ns"], "write": column["write_ns"],
            "restore": column["restore_ns"], "setup": decoder["setup_ns"],
            "release": decoder["release_ns"], "trip": trip}


# The reference is the column benches' own circuit, read end to end.
def reference_read(run_dir, mode, base):
    circuit = (ROOT / "bench/column_circuit.inc").read_text().replace("$ROOT", str(ROOT))
    (run_dir / "reference_circuit.inc").write_text(circuit)
    subs = dict(base, MODE=run_dir / f"mode_{mode}.spice", CIRCUIT=run_dir / "reference_circuit.inc")
    return read_figures(run_ngspice(run_dir, f"reference_{mode}", deck("reference.sp", subs)),
                        ["read_ns"])["read_ns"]


def run_model(run_dir):
    build = run_dir / "checkerboard.vvp"
    sources = [ROOT / "rtl/cb_seq.sv", ROOT / "model/cb_macro_model.sv", DECKS / "checkerboard_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(build)] + [str(path) for path in sources],
                   cwd=run_dir, check=True, timeout=300)
    result = subprocess.run(["vvp", "-n", str(build)], cwd=run_dir, capture_output=True, text=True,
                            timeout=600)
    (run_dir / "checkerboard.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"checkerboard run failed, see {run_dir / 'checkerboard.log'}")
    figures = read_figures(result.stdout, ["checkerboard_errors"])
    for mode in ("fast", "low"):
        name = f"model_read_{mode}_ns"
        if f"{name} =" in result.stdout:
            figures.update(read_figures(result.stdout, [name]))
    return figures


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "PDK_ROOT"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    corner = os.environ["SIGNOFF_CORNER"]
    (run_dir / ".spiceinit").write_text(spiceinit(os.environ["PDK_ROOT"]))
    base = {"HEADER": Path(os.environ["SIGNOFF_HEADER"]).resolve(),
            "CELLS": Path(os.environ["SIGNOFF_NETLIST"]).resolve(), "ROOT": ROOT}

    delays = {}
    reference = {}
    for mode in ("fast", "low"):
        (run_dir / f"mode_{mode}.spice").write_text(mode_text(mode))
        delays[mode] = block_runs(run_dir, mode, base)
        reference[mode] = reference_read(run_dir, mode, base)

    (run_dir / "cb_macro_params.txt").write_text(params_text(corner, delays))
    model = run_model(run_dir)

    # BLOCK FIGURES
    for mode in ("fast", "low"):
        for quantity, value in delays[mode].items():
            unit = "v" if quantity == "trip" else "ns"
            print(f"{quantity}_{mode}_{unit} = {value:.5f}")

    # READ ACCESS AND AGREEMENT
    # A mode in which the model read no word right has no read access, so
    # its agreement is left unprinted and its row fails as not measured.
    for mode in ("fast", "low"):
        print(f"reference_read_{mode}_ns = {reference[mode]:.5f}")
        if f"model_read_{mode}_ns" in model:
            print(f"model_read_{mode}_ns = {model[f'model_read_{mode}_ns']:.5f}")
        else:
            print(f"model: no word read right in {mode} mode", file=sys.stderr)
    for mode in ("fast", "low"):
        if f"model_read_{mode}_ns" in model:
            pct = agreement_pct(model[f"model_read_{mode}_ns"], reference[mode])
            print(f"agreement_{mode}_pct = {pct:.3f}")
    print(f"checkerboard_errors = {int(model['checkerboard_errors'])}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.SubprocessError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
