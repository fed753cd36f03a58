# ------------------------------------------------------------------------------
# test_model.py    real-number model against the ladder equations
# ------------------------------------------------------------------------------
import json
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

import ladder as lz
import measure as ms
import model

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FCLK = 1e6
PERIODS = 1000
VDD = 3.3


@pytest.fixture(scope="session")
def exe(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model_build"))


@pytest.fixture
def nominal():
    return model.nominal_params(VDD)


def dc_gain(ladder, ota_gain):
    """DC solution of the ladder with each stage's leak s_i / A."""
    size = len(ladder.names)
    matrix, drive = np.zeros((size, size)), np.zeros(size)
    for b in ladder.branches:
        row = ladder.index(b.into)
        if b.source == lz.INPUT:
            drive[row] -= b.coefficient
        elif b.source != lz.REFERENCE:
            matrix[row, ladder.index(b.source)] += b.coefficient
        matrix[row, row] -= b.ratio / ota_gain
    return np.linalg.solve(matrix, drive)[ladder.index(ladder.output)]


# ------------------------------------------------------------------------------
# Response against the ladder equations
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def nominal_h(exe, tmp_path_factory):
    return model.response(exe, model.nominal_params(VDD), tmp_path_factory.mktemp("nominal"), PERIODS)


@pytest.mark.parametrize("freq", [1e3, 10e3, 20e3])
def test_nominal_gain_matches_ladder(nominal_h, assigned_ladder, freq):
    assert ms.gain_db(nominal_h, freq, FCLK) == pytest.approx(lz.gain_db(assigned_ladder, freq), abs=1e-3)


def test_nominal_f3db_matches_ladder(nominal_h, assigned_ladder):
    assert ms.f3db_hz(nominal_h, FCLK) == pytest.approx(lz.f3db_hz(assigned_ladder), rel=1e-4)


def test_output_sample_is_taken_in_phi2(nominal_h, assigned_ladder):
    # a sample a period early or late turns the phase by 7 degrees at 20 kHz
    expected = lz.node_response(assigned_ladder, [20e3])[0]
    assert abs(ms.dtft(nominal_h, [20e3], FCLK)[0] / expected - 1) < 1e-4


def test_step_mode_differences_to_the_impulse(exe, nominal, nominal_h, tmp_path):
    y = model.step_response(exe, nominal, tmp_path, PERIODS, amplitude=0.4)
    h = ms.impulse_from_step(np.r_[0.0, 0.0, y], 2, 0.4)
    assert np.allclose(h, nominal_h[:len(h)], atol=1e-12)


# ------------------------------------------------------------------------------
# Finite gain and settling
# ------------------------------------------------------------------------------

def test_finite_gain_moves_the_gain_by_the_closed_form(exe, nominal, nominal_h, assigned_ladder, tmp_path):
    low = dict(nominal, ota_gain=300.0)
    h = model.response(exe, low, tmp_path, PERIODS)
    shift = ms.gain_db(h, 1e3, FCLK) - ms.gain_db(nominal_h, 1e3, FCLK)
    expected = 20 * math.log10(dc_gain(assigned_ladder, 300.0) / dc_gain(assigned_ladder, 1e12))
    assert expected < -0.05
    assert shift == pytest.approx(expected, rel=0.1)


def test_transfer_factors_closed_form():
    alpha, beta = model.transfer_factors(100.0, 0.5)
    assert alpha == pytest.approx(101 / 101.5)
    assert beta == pytest.approx(100 / 101.5)


def test_unsettled_hold_scales_every_ratio(exe, nominal, nominal_h, assigned_ladder, scaled_ladder, tmp_path):
    # With settle_hold at 1 the residue stays, so each integrator delivers
    # (1 - settle_transfer) of its step and the corner moves down with it.
    params = dict(nominal)
    for stage in model.STAGES:
        params[f"{stage}.settle_transfer"] = 0.05
        params[f"{stage}.settle_hold"] = 1.0
    h = model.response(exe, params, tmp_path, PERIODS)
    slow = scaled_ladder(assigned_ladder, 0.95)
    for freq in (1e3, 10e3, 20e3):
        assert ms.gain_db(h, freq, FCLK) == pytest.approx(lz.gain_db(slow, freq), abs=1e-3)
    assert ms.f3db_hz(h, FCLK) / ms.f3db_hz(nominal_h, FCLK) == pytest.approx(0.95, abs=0.002)


def test_residue_stays_in_its_own_stage(exe, nominal, assigned_ladder, scaled_ladder, tmp_path):
    params = dict(nominal, **{"integ2.settle_transfer": 0.1, "integ2.settle_hold": 1.0})
    h = model.response(exe, params, tmp_path, PERIODS)
    expected = scaled_ladder(assigned_ladder, 0.9, stages={"integ2"})
    assert ms.gain_db(h, 20e3, FCLK) == pytest.approx(lz.gain_db(expected, 20e3), abs=1e-3)
    assert abs(lz.gain_db(expected, 20e3) - lz.gain_db(assigned_ladder, 20e3)) > 0.05


def test_hold_leaves_the_product_of_residues(exe, nominal, tmp_path):
    params = dict(nominal, **{"integ4.settle_transfer": 0.1, "integ4.settle_hold": 0.5})
    g = model.charge_transfer(exe, params, tmp_path, "integ4", 5)
    first = next(v for v in g if v != 0)
    assert first == pytest.approx(1 - 0.1 * 0.5, rel=1e-6)


def test_samplers_see_the_transfer_residue(exe, nominal, tmp_path):
    # integ3 samples integ4 as its transfer ends, integ4 samples itself after its hold
    params = dict(nominal, **{"integ4.settle_transfer": 0.1, "integ4.settle_hold": 0.0})
    g = model.charge_transfer(exe, params, tmp_path, "integ4", 5)
    first = next(k for k, v in enumerate(g) if v != 0)
    ratio = g[first + 1] / g[first]
    k = {name: params[f"integ{name[0]}.k.integ{name[1]}"] for name in ("44", "43", "34")}
    assert ratio == pytest.approx(1 + k["44"] + 0.9 * k["43"] * k["34"], rel=1e-7)
    assert ratio != pytest.approx(1 + k["44"] + k["43"] * k["34"], rel=1e-5)


# ------------------------------------------------------------------------------
# Self-test
# ------------------------------------------------------------------------------

def ladder_steps(ladder, vdd):
    """Each stage's own step for its reference charge, from the ladder equations."""
    out = {}
    for name in ladder.names:
        ratio = next(b.ratio for b in ladder.branches if b.into == name and b.source == lz.REFERENCE)
        out[name] = next(s for s in lz.charge_step(ladder, name, -ratio * vdd, 2) if s != 0)
    return out


def test_steps_match_the_ladder(exe, nominal, assigned_ladder, tmp_path):
    predicted = model.predict_steps(exe, nominal, tmp_path)
    expected = ladder_steps(assigned_ladder, VDD)
    assert set(predicted) == set(expected)
    for name, value in expected.items():
        assert predicted[name] == pytest.approx(value, rel=1e-3)


def test_swapped_reference_ratios_swap_the_steps(exe, nominal, tmp_path):
    swapped = dict(nominal, **{"integ1.k.vref": nominal["integ2.k.vref"],
                               "integ2.k.vref": nominal["integ1.k.vref"]})
    before = model.predict_steps(exe, nominal, tmp_path / "nominal")
    after = model.predict_steps(exe, swapped, tmp_path / "swapped")
    assert abs(before["integ1"] / before["integ2"] - 1) > 0.5
    assert after["integ1"] == pytest.approx(before["integ2"], rel=1e-3)
    assert after["integ2"] == pytest.approx(before["integ1"], rel=1e-3)
    assert after["integ3"] == pytest.approx(before["integ3"], rel=1e-6)


def test_step_carries_the_settling_residue(exe, nominal, tmp_path):
    params = dict(nominal, **{"integ3.settle_transfer": 0.02, "integ3.settle_hold": 0.5})
    steps = model.predict_steps(exe, params, tmp_path)
    assert steps["integ3"] == pytest.approx(-nominal["integ3.k.vref"] * VDD * 0.99, rel=1e-6)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_noise_advantage_matches_the_assignment(exe, root, tmp_path):
    capset = json.loads((root / "design" / "capset.json").read_text())
    advantage = model.noise_advantage_db(exe, model.nominal_params(VDD), model.nominal_params(VDD, single=True),
                                         tmp_path)
    assert advantage == pytest.approx(capset["advantage_db"], abs=0.05)


def test_noise_matches_the_assignment_at_its_temperature(exe, root, tmp_path):
    # the model carries the rounded ratios, the assignment the exact ones
    capset = json.loads((root / "design" / "capset.json").read_text())
    noise = model.noise_uvrms(exe, model.nominal_params(VDD, temp_c=125.0), tmp_path)
    assert noise == pytest.approx(capset["noise_uvrms"], rel=0.01)


def test_noise_follows_the_capacitance(exe, nominal, tmp_path):
    doubled = dict(nominal, **{f"{s}.cint_f": 2 * nominal[f"{s}.cint_f"] for s in model.STAGES})
    ratio = model.noise_uvrms(exe, nominal, tmp_path / "one") / model.noise_uvrms(exe, doubled, tmp_path / "two")
    assert ratio == pytest.approx(math.sqrt(2), rel=1e-9)


# ------------------------------------------------------------------------------
# Parameter files and records
# ------------------------------------------------------------------------------

BAD_FILES = [("model_missing.txt", "'integ3.settle_hold' is missing"),
             ("model_unknown.txt", "unknown parameter 'integ2.k.vin'"),
             ("model_repeated.txt", "'ota_gain' given twice"),
             ("model_garbled.txt", "'3.3V' is not a number"),
             ("model_cut.txt", "expected 'name value'")]


@pytest.mark.parametrize("name, message", BAD_FILES)
def test_bad_parameter_file_is_refused(name, message):
    with pytest.raises(model.ModelError, match=message):
        model.read_params(CASES / name)


@pytest.mark.parametrize("name, message", BAD_FILES)
def test_model_stops_on_a_bad_parameter_file(exe, tmp_path, name, message):
    result = subprocess.run([str(exe), f"+params={CASES / name}", "+mode=impulse", "+periods=4",
                             f"+out={tmp_path / 'out.txt'}"], capture_output=True, text=True)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_model_runs_on_the_written_file(exe, nominal, tmp_path):
    model.write_params(tmp_path / "nominal.params", nominal)
    result = subprocess.run([str(exe), f"+params={tmp_path / 'nominal.params'}", "+mode=impulse",
                             "+periods=4", f"+out={tmp_path / 'out.txt'}"], capture_output=True, text=True)
    assert result.returncode == 0
    assert len((tmp_path / "out.txt").read_text().split()) == 4


def test_written_parameters_read_back_exactly(nominal, tmp_path):
    model.write_params(tmp_path / "nominal.params", nominal)
    assert model.read_params(tmp_path / "nominal.params") == nominal


def test_out_of_range_parameter_is_refused(nominal, tmp_path):
    with pytest.raises(model.ModelError, match="ota_gain"):
        model.write_params(tmp_path / "bad.params", dict(nominal, ota_gain=-3000.0))
    (tmp_path / "huge.params").write_text("vdd 1e999\n")
    with pytest.raises(model.ModelError, match="out of range"):
        model.read_params(tmp_path / "huge.params")


def test_missing_parameter_file_is_refused(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.read_params(tmp_path / "none.params")


def test_garbled_record_is_refused():
    lines = [line for line in (CASES / "model_output_garbled.txt").read_text().splitlines()
             if not line.startswith("#")]
    with pytest.raises(model.ModelError, match="0.00 55"):
        model.read_samples(lines, len(lines))
    with pytest.raises(model.ModelError, match="expected 6"):
        model.read_samples(["0", "1.5"], 6)


def test_short_self_test_record_is_refused():
    with pytest.raises(model.ModelError, match="'integ4' is missing"):
        model.read_figures(["integ1 = -0.4", "integ2 = -0.17", "integ3 = -0.21"], model.STAGES)
    with pytest.raises(model.ModelError, match="repeated"):
        model.read_figures(["integ1 = -0.4", "integ1 = -0.4"], model.STAGES)


def test_unknown_mode_fails(exe, nominal, tmp_path):
    with pytest.raises(model.ModelError, match="unknown mode"):
        model.run(exe, nominal, tmp_path, "sweep")


def test_build_without_verilator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(model.ModelError, match="verilator"):
        model.build(tmp_path / "build")


def test_command_line_writes_a_readable_file(tmp_path):
    status = model.main(["nominal", str(tmp_path / "single.params"), "--vdd", "2.7", "--single"])
    params = model.read_params(tmp_path / "single.params")
    assert status == 0
    assert params["vdd"] == 2.7
    single = model.nominal_params(2.7, single=True)["integ2.cint_f"]
    assigned = model.nominal_params(2.7)["integ2.cint_f"]
    assert params["integ2.cint_f"] == single
    assert abs(single / assigned - 1) > 0.1
