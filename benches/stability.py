#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# stability.py    loop phase margins of the four integrators
# ------------------------------------------------------------------------------
import os
import re
import string
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SPICE = ROOT / "spice"
TEMPLATE = ROOT / "benches" / "stability" / "loop.sp"

LEAVES = ("ota", "cmfb", "bias", "bootsw", "tgate", "lvlshift",
          "integ1_caps", "integ2_caps", "integ3_caps", "integ4_caps")
LEVELS = ("clkgen", "testmux")
INTEGRATORS = ("integ1", "integ2", "integ3", "integ4")
PHASES = ("transfer", "hold")

# the clock level that holds each phase, as the clock generator decodes it
CLOCK_LEVEL = {"phi1": "vddd", "phi2": "0"}

# the probes drive 1 V or 1 A a side, so 2 in all in either mode
INJECTED = 2.0
WORKERS = 2
MIN_POINTS = 20


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def read_subckts(path):
    cells = {}
    current = None
    for line in logical_lines(Path(path).read_text()):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            pins = []
            for token in tokens[2:]:
                if "=" in token or token.lower() == "params:":
                    break
                pins.append(token)
            current = {"name": tokens[1], "pins": pins, "body": []}
            cells[tokens[1].lower()] = current
        elif head == ".ends":
            current = None
        elif current is not None:
            current["body"].append(line)
    return cells


def subckt(path, name):
    cells = read_subckts(path)
    if name not in cells:
        raise BenchError(f"{path} holds no subcircuit {name}")
    return cells[name]


def instance_nodes(line):
    """Nodes and cell name of an x line, without its parameters."""
    tokens = [t for t in line.split()[1:] if "=" not in t]
    return tokens[:-1], tokens[-1]


def find_instances(body, cell):
    return [line for line in body
            if line[0] in "xX" and instance_nodes(line)[1].lower() == cell]


def defined_cells(path):
    return set(read_subckts(path)) if Path(path).is_file() else set()


# ------------------------------------------------------------------------------
# Open levels
# ------------------------------------------------------------------------------
# stage_open is stage.spice without its amplifier, and integN_open is
# integN.spice around stage_open. The nets that reached the amplifier become
# pins, so the bench can place the amplifier outside with a probe at its
# outputs. Everything else is the cells' own text, so the switches, capacitor
# arrays and CMFB follow the design exactly in either phase.

def open_levels(ota_pins):
    stage = subckt(SPICE / "stage.spice", "stage")
    amps = find_instances(stage["body"], "ota")
    if len(amps) != 1:
        raise BenchError(f"stage.spice holds {len(amps)} ota instances, not one")
    amp_nodes, _ = instance_nodes(amps[0])
    if len(amp_nodes) != len(ota_pins):
        raise BenchError("stage.spice connects ota with a different pin count")
    stage_extra = [n for n in dict.fromkeys(amp_nodes) if n not in stage["pins"]]

    text = ["* stage.spice without its amplifier",
            ".subckt stage_open " + " ".join(stage["pins"] + stage_extra)]
    text += [line for line in stage["body"] if line != amps[0]]
    text.append(".ends stage_open")

    integrators = {}
    for name in INTEGRATORS:
        cell = subckt(SPICE / f"{name}.spice", name)
        cores = find_instances(cell["body"], "stage")
        if len(cores) != 1:
            raise BenchError(f"{name}.spice holds {len(cores)} stage instances, not one")
        core_nodes, _ = instance_nodes(cores[0])
        to_integ = dict(zip(stage["pins"], core_nodes))
        to_integ.update({n: n for n in stage_extra})
        amp_integ = [to_integ[n] for n in amp_nodes]
        extra = [n for n in dict.fromkeys(amp_integ) if n not in cell["pins"]]
        integrators[name] = {"pins": cell["pins"], "extra": extra, "amp": amp_integ,
                             "s": to_integ["s"], "t": to_integ["t"]}

        core = cores[0].split()
        opened = " ".join([core[0]] + core_nodes + stage_extra + ["stage_open"])
        text += ["", f"* {name}.spice around stage_open",
                 f".subckt {name}_open " + " ".join(cell["pins"] + extra)]
        text += [opened if line == cores[0] else line for line in cell["body"]]
        text.append(f".ends {name}_open")
    return "\n".join(text) + "\n", integrators


def open_ladder(integrators):
    """The top level's body at deck level, each integrator opened."""
    top = subckt(SPICE / "tapir_ladder.spice", "tapir_ladder")
    lines, nets = [], {}
    for line in top["body"]:
        tokens = line.split()
        nodes, cell = instance_nodes(line) if line[0] in "xX" else ([], "")
        if cell.lower() in integrators:
            info = integrators[cell.lower()]
            inst = tokens[0]
            to_top = dict(zip(info["pins"], nodes))
            to_top.update({n: f"{n}_{inst}" for n in info["extra"]})
            extra = [to_top[n] for n in info["extra"]]
            lines.append(" ".join([inst] + nodes + extra + [f"{cell}_open"]))
            nets[cell.lower()] = {"amp": [to_top[n] for n in info["amp"]],
                                  "s": to_top[info["s"]], "t": to_top[info["t"]]}
        else:
            lines.append(line)
    missing = [n for n in integrators if n not in nets]
    if missing:
        raise BenchError("tapir_ladder.spice does not instantiate " + ", ".join(missing))
    return "\n".join(lines), nets


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def role(ota_pins, amp_nets, pin):
    return amp_nets[ota_pins.index(pin)]


def deck_text(dut, phase, ota_pins, nets, ladder, paths):
    amp = nets[dut]["amp"]
    net = {pin: role(ota_pins, amp, pin)
           for pin in ("inp", "inn", "outp", "outn", "cmc", "vbn")}
    amp_nodes = list(amp)
    amp_nodes[ota_pins.index("outp")] = "prbp"
    amp_nodes[ota_pins.index("outn")] = "prbn"
    amp_nodes[ota_pins.index("vdd")] = "ampvdd"

    on_net = nets[dut]["t"] if phase == "transfer" else nets[dut]["s"]
    off_net = nets[dut]["s"] if phase == "transfer" else nets[dut]["t"]
    if on_net not in CLOCK_LEVEL:
        raise BenchError(f"{dut} phase net {on_net} is not a clock phase")

    held = []
    for name, other in nets.items():
        if name == dut:
            continue
        held_net = {pin: role(ota_pins, other["amp"], pin)
                    for pin in ("inp", "inn", "outp", "outn", "cmc", "vbn")}
        for pin in ("outp", "outn", "inp", "inn"):
            held.append(f"vh{pin}_{name} {held_net[pin]} hold 0")
        held.append(f"vhcmc_{name} {held_net['cmc']} {held_net['vbn']} 0")

    case = f"{dut}_{phase}"
    fields = {
        "case": case, "header": paths["header"], "netlist": paths["netlist"],
        "leaves": "\n".join(f".include {p}" for p in paths["leaves"]),
        "levels": paths["levels"], "clock": CLOCK_LEVEL[on_net],
        "ladder": ladder, "amp": " ".join(amp_nodes),
        "outp": net["outp"], "outn": net["outn"], "inp": net["inp"],
        "inn": net["inn"], "cmc": net["cmc"], "vbn": net["vbn"],
        "phase_on": on_net, "phase_off": off_net,
        "held": "\n".join(held), "result": f"{case}.txt",
    }
    return string.Template(TEMPLATE.read_text()).substitute(fields)


def spiceinit(header):
    osdi = None
    for line in Path(header).read_text().splitlines():
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".lib" and "ngspice/models" in tokens[1]:
            osdi = Path(tokens[1]).parent.parent / "osdi"
            break
    if osdi is None:
        osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models = sorted(osdi.glob("*.osdi"))
    if not models:
        raise BenchError(f"no OSDI models in {osdi}")
    return "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {m}\n" for m in models)


# ------------------------------------------------------------------------------
# Reading ngspice output
# ------------------------------------------------------------------------------

ERROR = re.compile(r"\berror\b|too small|singular matrix|aborted|no convergence|"
                   r"not available|no such vector|iteration limit",
                   re.IGNORECASE)


def check_log(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} is missing")
    text = path.read_text(errors="replace")
    bad = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if bad:
        raise BenchError(f"{path.name}: {bad[0]}")
    values = {}
    for match in re.finditer(r"^\s*(dc_\w+)\s*=\s*(\S+)", text, re.MULTILINE):
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BenchError(f"{path.name}: {match.group(1)} reads {match.group(2)}")
    return values


def read_probe(path, names=("dm_vdrv", "dm_vlod", "dm_ilod",
                            "cm_vdrv", "cm_vlod", "cm_ilod")):
    """Frequency and complex vectors from an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < MIN_POINTS + 1:
        raise BenchError(f"{path.name} holds {len(lines) - 1} points, fewer than {MIN_POINTS}")
    header = lines[0].split()
    if header[0] != "frequency" or len(header) != 1 + 2 * len(names) \
            or header[1::2] != list(names) or header[2::2] != list(names):
        raise BenchError(f"{path.name} has an unexpected header: {lines[0].strip()}")
    rows = [line.split() for line in lines[1:]]
    if any(len(row) != len(header) for row in rows):
        raise BenchError(f"{path.name} has rows of unequal length")
    try:
        data = np.array([[float(x) for x in row] for row in rows])
    except ValueError:
        raise BenchError(f"{path.name} holds a line that is not numbers")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name} holds values that are not finite")
    freq = data[:, 0]
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise BenchError(f"{path.name} has a frequency column that does not rise")
    vectors = {name: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k]
               for k, name in enumerate(names)}
    return freq, vectors


# ------------------------------------------------------------------------------
# Loop gain and phase margin
# ------------------------------------------------------------------------------

def tian_loop_gain(vdrv, vlod, ilod, injected=INJECTED):
    """Tian's combination of the voltage and current injections."""
    with np.errstate(divide="ignore", invalid="ignore"):
        tv = -vdrv / vlod
        ti = (injected - ilod) / ilod
        gain = (tv * ti - 1) / (tv + ti + 2)
    if not np.all(np.isfinite(gain)):
        raise BenchError("loop gain is not finite at every frequency")
    return gain


def phase_margin(freq, gain):
    """Unity-gain frequency and the worst phase margin over falling crossings."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    above = magnitude >= 1
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if crossings.size == 0:
        raise BenchError("no unity-gain crossing")
    worst = None
    for k in crossings:
        lf = np.log10(freq[k:k + 2])
        lm = np.log10(magnitude[k:k + 2])
        x = (0 - lm[0]) / (lm[1] - lm[0])
        fu = 10 ** (lf[0] + x * (lf[1] - lf[0]))
        pm = 180 + phase[k] + x * (phase[k + 1] - phase[k])
        if worst is None or pm < worst[1]:
            worst = (fu, pm)
    return worst


def worst(margins):
    """Case and value of the smallest margin."""
    if not margins:
        raise BenchError("no margins to compare")
    case = min(margins, key=margins.get)
    return case, margins[case]


def case_figures(path):
    freq, vec = read_probe(path)
    figures = {}
    for mode in ("dm", "cm"):
        gain = tian_loop_gain(vec[f"{mode}_vdrv"], vec[f"{mode}_vlod"], vec[f"{mode}_ilod"])
        try:
            figures[mode] = phase_margin(freq, gain)
        except BenchError as err:
            raise BenchError(f"{Path(path).name}, {mode} loop: {err}")
    return figures


def check_operating_point(case, dc, vdd):
    needed = ("dc_ocm_v", "dc_vod_v", "dc_cmc_v", "dc_vcm_v", "dc_on_v", "dc_off_v", "dc_iamp_a")
    missing = [n for n in needed if n not in dc]
    if missing:
        raise BenchError(f"{case}: operating point lacks {', '.join(missing)}")
    if dc["dc_on_v"] < 0.9 * vdd or dc["dc_off_v"] > 0.1 * vdd:
        raise BenchError(f"{case}: phase levels {dc['dc_on_v']:.2f} V and "
                         f"{dc['dc_off_v']:.2f} V are not the phase under test")
    if abs(dc["dc_ocm_v"] - dc["dc_vcm_v"]) > 0.2 or abs(dc["dc_vod_v"]) > 0.1:
        raise BenchError(f"{case}: outputs sit at {dc['dc_ocm_v']:.3f} V common mode and "
                         f"{dc['dc_vod_v']:.3f} V differential")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def run_case(workdir, case):
    deck = f"{case}.sp"
    log = workdir / f"{case}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck], cwd=workdir,
                                stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        first = [line.strip() for line in log.read_text(errors="replace").splitlines()
                 if ERROR.search(line)]
        cause = f": {first[0]}" if first else ""
        raise BenchError(f"ngspice stopped with code {result.returncode} on {deck}{cause}")
    return check_log(log)


def main():
    workdir = Path(environment("SIGNOFF_DIR")).resolve()
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    vdd = float(environment("SIGNOFF_VDD"))
    workdir.mkdir(parents=True, exist_ok=True)

    # the leaf cells signoff does not supply come from the schematics
    given = defined_cells(netlist)
    leaves = [SPICE / f"{c}.spice" for c in LEAVES if c not in given]
    ota_path = netlist if "ota" in given else SPICE / "ota.spice"
    ota_pins = subckt(ota_path, "ota")["pins"]
    for pin in ("inp", "inn", "outp", "outn", "cmc", "vbn", "vdd"):
        if pin not in ota_pins:
            raise BenchError(f"ota has no pin {pin}")

    opened, integrators = open_levels(ota_pins)
    ladder, nets = open_ladder(integrators)
    levels = workdir / "open_levels.spice"
    levels.write_text(opened + "".join(f".include {SPICE / c}.spice\n" for c in LEVELS))
    (workdir / ".spiceinit").write_text(spiceinit(header))

    paths = {"header": header, "netlist": netlist, "leaves": leaves, "levels": levels}
    cases = [f"{n}_{p}" for n in INTEGRATORS for p in PHASES]
    for n in INTEGRATORS:
        for p in PHASES:
            (workdir / f"{n}_{p}.sp").write_text(deck_text(n, p, ota_pins, nets, ladder, paths))
            (workdir / f"{n}_{p}.txt").unlink(missing_ok=True)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {case: pool.submit(run_case, workdir, case) for case in cases}

    errors, dm, cm = [], {}, {}
    for case in cases:
        try:
            dc = futures[case].result()
            check_operating_point(case, dc, vdd)
            figures = case_figures(workdir / f"{case}.txt")
        except BenchError as err:
            errors.append(str(err))
            continue
        label = case.replace("integ", "int")
        dm[label], cm[label] = figures["dm"][1], figures["cm"][1]
        print(f"pm_{label}_deg = {figures['dm'][1]:.2f}")
        print(f"cm_pm_{label}_deg = {figures['cm'][1]:.2f}")
        print(f"ugf_{label}_mhz = {figures['dm'][0] / 1e6:.3f}")
        print(f"cm_ugf_{label}_mhz = {figures['cm'][0] / 1e6:.3f}")

    if errors:
        for err in errors:
            print(f"stability: {err}", file=sys.stderr)
        return 1
    print(f"pm_deg = {worst(dm)[1]:.2f}")
    print(f"cm_pm_deg = {worst(cm)[1]:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as err:
        print(f"stability: {err}", file=sys.stderr)
        sys.exit(1)
