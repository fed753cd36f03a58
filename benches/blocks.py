#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# blocks.py    block runs that set the model's parameters
# ------------------------------------------------------------------------------
# The OTA's open-loop gain and each integrator's charge transfer and
# settling, simulated on transistors at the bench's corner and turned into
# the real-number model's parameter set. The model and selftest benches both
# run them, since benches share no results.

import math
import os
import re
import subprocess
import sys
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402
import model  # noqa: E402

VSTEP = 0.2
REF_PERIOD = 18
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR = re.compile(r"(?i)^\s*(error|fatal)|timestep too small|singular matrix|no such vector")


# The kit's .spiceinit leaves ngspice its default threads and progress lines;
# signoff counts a bench as one core, so each run takes one thread.
ONE_THREAD = "set num_threads=1\nset norefvalue\n"


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Integrators
# ------------------------------------------------------------------------------
# Branch a of the deck drives the first listed source, branch b the second.
# The phase-2 stages take every input half a period later.
S1 = "phi1 phi1b phi1a phi1ab phi2 phi2b phi2a phi2ab"
S2 = "phi2 phi2b phi2a phi2ab phi1 phi1b phi1a phi1ab"
BIAS = "vbp vbpc vbnc vbn vdd 0"
STAGES = {
    "integ1": {"phase": 1, "inputs": ["vin", "integ2"], "damping": "integ1",
               "instance": f"xi ap an bp bn op on vcm {S1} rsth rsthb st ten tenb {BIAS} integ1"},
    "integ2": {"phase": 2, "inputs": ["integ1", "integ3"], "damping": None,
               "instance": f"xi ap an bp bn op on vcm {S2} rsth rsthb st {BIAS} integ2"},
    "integ3": {"phase": 1, "inputs": ["integ2", "integ4"], "damping": None,
               "instance": f"xi ap an bp bn op on vcm {S1} rsth rsthb st {BIAS} integ3"},
    "integ4": {"phase": 2, "inputs": ["integ3"], "damping": "integ4",
               "instance": f"xi ap an op on vcm {S2} rsth rsthb st {BIAS} integ4"},
}
LEVEL_CELLS = {"integ1": [], "integ2": ["stage", "integ2"], "integ3": ["stage", "integ3"],
               "integ4": ["stage", "integ4"]}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [k for k in names if not os.environ.get(k)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ)
    if not (workdir / ".spiceinit").exists():
        kit = Path(env.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
        (workdir / ".spiceinit").write_text(ONE_THREAD + (kit / ".spiceinit").read_text())
        env["PDK"] = "ihp-sg13g2"
    try:
        vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number")
    return workdir, env, Path(env["SIGNOFF_HEADER"]).resolve(), Path(env["SIGNOFF_NETLIST"]).resolve(), vdd, temp


def run_ngspice(deck, workdir, env):
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        code = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, env=env,
                              stdout=out, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    bad = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if code != 0 or bad:
        cause = f": {bad[0]}" if bad else ""
        raise BenchError(f"{deck.name}: ngspice exited with {code}{cause}, see {log}")
    return text


def block(text, name):
    """name = value pairs printed between @begin name and @end name."""
    match = re.search(rf"^@begin {name}\s*$(.*?)^@end {name}\s*$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"no {name} block in the log")
    values = {}
    for line in match.group(1).splitlines():
        found = re.match(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$", line)
        if line.strip() and not found:
            raise BenchError(f"{name}: unparsed line '{line.strip()}'")
        if found:
            values[found.group(1)] = float(found.group(2))
    return values


def inline(path):
    """A deck fragment with its project includes written out in place."""
    lines = []
    for line in Path(path).read_text().splitlines():
        found = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if found and not found.group(1).startswith(("/", "$")):
            lines.append(inline(ROOT / found.group(1)))
        else:
            lines.append(line)
    return "\n".join(lines)


def compose(path, header, netlist):
    """A whole-filter deck with signoff's header and cells and its includes written out."""
    body = inline(path).splitlines()
    return "\n".join([body[0], f".include {header}", f".include {netlist}"] + body[1:]) + "\n"


# ------------------------------------------------------------------------------
# OTA gain
# ------------------------------------------------------------------------------

def ota_gain(workdir, env, header, netlist):
    deck = workdir / "ota_gain.sp"
    deck.write_text(Template((ROOT / "benches" / "model" / "ota_gain.sp").read_text())
                    .substitute(header=header, netlist=netlist))
    values = block(run_ngspice(deck, workdir, env), "ota")
    gain = values.get("ota_gain")
    if gain is None or not 100 < gain < 1e7:
        raise BenchError(f"OTA gain {gain} is outside 100 to 1e7")
    return gain


# ------------------------------------------------------------------------------
# Charge transfer and settling of one integrator
# ------------------------------------------------------------------------------

def integ_deck(stage, header, netlist):
    cells = "\n".join(f".include {ROOT / 'spice' / c}.spice" for c in LEVEL_CELLS[stage])
    shift = "0" if STAGES[stage]["phase"] == 1 else "0.5u"
    text = Template((ROOT / "benches" / "model" / "integ.sp").read_text())
    return text.substitute(header=header, netlist=netlist, cells=cells, shift=shift,
                           instance=STAGES[stage]["instance"], name=stage)


def transfer_fit(time, output, inputs, stage, vdd, first=4, last=20):
    """Charge transfer of every branch and the transfer-phase settling.

    The outputs at the end of each hold phase, y[n], are fitted as
    y[n] = a y[n-1] + sum k_j u_j[n] + c, where u_j is the differential input
    that branch j sampled before transfer n and c takes the offset. The
    reference branch samples -vdd in period REF_PERIOD alone. The settling is
    what the output still moved between the end of the transfer and the end
    of the hold phase, against the whole step, over the four input periods.
    """
    shift = 0.0 if STAGES[stage]["phase"] == 1 else 0.5
    periods = np.arange(first - 1, last)
    held = measure.sample(time, output, (periods + 1.495 + shift) * 1e-6)
    ended = measure.sample(time, output, (periods + 0.995 + shift) * 1e-6)
    names = STAGES[stage]["inputs"]
    sampled = [measure.sample(time, u, (periods + 0.505 + shift) * 1e-6) for u in inputs[:len(names)]]
    y, y_prev = held[1:], held[:-1]
    reference = np.where(periods[1:] == REF_PERIOD, -vdd, 0.0)
    columns = [y_prev] + [u[1:] for u in sampled] + [reference, np.ones(len(y))]
    basis = np.column_stack(columns)
    theta, *_ = np.linalg.lstsq(basis, y, rcond=None)
    residual = np.max(np.abs(y - basis @ theta))
    swing = np.ptp(y)
    if swing < 0.01:
        raise BenchError(f"{stage}: the output moved only {swing * 1e3:.2f} mV")
    if residual > 2e-3 * swing:
        raise BenchError(f"{stage}: fit residual {residual * 1e6:.1f} uV against a {swing * 1e3:.1f} mV swing")
    fit = {"a": float(theta[0]), "vref": float(theta[1 + len(names)]), "offset": float(theta[-1])}
    for name, value in zip(names, theta[1:1 + len(names)]):
        fit[name] = float(value)
    for name in names:
        if abs(fit[name]) * VSTEP < 1e-3:
            raise BenchError(f"{stage}: branch from {name} transfers nothing")

    steps = [n for n in range(1, len(periods)) if abs(y[n - 1] - y_prev[n - 1]) > 0.5 * VSTEP * min(abs(fit[m]) for m in names)]
    if len(steps) < 3:
        raise BenchError(f"{stage}: {len(steps)} transfer steps found, expected 5")
    moved = np.array([held[n] - held[n - 1] for n in steps])
    missing = np.array([held[n] - ended[n] for n in steps])
    fit["settle_transfer"] = float(np.sum(missing * moved) / np.sum(moved * moved))
    fit["residual_uv"] = 1e6 * residual
    return fit


def integrator(stage, workdir, env, header, netlist, vdd):
    deck = workdir / f"{stage}.sp"
    deck.write_text(integ_deck(stage, header, netlist))
    (workdir / f"{stage}.txt").unlink(missing_ok=True)
    run_ngspice(deck, workdir, env)
    time, (output, ua, ub) = measure.read_wrdata(workdir / f"{stage}.txt", 3)
    return transfer_fit(time, output, [ua, ub], stage, vdd)


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def parameters(gain, fits, vdd, temp):
    """The model's parameter set from the block runs.

    A branch's measured transfer is its charge ratio times the finite-gain
    factor beta of its stage, and a damping branch adds beta times its ratio
    to the stage's own leak alpha. The hold phase settles with the feedback
    factor of the integrating capacitor alone, so its residue is estimated as
    the transfer's raised to the power (1 + s), s the stage's summed ratios.
    """
    params = model.nominal_params(vdd, temp_c=temp)
    params["ota_gain"] = gain
    for stage, fit in fits.items():
        damping = STAGES[stage]["damping"]
        ratios = {name: fit[name] for name in STAGES[stage]["inputs"]}
        ratios["vref"] = fit["vref"]
        if damping:
            ratios[damping] = fit["a"] - 1.0
        for _ in range(20):
            alpha, beta = model.transfer_factors(gain, sum(abs(v) for v in ratios.values()))
            ratios = {name: fit[name] / beta for name in STAGES[stage]["inputs"]}
            ratios["vref"] = fit["vref"] / beta
            if damping:
                ratios[damping] = (fit["a"] - alpha) / beta
        for name, value in ratios.items():
            params[f"{stage}.k.{name}"] = value
        s = sum(abs(v) for v in ratios.values())
        params[f"{stage}.settle_transfer"] = fit["settle_transfer"]
        params[f"{stage}.settle_hold"] = abs(fit["settle_transfer"]) ** (1 + s)
    return params


def block_parameters(workdir, env, header, netlist, vdd, temp):
    """OTA and integrator runs, one after the other, then the model's parameters."""
    gain = ota_gain(workdir, env, header, netlist)
    fits = {stage: integrator(stage, workdir, env, header, netlist, vdd) for stage in STAGES}
    return gain, fits, parameters(gain, fits, vdd, temp)


def fitted_model(workdir, env, header, netlist, vdd, temp, periods):
    """The block runs, the model built with their parameters, and its impulse response."""
    gain, fits, params = block_parameters(workdir, env, header, netlist, vdd, temp)
    model.write_params(workdir / "model.params", params)
    exe = model.build(workdir / "model_build")
    h_model = model.response(exe, params, workdir / "model_run", periods)
    return gain, fits, params, exe, h_model


def print_blocks(gain, fits, params):
    print(f"ota_gain_db = {20 * math.log10(gain):.2f}")
    for stage, fit in fits.items():
        label = stage.replace("integ", "int")
        print(f"{label}_settle_transfer = {fit['settle_transfer']:.3e}")
        print(f"{label}_fit_residual_uv = {fit['residual_uv']:.2f}")
        for name in STAGES[stage]["inputs"] + ["vref"] + ([STAGES[stage]["damping"]] if STAGES[stage]["damping"] else []):
            print(f"{label}_k_{name.replace('integ', 'int')} = {params[f'{stage}.k.{name}']:.5f}")
