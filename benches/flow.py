#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow.py    sequencer through the stock OpenROAD flow
# ------------------------------------------------------------------------------
# The slack is taken again on the routed block with one Liberty corner loaded
# in each session, as sign-off times it. The flow extracts once, at nominal
# RC, so both corners read the same 6_final.spef. The Liberty is the kit's own
# rather than the flow platform's older copy.

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"

PLATFORM = "ihp-sg13g2"
DESIGN = "sequencer"
CORES = 2
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# OpenSTA gives 1e30 where no path is constrained.
NO_PATH_NS = 1e6

STA_TCL = """\
read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# drivers with no load, which the extraction leaves out
report_parasitic_annotation -report_unannotated
foreach pin [get_pins -hierarchical * -filter "direction == output"] {
  set net [$pin net]
  set loads 0
  if { $net ne "NULL" } {
    set loads [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
    incr loads [llength [get_ports -quiet -of_objects $net -filter "direction == output"]]
  }
  if { $loads == 0 } {
    puts "floating [get_full_name $pin]"
  }
}

puts "setup_slack_ns [worst_slack -max]"
puts "hold_slack_ns [worst_slack -min]"
"""


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return path.read_text(errors="replace")


def parse_count(text, where):
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{where}: cannot parse '{text}'")
    return int(text)


def parse_number(text, where):
    if not re.fullmatch(NUMBER, text):
        raise FlowError(f"{where}: cannot parse '{text}'")
    return float(text)


def route_violations(log_text, drc_text):
    """Violations left by the last detailed-routing pass, from its log and its report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", log_text, re.M)
    if not counts:
        raise FlowError("route log: no violation count")
    count = parse_count(counts[-1], "route log")

    entries = 0
    for line in drc_text.splitlines():
        if line.startswith("violation type:"):
            entries += 1
        elif line.strip() and not line.startswith("\t"):
            raise FlowError(f"route report: cannot parse '{line}'")
    if entries != count:
        raise FlowError(f"route report lists {entries} violations, its log {count}")
    return count


def corner_slack(text):
    """Worse of setup and hold, in ns, from one corner's OpenSTA session."""
    lines = text.splitlines()

    try:
        begin = lines.index("check_setup begin")
        end = lines.index("check_setup end")
    except ValueError:
        raise FlowError("timing log: no check_setup") from None
    complaints = [line for line in lines[begin + 1:end] if line.strip()]
    if complaints:
        raise FlowError(f"timing log: check_setup says '{complaints[0].strip()}'")

    unannotated = None
    partial = None
    listed = set()
    floating = set()
    for number, line in enumerate(lines):
        match = re.fullmatch(r"Found (\S+) unannotated drivers\.", line)
        if match:
            unannotated = parse_count(match.group(1), "timing log")
            listed = {entry.strip() for entry in lines[number + 1:number + 1 + unannotated]}
        match = re.fullmatch(r"Found (\S+) partially unannotated drivers\.", line)
        if match:
            partial = parse_count(match.group(1), "timing log")
        if line.startswith("floating "):
            floating.add(line.split(None, 1)[1].strip())
    if unannotated is None or partial is None:
        raise FlowError("timing log: no parasitic annotation report")
    if partial:
        raise FlowError(f"timing log: {partial} drivers partially annotated")
    loaded = sorted(listed - floating)
    if loaded:
        raise FlowError(f"timing log: {len(loaded)} loaded drivers unannotated, first {loaded[0]}")

    slack = {}
    for check in ("setup", "hold"):
        found = [line.split() for line in lines if line.startswith(f"{check}_slack_ns ")]
        if len(found) != 1 or len(found[0]) != 2:
            raise FlowError(f"timing log: no single {check} slack")
        value = parse_number(found[0][1], f"{check} slack")
        if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
            raise FlowError(f"timing log: no constrained {check} path")
        slack[check] = value
    return min(slack["setup"], slack["hold"])


def block_summary(metrics_text):
    try:
        metrics = json.loads(metrics_text)
        return metrics["finish__design__die__area"], metrics["finish__design__instance__count__stdcell"]
    except (ValueError, KeyError) as error:
        raise FlowError(f"final metrics: {error}") from None


# ------------------------------------------------------------------------------
# Tool runs
# ------------------------------------------------------------------------------

def run(command, log, cwd, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def tool_path(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError(f"{name}: not installed")
    return path


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")

    # Earlier results would let make skip steps, so the flow starts clean.
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)

    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    command = [tool_path("make"), "-f", str(Path(flow_home, "Makefile")),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}", "finish"]
    run(command, work / "flow.log", work, env)


def time_corner(work, results, corner):
    liberty = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), PLATFORM, "libs.ref", "sg13g2_stdcell",
                   "lib", LIBERTY[corner])
    inputs = {"STA_LIBERTY": liberty, "STA_ODB": results / "6_final.odb",
              "STA_SPEF": results / "6_final.spef", "STA_SDC": SDC}
    for path in inputs.values():
        if not Path(path).is_file():
            raise FlowError(f"{path}: missing")

    script = work / "sta.tcl"
    script.write_text(STA_TCL)
    env = dict(os.environ, **{key: str(value) for key, value in inputs.items()})
    log = work / f"sta_{corner}.log"
    command = [tool_path("openroad"), "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)]
    run(command, log, work, env)
    return corner_slack(read_report(log))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="sequencer through the stock OpenROAD flow")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="work folder")
    args = parser.parse_args()
    if not args.dir:
        raise FlowError("no work folder: set SIGNOFF_DIR or give --dir")
    work = Path(args.dir).resolve()
    work.mkdir(parents=True, exist_ok=True)

    run_flow(work)

    tail = Path(PLATFORM, DESIGN, "base")
    logs = work / "logs" / tail
    reports = work / "reports" / tail
    results = work / "results" / tail

    violations = route_violations(read_report(logs / "5_2_route.log"),
                                  read_report(reports / "5_route_drc.rpt"))
    slack = {corner: time_corner(work, results, corner) for corner in LIBERTY}
    area, cells = block_summary(read_report(logs / "6_report.json"))

    sys.stderr.write(f"{DESIGN}: die {area:.0f} um2, {cells} standard cells\n")
    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
