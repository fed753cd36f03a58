#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise.py    in-band output noise of the ladder from .noise
# ------------------------------------------------------------------------------
# The figure is an estimate. ngspice has no periodic noise analysis, so every
# integrator is simulated on its own with its clocks held static, once at the
# levels of its sampling phase and once at those of its transfer phase, and
# each .noise is integrated from 20 Hz to 1 THz, far above every switch's RC
# corner.
#
# Sampling phase: the differential voltage across each branch capacitor is
# what the capacitor carries into the transfer, so the stage's update gets
# that variance times the branch ratio squared.
#
# Transfer phase: the stage holds the charge left on its branch capacitors
# when they let go, that is the ratio-weighted sum of their plate voltages,
# which carries the switches' noise and the OTA's thermal and flicker noise
# at the virtual ground. The stages that sample this one see its output
# noise through their own sampling switches: its spectrum times each such
# branch's response, integrated, times that branch's ratio squared.
#
# Each stage's per-period variances are taken as white sequences injected
# into the stage that holds them and folded through the ladder's noise
# transfer function to the output. Independent samples every period and
# uncorrelated terms make the figure sit above the ideal kT/C estimate of
# tools/capassign.py. The same is done for the single-unit capacitor set.

import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import capassign  # noqa: E402
import ladder as lz  # noqa: E402

BAND_HZ = (20.0, 20e3)
SWEEP = "dec 20 20 1e12"
BAND_POINTS = 4001
WORKERS = 2

SOURCES = ("flicker", "ibd", "ibs", "idid", "ididedge", "igd", "igig", "igs", "rbulk",
           "rdrain", "rgate", "rjund", "rjuns", "rsource", "rwell")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"


class NoiseError(Exception):
    pass


# ------------------------------------------------------------------------------
# Integrators
# ------------------------------------------------------------------------------
LEAF_CELLS = ["ota", "cmfb", "bias", "bootsw", "tgate"]
CAP_CELLS = [f"integ{k}_caps" for k in range(1, 5)]
STAGES = [f"integ{k}" for k in range(1, 5)]

# Left plates of each stage's branches, in the order of the ladder's branches
# into that stage; every right plate is rp/rn.
LEFT_PLATES = {
    "integ1": ["inb", "ab", "bb", "rfb"],
    "integ2": ["ab", "bb", "rfb"],
    "integ3": ["ab", "bb", "rfb"],
    "integ4": ["ab", "bb", "rfb"],
}
INPUT_PINS = {
    "integ1": ["vinp", "vinn", "bp", "bn"],
    "integ2": ["ap", "an", "bp", "bn"],
    "integ3": ["ap", "an", "bp", "bn"],
    "integ4": ["ap", "an"],
}
# branch index -> input pins, for branches that sample another stage
DRIVEN = {
    "integ1": {2: ("bp", "bn")},
    "integ2": {0: ("ap", "an"), 1: ("bp", "bn")},
    "integ3": {0: ("ap", "an"), 1: ("bp", "bn")},
    "integ4": {0: ("ap", "an")},
}
CLOCKS = {
    "sample":   {"s": "high", "sb": "0", "sa": "high", "sab": "0",
                 "t": "0", "tb": "high", "ta": "0", "tab": "high"},
    "transfer": {"s": "0", "sb": "high", "sa": "0", "sab": "high",
                 "t": "high", "tb": "0", "ta": "high", "tab": "0"},
}

# switches that conduct in each phase, checked for positive channel noise
CORE_ON = {
    "sample":   ["xasp", "xasn", "xbsp", "xbsn", "xrvp", "xrvn", "xrfp", "xrfn"],
    "transfer": ["xavp", "xavn", "xbvp", "xbvn", "xrgp", "xrgn", "xrfp", "xrfn"],
}
CMFB_ON = {
    "sample":   ["xnaop", "xpaop", "xnaon", "xpaon", "xnacp", "xnacn"],
    "transfer": ["xnbop", "xpbop", "xnbon", "xpbon", "xnbcp", "xnbcn"],
}
INPUT_ON = {
    "sample":   ["xi.xbsp.xsample", "xi.xbsp.xtrim", "xi.xbsn.xsample", "xi.xbsn.xtrim"],
    "transfer": ["xi.xivp.xn", "xi.xivp.xp", "xi.xivn.xn", "xi.xivn.xp"],
}


def on_switches(stage, phase):
    names = [f"xi.xcore.{gate}.{half}" for gate in CORE_ON[phase] for half in ("xn", "xp")]
    names += [f"xi.xcore.xcmfb.{device}" for device in CMFB_ON[phase]]
    if stage == "integ1":
        names += INPUT_ON[phase]
    return names


def ports(stage, phase):
    clock = CLOCKS[phase]
    names = [f"in_{pin}" for pin in INPUT_PINS[stage]] + ["op", "on", "vcm"]
    names += [clock[k] for k in ("s", "sb", "sa", "sab", "t", "tb", "ta", "tab")]
    names += ["0", "high", "0"]
    if stage == "integ1":
        names += ["0", "high"]
    names += ["vbp", "vbpc", "vbnc", "vbn", "vdd", "0"]
    return " ".join(names)


# ------------------------------------------------------------------------------
# Ladder and capacitor counts
# ------------------------------------------------------------------------------

def cap_counts(netlist_text, stage):
    """Unit counts of the integrating capacitor and each branch, p side."""
    match = re.search(rf"^\.subckt\s+{stage}_caps\b.*?^\.ends", netlist_text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise NoiseError(f"netlist has no subcircuit {stage}_caps")
    groups = {}
    for name in re.findall(r"^x(\w+?)_\d+\s", match.group(0), re.IGNORECASE | re.MULTILINE):
        groups[name.lower()] = groups.get(name.lower(), 0) + 1
    sides = [g for g in groups if g.endswith("p")]
    if "cip" not in sides or len(sides) < 2:
        raise NoiseError(f"{stage}_caps: no recognisable unit arrays")
    for g in sides:
        if groups.get(g[:-1] + "n") != groups[g]:
            raise NoiseError(f"{stage}_caps: {g} and {g[:-1]}n differ in unit count")
    return {"integ": groups["cip"], "branch": [groups[g] for g in sides if g != "cip"]}


def counted_ladder(ladder, counts):
    for name in ladder.names:
        expected = len(ladder.stage_ratios(name))
        if len(counts[name]["branch"]) != expected:
            raise NoiseError(f"{name}: {len(counts[name]['branch'])} branch arrays, "
                             f"the ladder has {expected}")
    return capassign.rounded_ladder(ladder, counts)


def stage_branches(ladder, stage):
    return [b for b in ladder.branches if b.into == stage]


# ------------------------------------------------------------------------------
# Folding
# ------------------------------------------------------------------------------

def band_power(variance, response, freqs_hz, fclk_hz):
    """One-sided band power of a white sequence of the given variance through H."""
    if not np.all(np.isfinite(response)):
        raise NoiseError("transfer function is not finite")
    return variance * (2.0 / fclk_hz) * np.trapezoid(np.abs(response) ** 2, freqs_hz)


def band_grid(band_hz=BAND_HZ, points=BAND_POINTS):
    return np.linspace(band_hz[0], band_hz[1], points)


def sampled_share(ratios, variances):
    """Sampling-phase share of a stage's update: sum of k^2 times each branch's variance."""
    if len(ratios) != len(variances):
        raise NoiseError(f"{len(ratios)} branch ratios for {len(variances)} branch variances")
    for v in variances:
        check_value("branch variance", v)
    return float(sum(k * k * v for k, v in zip(ratios, variances)))


def spectrum_integral(freqs_hz, density):
    """Integral of a density over a log-spaced sweep, trapezoidal in log f."""
    freqs_hz, density = np.asarray(freqs_hz, float), np.asarray(density, float)
    if len(freqs_hz) < 2 or np.any(np.diff(freqs_hz) <= 0) or np.any(freqs_hz <= 0):
        raise NoiseError("spectrum sweep is not increasing")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseError("spectrum has a negative or non-finite point")
    return float(np.trapezoid(density * freqs_hz, np.log(freqs_hz)))


def passed_variance(spectrum, gain):
    """Variance a branch samples from a driving output: integral of S |T|^2."""
    freqs, density = spectrum
    gain_freqs, magnitude = gain
    if gain_freqs[0] > freqs[0] * 1.0001 or gain_freqs[-1] < freqs[-1] * 0.9999:
        raise NoiseError("branch response does not span the noise sweep")
    square = np.interp(np.log(freqs), np.log(gain_freqs), np.asarray(magnitude) ** 2)
    return spectrum_integral(freqs, density * square)


def contributions(ladder, sample, held, passed):
    """(receiving stage, per-period variance) pairs of each stage and phase.

    passed maps (source, receiver) to the variance the receiver's branch
    samples of the source's transfer-phase output; it enters the receiver
    scaled by that branch's ratio squared.
    """
    out = {}
    for name in ladder.names:
        out[(name, "sample")] = [(name, sample[name])]
        pairs = [(name, held[name])]
        for b in ladder.branches:
            if b.source == name and b.into != name:
                pairs.append((b.into, b.ratio ** 2 * passed[(name, b.into)]))
        out[(name, "transfer")] = pairs
    return out


def literal_contributions(ladder, sample, output):
    """The whole transfer-phase output variance injected into its own stage."""
    out = {}
    for name in ladder.names:
        out[(name, "sample")] = [(name, sample[name])]
        out[(name, "transfer")] = [(name, output[name])]
    return out


def fold(ladder, pairs_by_key, band_hz=BAND_HZ):
    """Output band power of each key's variances, each injected into its stage."""
    freqs = band_grid(band_hz)
    responses = {name: lz.node_response(ladder, freqs, inject=name) for name in ladder.names}
    out = {}
    for key, pairs in pairs_by_key.items():
        power = 0.0
        for into, variance in pairs:
            check_value(f"{key[0]} {key[1]} variance", variance)
            power += band_power(variance, responses[into], freqs, ladder.fclk_hz)
        out[key] = power
    return out


def direct_power(variance, fclk_hz, band_hz=BAND_HZ):
    """Band power of a white sequence seen straight at the output."""
    check_value("output variance", variance)
    return variance * 2.0 * (band_hz[1] - band_hz[0]) / fclk_hz


def total_uvrms(powers):
    for p in powers:
        check_value("noise power", p)
    return 1e6 * math.sqrt(float(sum(powers)))


def check_value(what, value):
    if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
        raise NoiseError(f"{what} is not a number ({value})")
    if value < 0:
        raise NoiseError(f"{what} is negative ({value:g})")


def smallest(values):
    """Name and value of the smallest entry."""
    if not values:
        raise NoiseError("nothing to choose from")
    name = min(values, key=values.get)
    return name, values[name]


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

def parse_blocks(text, names):
    """Blocks between '@begin NAME' and '@end NAME' as {vector: value}."""
    out = {}
    for name in names:
        match = re.search(rf"^@begin {re.escape(name)}\s*$(.*?)^@end {re.escape(name)}\s*$",
                          text, re.MULTILINE | re.DOTALL)
        if not match:
            raise NoiseError(f"ngspice output has no result '{name}'")
        values = {}
        for line in match.group(1).splitlines():
            line = line.strip()
            if not line:
                continue
            item = re.fullmatch(rf"(\S+)\s*=\s*({NUMBER})(\s.*)?", line, re.IGNORECASE)
            if not item:
                raise NoiseError(f"result '{name}': garbled line '{line}'")
            values[item.group(1).lower()] = float(item.group(2))
        if not values:
            raise NoiseError(f"result '{name}' is empty")
        out[name] = values
    return out


def noise_result(name, values):
    """Total output noise (V^2) and each device's components from a print-all block."""
    if "onoise_total" not in values:
        raise NoiseError(f"result '{name}' has no onoise_total")
    total = values["onoise_total"]
    check_value(f"{name} output noise", total)
    if total == 0:
        raise NoiseError(f"{name} output noise is zero")
    devices = {}
    for key, value in values.items():
        if not key.startswith("onoise_total_"):
            continue
        device, _, source = key[len("onoise_total_"):].rpartition("_")
        # the bare per-device total of an OSDI device is unreliable, so it is skipped
        if source not in SOURCES or not device:
            continue
        if not math.isfinite(value):
            raise NoiseError(f"{name}: {source} noise of {device} is {value}")
        if value < -1e-9 * total:
            raise NoiseError(f"{name}: {source} noise of {device} is negative ({value:g})")
        devices.setdefault(device, {})
        devices[device][source] = devices[device].get(source, 0.0) + value
    return total, devices


def read_columns(path, what):
    """Two-column wrdata file as (x, y) arrays."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise NoiseError(f"{what}: cannot read {Path(path).name} ({err})")
    if data.shape[0] < 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise NoiseError(f"{what}: {Path(path).name} is garbled")
    return data[:, 0], data[:, 1]


def device_key(path):
    """MOS instance path as in the deck: n.xi.x.y.nsg13_hv_nmos -> xi.x.y."""
    parts = path.split(".")
    if parts and parts[0] == "n":
        parts = parts[1:]
    if parts and parts[-1].startswith("nsg13"):
        parts = parts[:-1]
    return ".".join(parts)


def switch_noise(results, switches):
    """Channel noise of each listed switch, summed over a deck's outputs."""
    out = {}
    for name in switches:
        values = [devices[path].get("idid", 0.0) for _, devices in results
                  for path in devices if device_key(path) == name]
        if not values:
            raise NoiseError(f"no noise reported for switch {name}")
        out[name] = float(sum(values))
        if not math.isfinite(out[name]) or out[name] <= 0:
            raise NoiseError(f"switch {name} is on but makes no positive noise ({out[name]:g})")
    return out


def share(devices, total, test):
    return sum(v for path, d in devices.items() if test(path) for v in d.values()) / total


def check_log(text, deck):
    for line in text.splitlines():
        if re.match(r"\s*(Error|ERROR)\b", line) or "aborted" in line or "singular" in line.lower():
            raise NoiseError(f"{deck}: ngspice reported '{line.strip()}'")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def noise_lines(name, output, spectrum=None):
    lines = [f"noise v({output}) vcmsrc {SWEEP} 1"]
    if spectrum:
        # the first noise run of a deck leaves its spectrum in plot noise1
        lines += ["setplot noise1", f"wrdata {spectrum} onoise_spectrum", "setplot noise2"]
    lines += [f"echo @begin {name}", "print all", f"echo @end {name}", "destroy all"]
    return "\n".join(lines)


def gain_lines(j, pins, path):
    p, n = pins
    return "\n".join([f"alter @vd_{p}[acmag]=0.5", f"alter @vd_{n}[acmag]=0.5",
                      f"alter @vd_{n}[acphase]=180", f"ac {SWEEP}",
                      f"let gain = mag(v(dprb{j}p)-v(dprb{j}n))", f"wrdata {path} gain",
                      "destroy all", f"alter @vd_{p}[acmag]=0", f"alter @vd_{n}[acmag]=0"])


def integ_deck(stage, phase, capset, header, netlist, ratios, vboot):
    """Text of one deck, the names of its results and its data files."""
    base = f"{capset}_{stage}_{phase}"
    probes, analyses, names, files = [], [], [], {}
    for j, left in enumerate(LEFT_PLATES[stage]):
        probes.append(f"eprb{j}p  dprb{j}p 0 xi.{left}p xi.rp 1")
        probes.append(f"eprb{j}n  dprb{j}n 0 xi.{left}n xi.rn 1")
    terms = " + ".join(f"{k:.9f}*(v(dprb{j}p)-v(dprb{j}n))" for j, k in enumerate(ratios))
    probes.append(f"bcharge dcharge 0 v = {terms}")
    if phase == "sample":
        for j in range(len(ratios)):
            names.append(f"branch{j}")
            analyses.append(noise_lines(f"branch{j}", f"dprb{j}p,dprb{j}n"))
        names += ["charge", "output"]
        analyses += [noise_lines("charge", "dcharge"), noise_lines("output", "op,on")]
        for j, pins in DRIVEN[stage].items():
            files[f"gain{j}"] = f"{base}_gain{j}.txt"
            analyses.append(gain_lines(j, pins, files[f"gain{j}"]))
    else:
        files["spectrum"] = f"{base}_spectrum.txt"
        names += ["output", "charge"]
        analyses += [noise_lines("output", "op,on", files["spectrum"]),
                     noise_lines("charge", "dcharge")]
    drives = [f"vd_{pin:5s} in_{pin:5s} vcm    dc 0 ac 0" for pin in INPUT_PINS[stage]]
    boot = ""
    if stage == "integ1" and phase == "sample":
        # The boot capacitor floats while tracking: hold it at the voltage that
        # the switching transient leaves on it.
        boot = "\n".join([f"vbootp  bootp  xi.xbsp.bottom  {vboot:.6f}",
                          "rbootp  bootp  xi.xbsp.top     1e7  noisy=0",
                          f"vbootn  bootn  xi.xbsn.bottom  {vboot:.6f}",
                          "rbootn  bootn  xi.xbsn.top     1e7  noisy=0"]) + "\n"
    template = Template((ROOT / "benches" / "noise" / "integ.sp").read_text())
    text = template.substitute(stage=stage, phase=phase, capset=capset, header=header,
                               netlist=netlist, root=ROOT, ports=ports(stage, phase),
                               drives="\n".join(drives), boot=boot,
                               probes="\n".join(probes), analyses="\n".join(analyses))
    return text, names, files


def run_ngspice(deck, workdir, env):
    log, errors = deck.with_suffix(".log"), deck.with_suffix(".err")
    with open(log, "w") as out, open(errors, "w") as err:
        code = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, env=env,
                              stdout=out, stderr=err).returncode
    text = log.read_text(errors="replace")
    if code != 0:
        raise NoiseError(f"{deck.name}: ngspice exited with {code}, see {log}")
    check_log(text, deck.name)
    check_log(errors.read_text(errors="replace"), deck.name)
    return text


def subckt_names(text):
    return [m.lower() for m in re.findall(r"^\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)]


def remove_subckt(text, name):
    pattern = rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends[^\n]*\n?"
    return re.sub(pattern, "", text, flags=re.IGNORECASE | re.MULTILINE | re.DOTALL)


def compose_netlist(signoff_text, arrays):
    """The given cells plus the repository's copy of every other leaf cell needed.

    arrays is "assigned" or "single": the single-unit integN_caps replace
    whatever the given netlist holds.
    """
    text = signoff_text
    # Each deck includes its integrator's schematic and probes nets inside
    # it, so a drawn integrator's extracted copy is left out here.
    for name in STAGES:
        text = remove_subckt(text, name)
    if arrays == "single":
        for name in CAP_CELLS:
            text = remove_subckt(text, name)
    have = subckt_names(text)
    parts = [text]
    for name in LEAF_CELLS + CAP_CELLS:
        if name in have:
            continue
        folder = ROOT / "spice" / ("single" if arrays == "single" and name in CAP_CELLS else "")
        parts.append((folder / f"{name}.spice").read_text())
    text = "\n".join(parts)
    names = subckt_names(text)
    for name in LEAF_CELLS + CAP_CELLS:
        if names.count(name) != 1:
            raise NoiseError(f"{arrays} netlist defines {name} {names.count(name)} times")
    return text


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def environment():
    missing = [k for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                           "SIGNOFF_TEMP") if not os.environ.get(k)]
    if missing:
        raise NoiseError("missing environment: " + ", ".join(missing))
    workdir = Path(os.environ["SIGNOFF_DIR"])
    workdir.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ)
    if not env.get("SPICE_USERINIT_DIR") and not (workdir / ".spiceinit").exists():
        kit = Path(env.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
        # one thread a run, as in signoff's own runs
        init = "set num_threads=1\nset norefvalue\n" + (kit / ".spiceinit").read_text()
        (workdir / ".spiceinit").write_text(init)
        env["PDK"] = "ihp-sg13g2"
    return workdir, env


def boot_voltage(workdir, env, header, netlist, vdd):
    template = Template((ROOT / "benches" / "noise" / "boot.sp").read_text())
    deck = workdir / "boot.sp"
    deck.write_text(template.substitute(header=header, netlist=netlist))
    vboot = parse_blocks(run_ngspice(deck, workdir, env), ["boot"])["boot"].get("vboot")
    if vboot is None or not 0.5 * vdd < vboot < 1.05 * vdd:
        raise NoiseError(f"boot capacitor holds {vboot} V in track, outside 0.5 to 1.05 vdd")
    return vboot


def check_operating_point(name, op):
    """Refuse a DC point that is off target or has not settled on its DC paths."""
    for key in ("v(op)", "v(on)", "v(vcm)", "v(vbn)", "v(xi.xcore.cmc)", "v(xi.gp)", "v(xi.gn)"):
        if key not in op:
            raise NoiseError(f"{name}: operating point lacks {key}")
    common = 0.5 * (op["v(op)"] + op["v(on)"])
    if abs(common - op["v(vcm)"]) > 0.15 or abs(op["v(op)"] - op["v(on)"]) > 0.05:
        raise NoiseError(f"{name}: outputs at {op['v(op)']:.3f} and {op['v(on)']:.3f} V, "
                         f"vcm {op['v(vcm)']:.3f} V")
    unsettled = max(abs((op["v(xi.xcore.cmc)"] - op["v(vbn)"]) - (common - op["v(vcm)"])),
                    abs(op["v(xi.gp)"] - op["v(op)"]), abs(op["v(xi.gn)"] - op["v(on)"]))
    if unsettled > 0.005:
        raise NoiseError(f"{name}: DC paths carry {1e3 * unsettled:.1f} mV, not settled")


def simulate_set(capset, netlist, ladder, workdir, env, header, vboot, pool):
    """Variances (V^2, differential) and data of each stage and phase of one set."""
    jobs = {}
    for stage in ladder.names:
        ratios = [b.ratio for b in stage_branches(ladder, stage)]
        for phase in ("sample", "transfer"):
            text, names, files = integ_deck(stage, phase, capset, header, netlist, ratios, vboot)
            deck = workdir / f"{capset}_{stage}_{phase}.sp"
            deck.write_text(text)
            for path in files.values():
                (workdir / path).unlink(missing_ok=True)
            jobs[(stage, phase)] = (pool.submit(run_ngspice, deck, workdir, env), names, files,
                                    ratios)
    out = {}
    for (stage, phase), (future, names, files, ratios) in jobs.items():
        name = f"{capset} {stage} {phase}"
        blocks = parse_blocks(future.result(), ["op"] + names)
        check_operating_point(name, blocks["op"])
        results = {n: noise_result(f"{name} {n}", blocks[n]) for n in names}
        entry = {"switches": switch_noise(list(results.values()), on_switches(stage, phase)),
                 "charge": results["charge"][0], "output": results["output"][0]}
        for key in ("charge", "output"):
            total, devices = results[key]
            entry[f"{key}_ota"] = share(devices, total, lambda p: ".xota." in p)
            entry[f"{key}_flicker"] = sum(d.get("flicker", 0.0) for d in devices.values()) / total
        if phase == "sample":
            entry["branches"] = [results[f"branch{j}"][0] for j in range(len(ratios))]
            entry["share"] = sampled_share(ratios, entry["branches"])
            entry["gains"] = {j: read_columns(workdir / files[f"gain{j}"], f"{name} branch {j}")
                              for j in DRIVEN[stage]}
        else:
            entry["spectrum"] = read_columns(workdir / files["spectrum"], f"{name} spectrum")
            check_value(f"{name} output spectrum", spectrum_integral(*entry["spectrum"]))
        out[(stage, phase)] = entry
    return out


def passed_variances(ladder, data):
    """What each receiving branch samples of its driving stage's transfer-phase output."""
    out = {}
    for stage in ladder.names:
        for j, b in enumerate(stage_branches(ladder, stage)):
            if b.source in ladder.names and b.source != stage:
                if j not in DRIVEN[stage]:
                    raise NoiseError(f"{stage} branch {j} from {b.source} has no drive")
                out[(b.source, stage)] = passed_variance(data[(b.source, "transfer")]["spectrum"],
                                                         data[(stage, "sample")]["gains"][j])
    return out


def evaluate(ladder, data, literal=False):
    """Output band power of each stage and phase."""
    sample = {n: data[(n, "sample")]["share"] for n in ladder.names}
    if literal:
        output = {n: data[(n, "transfer")]["output"] for n in ladder.names}
        return fold(ladder, literal_contributions(ladder, sample, output))
    held = {n: data[(n, "transfer")]["charge"] for n in ladder.names}
    return fold(ladder, contributions(ladder, sample, held, passed_variances(ladder, data)))


def cap_scale(header_text):
    """MIM capacitance of the corner relative to typical, from its library section."""
    match = re.search(r"cornerCAP\.lib\s+cap_(\w+)", header_text)
    return {"bcs": 0.9, "wcs": 1.1}.get(match.group(1) if match else "", 1.0)


def ideal_uvrms(temp_c, single, scale=1.0):
    """Ideal kT/C estimate of the design at the corner's temperature and capacitance."""
    design = capassign.read_ladder(ROOT / "design" / "ladder.toml")
    result = json.loads((ROOT / "design" / "capset.json").read_text())
    key = "lambda_single" if single else "lambda"
    lam = [result["stages"][n][key] for n in design.names]
    return capassign.noise_uvrms(design, result["b"], lam, scale * result["ctot_side_f"], temp_c)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(ladder, data, powers, capset, switches_file):
    prefix = "" if capset == "assigned" else "single_"
    lines = [f"{prefix}{stage}_{phase}_uvrms = {1e6 * math.sqrt(power):.3f}"
             for (stage, phase), power in powers.items()]
    if capset != "assigned":
        return lines
    for (source, into), variance in passed_variances(ladder, data).items():
        lines.append(f"{source}_to_{into}_sampled_uv = {1e6 * math.sqrt(variance):.3f}")
    for stage in ladder.names:
        sample, transfer = data[(stage, "sample")], data[(stage, "transfer")]
        rows = [("sample_branches_uv", sample["share"]), ("sample_charge_uv", sample["charge"]),
                ("transfer_charge_uv", transfer["charge"]),
                ("transfer_output_uv", transfer["output"])]
        lines += [f"{stage}_{name} = {1e6 * math.sqrt(v):.3f}" for name, v in rows]
        lines.append(f"{stage}_transfer_charge_ota_pct = {100 * transfer['charge_ota']:.1f}")
        lines.append(f"{stage}_transfer_charge_flicker_pct = "
                     f"{100 * transfer['charge_flicker']:.2f}")
        for phase in ("sample", "transfer"):
            _, value = smallest(data[(stage, phase)]["switches"])
            lines.append(f"{stage}_{phase}_switch_min_v2 = {value:.4g}")
    with open(switches_file, "w") as handle:
        for (stage, phase), entry in data.items():
            for device, v in entry["switches"].items():
                handle.write(f"{stage} {phase:9s} {device:28s} {v:.4e}\n")
    return lines


def main():
    try:
        workdir, env = environment()
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()

        design = capassign.read_ladder(ROOT / "design" / "ladder.toml")
        sets, ladders = {}, {}
        for name in ("assigned", "single"):
            text = compose_netlist(netlist_text, name)
            path = workdir / f"cells_{name}.spice"
            path.write_text(text)
            sets[name] = str(path)
            ladders[name] = counted_ladder(design, {s: cap_counts(text, s) for s in design.names})

        vboot = boot_voltage(workdir, env, header, sets["assigned"], vdd)
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            data = {name: simulate_set(name, path, ladders[name], workdir, env, header, vboot, pool)
                    for name, path in sets.items()}

        lines, totals, literal, adc = [], {}, {}, {}
        for name in sets:
            ladder = ladders[name]
            powers = evaluate(ladder, data[name])
            totals[name] = sum(powers.values())
            literal[name] = sum(evaluate(ladder, data[name], literal=True).values())
            adc[name] = direct_power(data[name][(ladder.output, "sample")]["output"],
                                     ladder.fclk_hz)
            lines += report(ladder, data[name], powers, name, workdir / "switches.txt")
        noise = total_uvrms([totals["assigned"]])
        noise_single = total_uvrms([totals["single"]])
        if totals["assigned"] <= 0:
            raise NoiseError("assigned set has no noise")
        advantage = 10 * math.log10(totals["single"] / totals["assigned"])
    except NoiseError as err:
        print(f"noise.py: error: {err}", file=sys.stderr)
        return 1

    print(f"noise_uvrms = {noise:.3f}")
    print(f"advantage_db = {advantage:.4f}")
    print(f"single_noise_uvrms = {noise_single:.3f}")
    scale = cap_scale(Path(header).read_text())
    print(f"ideal_uvrms = {ideal_uvrms(temp, False, scale):.3f}")
    print(f"ideal_single_uvrms = {ideal_uvrms(temp, True, scale):.3f}")
    # whole transfer-phase output taken as held, and the output stage's own
    # noise while it holds (no ADC bandwidth): both informational bounds
    print(f"literal_uvrms = {total_uvrms([literal['assigned']]):.3f}")
    print(f"single_literal_uvrms = {total_uvrms([literal['single']]):.3f}")
    print(f"adc_hold_uvrms = {total_uvrms([adc['assigned']]):.3f}")
    print(f"boot_v = {vboot:.4f}")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
