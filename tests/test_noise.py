# ------------------------------------------------------------------------------
# test_noise.py    folding and output checks of the noise bench
# ------------------------------------------------------------------------------
import importlib.util
import json
import math
import os
import stat
import subprocess
import sys
import textwrap

import numpy as np
import pytest

import capassign

BOLTZMANN = 1.380649e-23
FCLK = 1e6


@pytest.fixture(scope="module")
def bench(root):
    # loaded from its path, because benches/noise/ holds the bench's decks
    spec = importlib.util.spec_from_file_location("noise_bench", root / "benches" / "noise.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def one_pole(a, freqs):
    z = np.exp(2j * np.pi * freqs / FCLK)
    return 1.0 / (1.0 - a / z)


# ------------------------------------------------------------------------------
# White sequences through known transfer functions
# ------------------------------------------------------------------------------

def test_flat_response_holds_the_whole_variance_up_to_nyquist(bench):
    freqs = np.linspace(0.0, FCLK / 2, 20001)
    assert bench.band_power(3e-9, np.ones_like(freqs), freqs, FCLK) == pytest.approx(3e-9, rel=1e-9)


def test_flat_response_in_the_audio_band(bench):
    freqs = bench.band_grid()
    power = bench.band_power(1e-8, np.ones_like(freqs), freqs, FCLK)
    assert power == pytest.approx(1e-8 * 2 * (20e3 - 20) / FCLK, rel=1e-9)


def test_one_pole_known_answer(bench):
    # sum of h[n]^2 for h[n] = a^n is 1 / (1 - a^2)
    freqs = np.linspace(0.0, FCLK / 2, 200001)
    power = bench.band_power(2e-9, one_pole(0.9, freqs), freqs, FCLK)
    assert power == pytest.approx(2e-9 / (1 - 0.81), rel=1e-4)


def test_ideal_kt_over_c_folds_to_the_design_estimate(bench, written_ladder, root):
    result = json.loads((root / "design" / "capset.json").read_text())
    lam = [result["stages"][n]["lambda"] for n in written_ladder.names]
    ctot, temp = result["ctot_side_f"], 125.0
    kt = BOLTZMANN * (temp + 273.15)
    caps = capassign.stage_capacitors(written_ladder, lam, ctot)
    pairs = {}
    for name in written_ladder.names:
        ci, branches = caps[name]
        # kT/C in each phase on each half, both halves in the differential figure
        variance = sum((c / ci) ** 2 * 2 * 2 * kt / c for c in branches)
        pairs[(name, "sample")] = [(name, variance)]
    total = bench.total_uvrms(bench.fold(written_ladder, pairs).values())
    b = capassign.noise_coefficients(written_ladder, (20.0, 20e3), points=4001)
    assert total == pytest.approx(capassign.noise_uvrms(written_ladder, b, lam, ctot, temp), rel=1e-6)


def test_spectrum_through_a_sampling_switch(bench):
    freqs = np.logspace(math.log10(20), 12, 400)
    corner = 3e8
    gain = (freqs, 1 / np.sqrt(1 + (freqs / corner) ** 2))
    variance = bench.passed_variance((freqs, np.full_like(freqs, 1e-16)), gain)
    exact = 1e-16 * corner * (math.atan(1e12 / corner) - math.atan(20 / corner))
    assert variance == pytest.approx(exact, rel=2e-3)


def test_response_must_span_the_sweep(bench):
    freqs = np.logspace(1, 9, 50)
    with pytest.raises(bench.NoiseError, match="span"):
        bench.passed_variance((freqs, np.ones_like(freqs)), (freqs[5:], np.ones(45)))


# ------------------------------------------------------------------------------
# Sums and choices, in both orders
# ------------------------------------------------------------------------------

def test_total_adds_in_power_in_either_order(bench):
    assert bench.total_uvrms([1e-10, 4e-10]) == pytest.approx(1e6 * math.sqrt(5e-10))
    assert bench.total_uvrms([4e-10, 1e-10]) == pytest.approx(1e6 * math.sqrt(5e-10))


def test_branch_share_pairs_each_ratio_with_its_variance(bench):
    assert bench.sampled_share([0.1, 0.3], [4e-8, 1e-8]) == pytest.approx(0.01 * 4e-8 + 0.09 * 1e-8)
    assert bench.sampled_share([0.3, 0.1], [4e-8, 1e-8]) == pytest.approx(0.09 * 4e-8 + 0.01 * 1e-8)
    with pytest.raises(bench.NoiseError):
        bench.sampled_share([0.1, 0.3], [4e-8])


def test_smallest_switch_is_picked_in_either_order(bench):
    assert bench.smallest({"xa": 3e-10, "xb": 1e-10}) == ("xb", 1e-10)
    assert bench.smallest({"xb": 1e-10, "xa": 3e-10}) == ("xb", 1e-10)


def test_each_stage_variance_goes_through_its_own_transfer(bench, written_ladder):
    one = bench.fold(written_ladder, {("a", "x"): [("integ1", 1e-9)]})[("a", "x")]
    two = bench.fold(written_ladder, {("a", "x"): [("integ2", 4e-9)]})[("a", "x")]
    both = bench.fold(written_ladder, {("a", "x"): [("integ1", 1e-9), ("integ2", 4e-9)]})
    swapped = bench.fold(written_ladder, {("a", "x"): [("integ1", 4e-9), ("integ2", 1e-9)]})
    assert both[("a", "x")] == pytest.approx(one + two, rel=1e-12)
    assert swapped[("a", "x")] == pytest.approx(4 * one + two / 4, rel=1e-12)
    assert swapped[("a", "x")] != pytest.approx(both[("a", "x")], rel=1e-3)


def test_driving_output_enters_the_sampling_stage(bench, written_ladder):
    names = written_ladder.names
    sample = {n: 1e-9 for n in names}
    held = {n: 2e-9 for n in names}
    passed = {(b.source, b.into): 1e-8 * (k + 1) for k, b in enumerate(written_ladder.branches)
              if b.source in names and b.source != b.into}
    pairs = bench.contributions(written_ladder, sample, held, passed)
    ratio = {(b.source, b.into): b.ratio for b in written_ladder.branches}
    into_integ2 = [v for into, v in pairs[("integ1", "transfer")] if into == "integ2"]
    into_integ1 = [v for into, v in pairs[("integ2", "transfer")] if into == "integ1"]
    assert into_integ2 == [pytest.approx(ratio[("integ1", "integ2")] ** 2 * passed[("integ1", "integ2")])]
    assert into_integ1 == [pytest.approx(ratio[("integ2", "integ1")] ** 2 * passed[("integ2", "integ1")])]
    assert pairs[("integ1", "transfer")][0] == ("integ1", 2e-9)
    assert pairs[("integ4", "sample")] == [("integ4", 1e-9)]
    # damping branches sample their own output and are in the sampling term
    assert all(into != "integ4" for into, _ in pairs[("integ4", "transfer")][1:])


def test_switch_noise_sums_over_outputs_and_keeps_devices_apart(bench):
    first = (1.0, {"n.xi.xcore.xasp.xn.nsg13_hv_nmos": {"idid": 2e-10},
                   "n.xi.xcore.xasn.xn.nsg13_hv_nmos": {"idid": 5e-10}})
    second = (1.0, {"n.xi.xcore.xasp.xn.nsg13_hv_nmos": {"idid": 1e-10}})
    for results in ([first, second], [second, first]):
        noise = bench.switch_noise(results, ["xi.xcore.xasp.xn", "xi.xcore.xasn.xn"])
        assert noise == {"xi.xcore.xasp.xn": pytest.approx(3e-10),
                         "xi.xcore.xasn.xn": pytest.approx(5e-10)}


def test_switch_without_noise_fails(bench):
    results = [(1.0, {"n.xi.xcore.xasp.xn.nsg13_hv_nmos": {"idid": 0.0}})]
    with pytest.raises(bench.NoiseError, match="no positive noise"):
        bench.switch_noise(results, ["xi.xcore.xasp.xn"])


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

GOOD = textwrap.dedent("""\
    Doing analysis at TEMP = 27.000000
    @begin output
    inoise_total = 5.4e+08
    onoise_total = 5.307973e-08
    onoise_total_n.xi.xcore.xasp.xn.nsg13_hv_nmos = 1.4e+06
    onoise_total_n.xi.xcore.xasp.xn.nsg13_hv_nmos_flicker = 0.0
    onoise_total_n.xi.xcore.xasp.xn.nsg13_hv_nmos_flicker = 2.0e-12
    onoise_total_n.xi.xcore.xasp.xn.nsg13_hv_nmos_idid = 3.0e-09
    onoise_total_r.xi.xcap.xcip_0.r1 = 1.0e-14
    @end output
    """)


def test_good_block_is_read(bench):
    total, devices = bench.noise_result("output", bench.parse_blocks(GOOD, ["output"])["output"])
    assert total == pytest.approx(5.307973e-08)
    # the bare per-device total is ignored and repeated components add
    assert devices == {"n.xi.xcore.xasp.xn.nsg13_hv_nmos": {"flicker": 2e-12, "idid": 3e-9}}


def test_missing_block_fails(bench):
    with pytest.raises(bench.NoiseError, match="no result 'charge'"):
        bench.parse_blocks(GOOD, ["output", "charge"])


def test_unterminated_block_fails(bench):
    with pytest.raises(bench.NoiseError, match="no result"):
        bench.parse_blocks(GOOD.replace("@end output", ""), ["output"])


def test_garbled_line_fails(bench):
    text = GOOD.replace("onoise_total = 5.307973e-08", "onoise_toNote: Starting gmin")
    with pytest.raises(bench.NoiseError, match="garbled"):
        bench.parse_blocks(text, ["output"])


def test_missing_total_fails(bench):
    text = GOOD.replace("onoise_total = 5.307973e-08\n", "")
    with pytest.raises(bench.NoiseError, match="no onoise_total"):
        bench.noise_result("output", bench.parse_blocks(text, ["output"])["output"])


@pytest.mark.parametrize("value", ["-5.3e-08", "nan", "0.0"])
def test_bad_total_fails(bench, value):
    text = GOOD.replace("onoise_total = 5.307973e-08", f"onoise_total = {value}")
    with pytest.raises(bench.NoiseError):
        bench.noise_result("output", bench.parse_blocks(text, ["output"])["output"])


def test_negative_device_noise_fails(bench):
    text = GOOD.replace("nmos_idid = 3.0e-09", "nmos_idid = -3.0e-09")
    with pytest.raises(bench.NoiseError, match="negative"):
        bench.noise_result("output", bench.parse_blocks(text, ["output"])["output"])


def test_missing_or_garbled_data_file_fails(bench, tmp_path):
    with pytest.raises(bench.NoiseError, match="cannot read"):
        bench.read_columns(tmp_path / "none.txt", "spectrum")
    (tmp_path / "bad.txt").write_text("2.0e+01 1.0e-12\n2.2e+01 nan\n")
    with pytest.raises(bench.NoiseError, match="garbled"):
        bench.read_columns(tmp_path / "bad.txt", "spectrum")
    (tmp_path / "text.txt").write_text("Error: no such vector\n")
    with pytest.raises(bench.NoiseError, match="cannot read"):
        bench.read_columns(tmp_path / "text.txt", "spectrum")


def test_ngspice_error_line_fails(bench):
    with pytest.raises(bench.NoiseError, match="timestep too small"):
        bench.check_log("Note: Transient op started\nError: Transient op failed, timestep too small\n",
                        "deck.sp")


# ------------------------------------------------------------------------------
# The command with a stand-in ngspice
# ------------------------------------------------------------------------------

FAKE = """#!{python}
import sys
deck = sys.argv[-1]
mode = {mode!r}
op = ("@begin op\\nv(op) = 1.65\\nv(on) = 1.65\\nv(vcm) = 1.65\\nv(vbn) = 0.85\\n"
      "v(xi.xcore.cmc) = 0.85\\nv(xi.gp) = 1.65\\nv(xi.gn) = 1.65\\n@end op")
if mode == "crash":
    sys.exit(1)
if deck == "boot.sp":
    print("@begin boot\\nvboot = 2.93\\n@end boot")
elif mode == "garbled":
    print(op)
    print("@begin branch0\\nonoise_total = 2.3e-0")
elif mode == "nan":
    print(op)
    for name in ("branch0", "branch1", "branch2", "branch3", "charge", "output"):
        print(f"@begin {{name}}\\nonoise_total = nan\\n@end {{name}}")
"""


@pytest.mark.parametrize("mode,message", [("crash", "exited with 1"),
                                          ("garbled", "no result 'branch0'"),
                                          ("nan", "not a number")])
def test_command_fails_on_bad_simulation(root, tmp_path, mode, message):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE.format(python=sys.executable, mode=mode))
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    (tmp_path / "header.spice").write_text(".temp 27\n.param vdd=3.3\n")
    (tmp_path / "cells.spice").write_text((root / "spice" / "ota.spice").read_text())
    env = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}",
               SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_VDD="3.3",
               SIGNOFF_TEMP="27", SIGNOFF_CORNER="tt", SPICE_USERINIT_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, "benches/noise.py"], cwd=root, env=env,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert message in run.stderr
    assert "noise_uvrms" not in run.stdout


def test_unsettled_operating_point_fails(bench):
    op = {"v(op)": 1.653, "v(on)": 1.653, "v(vcm)": 1.65, "v(vbn)": 0.854,
          "v(xi.xcore.cmc)": 0.857, "v(xi.gp)": 1.653, "v(xi.gn)": 1.653}
    bench.check_operating_point("deck", op)
    with pytest.raises(bench.NoiseError, match="not settled"):
        bench.check_operating_point("deck", dict(op, **{"v(xi.xcore.cmc)": 0.935}))
    with pytest.raises(bench.NoiseError, match="outputs at"):
        bench.check_operating_point("deck", dict(op, **{"v(op)": 1.167, "v(on)": 1.167}))


# ------------------------------------------------------------------------------
# Netlist given by signoff
# ------------------------------------------------------------------------------
def test_drawn_integrator_is_taken_from_the_schematic(bench, root):
    given = textwrap.dedent("""\
        .subckt integ1 vinp vinn
        X0 a b c d sg13_hv_nmos w=1u l=0.45u
        .ends
        .subckt ota inp inn outp outn cmc vbp vbpc vbnc vbn vdd vss
        .ends ota
        """)
    text = bench.compose_netlist(given, "assigned")
    names = bench.subckt_names(text)
    assert "integ1" not in names
    assert names.count("ota") == 1
    assert names.count("integ1_caps") == 1
