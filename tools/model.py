#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py    parameters and runs of the real-number ladder model
# ------------------------------------------------------------------------------
import argparse
import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import capassign  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LADDER_FILE = ROOT / "design" / "ladder.toml"
CAPSET_FILE = ROOT / "design" / "capset.json"
SOURCES = [ROOT / "model" / "tapir_ladder.sv", ROOT / "model" / "harness.sv", ROOT / "rtl" / "sequencer.sv"]


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

STAGES = ("integ1", "integ2", "integ3", "integ4")
BRANCHES = {"integ1": ("vin", "integ1", "integ2", "vref"),
            "integ2": ("integ1", "integ3", "vref"),
            "integ3": ("integ2", "integ4", "vref"),
            "integ4": ("integ3", "integ4", "vref")}

NAMES = (["fclk_hz", "vdd", "temp_c", "ota_gain"]
         + [f"{s}.{field}" for field in ("cint_f", "settle_transfer", "settle_hold") for s in STAGES]
         + [f"{s}.k.{source}" for s in STAGES for source in BRANCHES[s]])

NUMBER = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")

POSITIVE = (lambda v: v > 0, "positive")
RULES = {"fclk_hz": POSITIVE, "vdd": POSITIVE, "ota_gain": POSITIVE,
         "temp_c": (lambda v: v > -273.15, "above absolute zero")}
RULES.update({f"{s}.cint_f": POSITIVE for s in STAGES})
RULES.update({f"{s}.settle_transfer": (lambda v: abs(v) < 1, "within -1 and 1") for s in STAGES})
RULES.update({f"{s}.settle_hold": (lambda v: abs(v) <= 1, "from -1 to 1") for s in STAGES})


def check_params(params, where="parameters"):
    """The same rules as the model: every name once, finite, within range."""
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise ModelError(f"{where}: parameter '{missing[0]}' is missing")
    unknown = [name for name in params if name not in NAMES]
    if unknown:
        raise ModelError(f"{where}: unknown parameter '{unknown[0]}'")
    for name in NAMES:
        value = params[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{where}: parameter '{name}' is not a finite number ({value!r})")
        if name in RULES and not RULES[name][0](value):
            raise ModelError(f"{where}: parameter '{name}' must be {RULES[name][1]}, got {value}")
    return params


def read_params(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise ModelError(f"{path}: cannot read ({err.strerror})")
    params = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ModelError(f"{path}:{number}: expected 'name value', got {len(fields)} words")
        name, value = fields
        if name not in NAMES:
            raise ModelError(f"{path}:{number}: unknown parameter '{name}'")
        if name in params:
            raise ModelError(f"{path}:{number}: parameter '{name}' given twice")
        if not NUMBER.fullmatch(value):
            raise ModelError(f"{path}:{number}: '{value}' is not a number")
        if not math.isfinite(float(value)):
            raise ModelError(f"{path}:{number}: '{value}' is out of range")
        params[name] = float(value)
    return check_params(params, str(path))


def write_params(path, params):
    check_params(params, str(path))
    width = max(len(name) for name in NAMES)
    lines = ["# Written by tools/model.py."]
    lines += [f"{name:<{width}}  {float(params[name])!r}" for name in NAMES]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def nominal_params(vdd, temp_c=27, single=False):
    """Ideal OTA and full settling, with the ratios and the integrating
    capacitors of the assigned set (or of the single-unit set)."""
    ladder = capassign.assigned_ladder(LADDER_FILE, CAPSET_FILE)
    stages = json.loads(CAPSET_FILE.read_text())["stages"]
    params = {"fclk_hz": ladder.fclk_hz, "vdd": float(vdd), "temp_c": float(temp_c), "ota_gain": 1e9}
    for name in ladder.names:
        if name not in BRANCHES:
            raise ModelError(f"{LADDER_FILE}: the model has no stage '{name}'")
        unit = stages[name]["unit_single_f" if single else "unit_f"]
        params[f"{name}.cint_f"] = stages[name]["integ_units"] * unit
        params[f"{name}.settle_transfer"] = 0.0
        params[f"{name}.settle_hold"] = 0.0
    for b in ladder.branches:
        key = f"{b.into}.k.{b.source}"
        if key not in NAMES or key in params:
            raise ModelError(f"{LADDER_FILE}: branch {b.source} into {b.into} has no place in the model")
        params[key] = b.coefficient
    return check_params(params, str(LADDER_FILE))


def transfer_factors(ota_gain, switched):
    """alpha and beta of vo[n] = alpha vo[n-1] + beta sum(k_j v_j) at a finite
    OTA gain, switched being the sum of |k_j| on the summing node."""
    return (ota_gain + 1) / (ota_gain + 1 + switched), ota_gain / (ota_gain + 1 + switched)


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------

def build(build_dir):
    """Verilated testbench executable, built once into build_dir."""
    verilator = shutil.which("verilator")
    if verilator is None:
        raise ModelError("verilator is not on the PATH")
    build_dir = Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    command = [verilator, "--binary", "-j", "2", "--no-sched-zero-delay", "--top-module", "harness",
               "--Mdir", str(build_dir), "-o", "harness"] + [str(s) for s in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    (build_dir / "build.log").write_text(result.stdout + result.stderr)
    exe = build_dir / "harness"
    if result.returncode != 0 or not exe.is_file():
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise ModelError(f"verilator build failed (status {result.returncode}):\n{tail}")
    return exe


def run(exe, params, work_dir, mode, *plusargs):
    """Run one mode and return the lines of its output file."""
    exe = Path(exe).resolve()
    work_dir = Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    param_file = work_dir / f"{mode}.params"
    out_file = work_dir / f"{mode}.out"
    write_params(param_file, params)
    out_file.unlink(missing_ok=True)
    command = [str(exe), f"+params={param_file}", f"+mode={mode}", f"+out={out_file}", *plusargs]
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=work_dir)
    except OSError as err:
        raise ModelError(f"{exe}: cannot run ({err.strerror})")
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-5:])
        raise ModelError(f"model run '{mode}' failed (status {result.returncode}):\n{tail}")
    if not out_file.is_file():
        raise ModelError(f"model run '{mode}' wrote no {out_file.name}")
    return out_file.read_text().splitlines()


def read_samples(lines, count, where="model output"):
    """One finite number a line, exactly count of them."""
    values = []
    for number, line in enumerate(lines, 1):
        try:
            value = float(line)
        except ValueError:
            raise ModelError(f"{where}:{number}: not a number in '{line.strip()}'")
        if not math.isfinite(value):
            raise ModelError(f"{where}:{number}: the value is not finite")
        values.append(value)
    if len(values) != count:
        raise ModelError(f"{where}: {len(values)} samples, expected {count}")
    return np.array(values)


def read_figures(lines, names, where="model output"):
    """'name = value' lines, each of names exactly once and nothing else."""
    figures = {}
    for number, line in enumerate(lines, 1):
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise ModelError(f"{where}:{number}: expected 'name = value' in '{line.strip()}'")
        name, text = match.groups()
        if name not in names or name in figures:
            raise ModelError(f"{where}:{number}: unexpected or repeated figure '{name}'")
        try:
            value = float(text)
        except ValueError:
            raise ModelError(f"{where}:{number}: not a number in '{line.strip()}'")
        if not math.isfinite(value):
            raise ModelError(f"{where}:{number}: the value is not finite")
        figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"{where}: figure '{missing[0]}' is missing")
    return figures


# ------------------------------------------------------------------------------
# Modes
# ------------------------------------------------------------------------------

def response(exe, params, work_dir, periods):
    """Impulse response h[n] of vout, one sample a period in phi2."""
    lines = run(exe, params, work_dir, "impulse", f"+periods={int(periods)}")
    return read_samples(lines, int(periods), "impulse response")


def step_response(exe, params, work_dir, periods, amplitude=1.0):
    lines = run(exe, params, work_dir, "step", f"+periods={int(periods)}", f"+amplitude={amplitude!r}")
    return read_samples(lines, int(periods), "step response")


def charge_transfer(exe, params, work_dir, stage, periods):
    """vout after one unit sample on a unit branch into the stage.

    The reference charge -k_ref vdd is injected through the test path and
    scaled out, so the transfer carries the stage's own gain factor.
    """
    lines = run(exe, params, work_dir, "charge", f"+stage={STAGES.index(stage) + 1}",
                f"+periods={int(periods)}")
    vout = read_samples(lines, int(periods), f"{stage} charge transfer")
    charge = -params[f"{stage}.k.vref"] * params["vdd"]
    if charge == 0:
        raise ModelError(f"{stage}: the reference branch is zero, so no charge transfer can be taken")
    return vout / charge


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

NOISE_PERIODS = 2000
POINTS = 400


def noise_uvrms(exe, params, work_dir):
    """Differential in-band output noise of the sampled kT/C sources, uVrms.

    This is the capacitance assignment's measure on the model's own charge
    transfers. A branch k_ij C_i adds a noise variance of 2kT/(k_ij C_i) and
    reaches the output through k_ij G_i, so stage i adds 2kT sum_j |k_ij| / C_i
    times the band integral of |G_i|^2. The two halves add in power.
    """
    band = capassign.read_ladder(LADDER_FILE).extra["band_hz"]
    freqs = np.linspace(band[0], band[1], POINTS)
    fclk = params["fclk_hz"]
    kt = capassign.BOLTZMANN * (params["temp_c"] + 273.15)
    side = 0.0
    for stage in STAGES:
        g = charge_transfer(exe, params, Path(work_dir) / stage, stage, NOISE_PERIODS)
        tail = np.max(np.abs(g[-NOISE_PERIODS // 10:]))
        if not tail < 1e-9 * np.max(np.abs(g)):
            raise ModelError(f"{stage}: the charge transfer has not decayed in {NOISE_PERIODS} periods")
        band_power = np.trapezoid(np.abs(measure.dtft(g, freqs, fclk)) ** 2, freqs)
        switched = sum(abs(params[f"{stage}.k.{source}"]) for source in BRANCHES[stage])
        side += 2 * kt * (2 / fclk) * switched / params[f"{stage}.cint_f"] * band_power
    return 1e6 * math.sqrt(2 * side)


def noise_advantage_db(exe, assigned, single, work_dir):
    noise_assigned = noise_uvrms(exe, assigned, Path(work_dir) / "assigned")
    noise_single = noise_uvrms(exe, single, Path(work_dir) / "single")
    return 20 * math.log10(noise_single / noise_assigned)


# ------------------------------------------------------------------------------
# Self-test
# ------------------------------------------------------------------------------

def predict_steps(exe, params, work_dir):
    """Step of each stage on the test port under the sequencer, less its baseline, V."""
    lines = run(exe, params, work_dir, "selftest")
    return read_figures(lines, STAGES, "self-test")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

RESPONSE_PERIODS = 1000


def figures(exe, params, work_dir, single=None):
    h = response(exe, params, Path(work_dir) / "response", RESPONSE_PERIODS)
    fclk = params["fclk_hz"]
    out = {"gain_1k_db": measure.gain_db(h, 1e3, fclk),
           "gain_10k_db": measure.gain_db(h, 10e3, fclk),
           "f3db_khz": measure.f3db_hz(h, fclk) / 1e3,
           "noise_uvrms": noise_uvrms(exe, params, Path(work_dir) / "noise")}
    if single is not None:
        out["noise_single_uvrms"] = noise_uvrms(exe, single, Path(work_dir) / "single")
        out["noise_advantage_db"] = 20 * math.log10(out["noise_single_uvrms"] / out["noise_uvrms"])
    for stage, step in predict_steps(exe, params, Path(work_dir) / "selftest").items():
        out[f"{stage}_step_mv"] = 1e3 * step
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="real-number model of the ladder")
    sub = parser.add_subparsers(dest="command", required=True)
    nominal = sub.add_parser("nominal")
    nominal.add_argument("file")
    nominal.add_argument("--vdd", type=float, required=True)
    nominal.add_argument("--temp-c", type=float, default=27.0)
    nominal.add_argument("--single", action="store_true")
    run_figures = sub.add_parser("figures")
    run_figures.add_argument("file")
    run_figures.add_argument("--build", required=True)
    run_figures.add_argument("--work")
    run_figures.add_argument("--single")
    args = parser.parse_args(argv)
    try:
        if args.command == "nominal":
            write_params(args.file, nominal_params(args.vdd, args.temp_c, args.single))
            return 0
        params = read_params(args.file)
        single = read_params(args.single) if args.single else None
        exe = build(args.build)
        result = figures(exe, params, args.work or Path(args.build) / "work", single)
    except (ModelError, capassign.InputError, measure.MeasureError) as err:
        print(f"model: error: {err}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
