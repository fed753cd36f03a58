# ------------------------------------------------------------------------------
# test_logic.py    output parsing, reset test and fault of the logic bench
# ------------------------------------------------------------------------------
import importlib.util
import shutil
import subprocess

import pytest


@pytest.fixture(scope="module")
def bench(root):
    # loaded from its path, because benches/logic/ holds the testbenches
    spec = importlib.util.spec_from_file_location("logic_bench", root / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def cases(root):
    return root / "tests" / "cases"


# ------------------------------------------------------------------------------
# Sequencer testbench output
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, failures", [("logic_sequencer_pass.txt", 0),
                                            ("logic_sequencer_failing.txt", 3)])
def test_sequencer_known_line(bench, cases, name, failures):
    assert bench.sequencer_failures((cases / name).read_text()) == failures


@pytest.mark.parametrize("name, message", [
    ("logic_sequencer_missing.txt", "no 'failures = N' line"),
    ("logic_sequencer_garbled.txt", "is not a count"),
    ("logic_sequencer_short.txt", "756 checks made, 757 expected"),
    ("logic_sequencer_not_last.txt", "is not the last line"),
])
def test_sequencer_bad_output_fails(bench, cases, name, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.sequencer_failures((cases / name).read_text())


def test_sequencer_empty_output_fails(bench):
    with pytest.raises(bench.BenchError, match="no 'failures = N' line"):
        bench.sequencer_failures("")


def test_repeated_count_fails(bench, cases):
    text = (cases / "logic_sequencer_pass.txt").read_text() + "failures = 0\n"
    with pytest.raises(bench.BenchError, match="printed 2 times"):
        bench.sequencer_failures(text)


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

def test_reset_known_line(bench, cases):
    assert bench.reset_unknowns((cases / "logic_reset_pass.txt").read_text()) == 2


@pytest.mark.parametrize("name, message", [
    ("logic_reset_short.txt", "16 checks made, 24 expected"),
    ("logic_reset_garbled.txt", "is not a count"),
])
def test_reset_bad_output_fails(bench, cases, name, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.reset_unknowns((cases / name).read_text())


def test_reset_counts_the_stub_unknowns(bench, cases, tmp_path):
    unknowns, output = bench.run_reset(tmp_path, cases / "logic_reset_stub.sv")
    assert unknowns == 10
    assert "4 unknown of 8" in output


def test_reset_of_the_sequencer_is_clean(bench, tmp_path):
    unknowns, _ = bench.run_reset(tmp_path)
    assert unknowns == 0


def test_reset_without_a_sequencer_fails(bench, tmp_path):
    with pytest.raises(bench.BenchError, match="reset_tb build failed"):
        bench.run_reset(tmp_path, tmp_path / "sequencer.sv")


# ------------------------------------------------------------------------------
# Planted fault
# ------------------------------------------------------------------------------

def test_late_select_patch_applies_to_a_copy(root, tmp_path):
    patch = root / "tests" / "faults" / "sequencer_late_select.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    (tmp_path / "rtl").mkdir()
    shutil.copy(root / "rtl" / "sequencer.sv", tmp_path / "rtl" / "sequencer.sv")
    result = subprocess.run(["patch", "-p1", "--forward", "--input", str(patch)],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout
    patched = (tmp_path / "rtl" / "sequencer.sv").read_text()
    assert "assign late        = test_sel[1];" in patched
    assert "test_sel[0]" not in patched
