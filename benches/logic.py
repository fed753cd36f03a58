#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py    sequencer testbench and reset test
# ------------------------------------------------------------------------------
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model  # noqa: E402

BENCH = ROOT / "benches" / "logic"
SEQUENCER = ROOT / "rtl" / "sequencer.sv"
MODEL = ROOT / "model" / "tapir_ladder.sv"
VDD = 3.3

# checks that the testbench makes on any design, and output bits of the reset test
SEQUENCER_CHECKS = 757
RESET_CHECKS = 24

# Verilator's own notices after $finish
SIMULATOR_LINE = re.compile(r"- .*")
COUNT = re.compile(r"0|[1-9][0-9]*")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Output parsing
# ------------------------------------------------------------------------------

def bench_lines(text):
    return [line.strip() for line in text.splitlines()
            if line.strip() and not SIMULATOR_LINE.fullmatch(line.strip())]


def count(lines, name, where):
    found = [line for line in lines if re.match(rf"{re.escape(name)}\s*=", line)]
    if not found:
        raise BenchError(f"{where}: no '{name} = N' line")
    if len(found) > 1:
        raise BenchError(f"{where}: '{name}' printed {len(found)} times")
    value = found[0].split("=", 1)[1].strip()
    if not COUNT.fullmatch(value):
        raise BenchError(f"{where}: '{found[0]}' is not a count")
    return int(value)


def last_count(text, name, checks_name, checks_needed, where):
    """The count that the bench prints last, once its checks are all made."""
    lines = bench_lines(text)
    value = count(lines, name, where)
    if not re.match(rf"{re.escape(name)}\s*=", lines[-1]):
        raise BenchError(f"{where}: '{name}' is not the last line ('{lines[-1]}')")
    checks = count(lines, checks_name, where)
    if checks < checks_needed:
        raise BenchError(f"{where}: {checks} checks made, {checks_needed} expected")
    return value


def sequencer_failures(text):
    return last_count(text, "failures", "checks", SEQUENCER_CHECKS, "sequencer_tb")


def reset_unknowns(text):
    return last_count(text, "reset_unknowns", "reset_checks", RESET_CHECKS, "reset_tb")


# ------------------------------------------------------------------------------
# Builds and runs
# ------------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on the PATH")
    return path


def execute(command, log, where, cwd):
    try:
        result = subprocess.run([str(part) for part in command], capture_output=True, text=True, cwd=cwd)
    except OSError as err:
        raise BenchError(f"{where}: cannot run {command[0]} ({err.strerror})")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
        raise BenchError(f"{where} failed (status {result.returncode}), {log}:\n{tail}")
    return result.stdout


def run_sequencer(workdir, sequencer=SEQUENCER, model_source=MODEL):
    params = workdir / "nominal.params"
    try:
        model.write_params(params, model.nominal_params(VDD))
    except (model.ModelError, model.capassign.InputError) as err:
        raise BenchError(f"model parameters: {err}")

    build = workdir / "sequencer_tb"
    shutil.rmtree(build, ignore_errors=True)
    execute([tool("verilator"), "--binary", "-j", "1", "-Wno-ZERODLY", "--top-module", "sequencer_tb",
             "--Mdir", build, "-o", "sequencer_tb", BENCH / "sequencer_tb.sv", sequencer, model_source],
            workdir / "sequencer_tb_build.log", "sequencer_tb build", workdir)
    output = execute([build / "sequencer_tb", f"+params={params}", "+verilator+quiet"],
                     workdir / "sequencer_tb.log", "sequencer_tb", workdir)
    return sequencer_failures(output), output


def run_reset(workdir, sequencer=SEQUENCER):
    image = workdir / "reset_tb.vvp"
    image.unlink(missing_ok=True)
    execute([tool("iverilog"), "-g2012", "-o", image, BENCH / "reset_tb.sv", sequencer],
            workdir / "reset_tb_build.log", "reset_tb build", workdir)
    output = execute([tool("vvp"), "-n", image], workdir / "reset_tb.log", "reset_tb", workdir)
    return reset_unknowns(output), output


def show_failures(output, limit=20):
    for line in [line for line in output.splitlines() if line.startswith("FAIL")][:limit]:
        print(line, file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description="sequencer testbench and reset test")
    parser.add_argument("--dir", help="work folder when SIGNOFF_DIR is not set")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR") or args.dir
    if not folder:
        print("logic.py: error: no work folder (SIGNOFF_DIR or --dir)", file=sys.stderr)
        return 1
    workdir = Path(folder).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    try:
        failures, output = run_sequencer(workdir)
        show_failures(output)
        unknowns, output = run_reset(workdir)
        if unknowns:
            print(output, file=sys.stderr)
    except BenchError as err:
        print(f"logic.py: error: {err}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
