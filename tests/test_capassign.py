# ------------------------------------------------------------------------------
# test_capassign.py    capacitance assignment and ladder equations
# ------------------------------------------------------------------------------
import itertools
import math
import subprocess
import sys

import numpy as np
import pytest

import capassign as ca
import ladder as lz


# ------------------------------------------------------------------------------
# Active-set minimisation
# ------------------------------------------------------------------------------

def brute_force(b, pmin, pmax, ref):
    """Best feasible point over every working set, for comparison."""
    n = len(b)
    bound = {i: {"lo": pmin[i], "hi": pmax[i]} for i in range(n)}
    others = [i for i in range(n) if i != ref]
    best = None
    for sides in itertools.product([None, "lo", "hi"], repeat=len(others)):
        working = {i: s for i, s in zip(others, sides) if s}
        lam, _ = ca._equality_minimum(np.asarray(b, float), ref, working, bound)
        if all(pmin[i] * lam[ref] - 1e-12 <= lam[i] <= pmax[i] * lam[ref] + 1e-12 for i in others):
            if best is None or ca.objective(b, lam) < ca.objective(b, best):
                best = lam
    return best


def test_no_active_constraint_known_answer():
    b = [1.0, 4.0, 9.0, 16.0]
    lam, steps = ca.assign(b, [0.1] * 4, [10.0] * 4, ref=0)
    assert np.allclose(lam, [0.1, 0.2, 0.3, 0.4], atol=1e-12)
    assert steps >= 1


def test_one_upper_bound_active_known_answer():
    lam, _ = ca.assign([1.0, 16.0], [0.5, 0.5], [2.0, 2.0], ref=0)
    assert np.allclose(lam, [1 / 3, 2 / 3], atol=1e-12)


def test_lower_and_upper_bounds_active_match_brute_force():
    b, pmin, pmax = [9.0, 0.25, 4.0, 4.0], [1, 0.8, 0.2, 0.2], [1, 3.0, 3.0, 0.5]
    lam, _ = ca.assign(b, pmin, pmax, ref=0)
    assert np.allclose(lam, brute_force(b, pmin, pmax, 0), atol=1e-9)
    assert lam[1] == pytest.approx(pmin[1] * lam[0])
    assert lam[3] == pytest.approx(pmax[3] * lam[0])


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0], [2, 0, 3, 1]])
def test_unequal_b_in_any_order(order):
    b, pmin, pmax = np.array([5.0, 1.0, 7.0, 2.0]), np.array([1, 0.3, 0.3, 0.3]), np.array([1, 1.2, 1.2, 1.2])
    ref = order.index(0)
    lam, _ = ca.assign(b[order], pmin[order], pmax[order], ref=ref)
    base, _ = ca.assign(b, pmin, pmax, ref=0)
    assert np.allclose(lam, base[order], atol=1e-9)
    assert np.allclose(lam, brute_force(b[order], pmin[order], pmax[order], ref), atol=1e-9)


def test_non_positive_b_is_refused():
    with pytest.raises(ca.InputError):
        ca.assign([1.0, 0.0], [0.5, 0.5], [2.0, 2.0], ref=0)


# ------------------------------------------------------------------------------
# Malformed ladder files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("ladder_missing_field.toml", "missing field 'f3db_tol_pct'"),
    ("ladder_negative_ratio.toml", "ratio must be positive"),
    ("ladder_garbled.toml", "not a TOML ladder file"),
    ("no_such_ladder.toml", "cannot read"),
])
def test_malformed_input_fails_clearly(root, case, message):
    path = root / "tests" / "cases" / case
    with pytest.raises(ca.InputError, match=message):
        ca.read_ladder(path)
    run = subprocess.run([sys.executable, str(root / "tools" / "capassign.py"), "assign", str(path)],
                         capture_output=True, text=True)
    assert run.returncode == 2
    assert message in run.stderr


# ------------------------------------------------------------------------------
# This ladder
# ------------------------------------------------------------------------------

def test_phasing_known_answer():
    ladder = lz.synthesize(20e3, 1e6)
    assert lz.f3db_hz(ladder) == pytest.approx(20.00e3, abs=5)
    same_phase = ladder.with_phases({"integ1": 1, "integ2": 2, "integ3": 1, "integ4": 1})
    assert 20.7e3 < lz.f3db_hz(same_phase) < 21.1e3


def test_ideal_ladder_figures(written_ladder):
    assert lz.gain_db(written_ladder, 1e3) == pytest.approx(0.0, abs=0.01)
    assert 20 * math.log10(1 / abs(lz.node_response(written_ladder, [100e3])[0])) == pytest.approx(53.9, abs=0.1)


def test_equal_peak_swing(written_ladder):
    grid = np.linspace(10, 60e3, 2000)
    for name in written_ladder.names:
        assert np.max(np.abs(lz.node_response(written_ladder, grid, node=name))) == pytest.approx(1.0, abs=2e-3)


def test_m1_set_is_refused(written_ladder):
    s = written_ladder.extra
    with pytest.raises(ca.InputError, match="refused"):
        ca.check_counts(written_ladder, ca.counts_for(written_ladder, 1), s["f3db_tol_pct"], s["gain_tol_db"])


@pytest.fixture(scope="module")
def assignment(written_ladder):
    return ca.run_assignment(written_ladder)


def test_written_set_passes(written_ladder, assignment):
    counts = {n: {"integ": s["integ_units"], "branch": s["branch_units"]} for n, s in assignment["stages"].items()}
    s = written_ladder.extra
    df, dg = ca.check_counts(written_ladder, counts, s["f3db_tol_pct"], s["gain_tol_db"])
    assert abs(df) <= 0.5 and abs(dg) <= 0.1
    assert assignment["m"] > 1


def test_smallest_capacitor_and_total(assignment):
    smallest = min(s["unit_f"] * min(s["branch_units"]) for s in assignment["stages"].values())
    assert smallest >= 100e-15 * (1 - 1e-9)
    assert 2 * assignment["ctot_side_f"] <= 40e-12


def test_noise_advantage_of_this_ladder(assignment):
    # both sets share the spread that integ2 sets, so the optimum gains little
    assert 0.15 < assignment["advantage_db"] < 0.4
    assert assignment["noise_single_uvrms"] > assignment["noise_uvrms"]


def test_written_floats_keep_ten_digits():
    # digits past the tenth differ between BLAS kernels; ints and names stay as they are
    data = {"b": [np.float64(536991.064590645), 0.1 + 0.2], "units": 57, "name": "integ1",
            "pairs": [(1, [np.float64(-0.7807579560902791)])]}
    assert ca.rounded(data) == {"b": [536991.0646, 0.3], "units": 57, "name": "integ1",
                                "pairs": [[1, [-0.7807579561]]]}
    assert ca.rounded(np.float64(-0.7807579560902824)) == ca.rounded(-0.7807579560902791)
    assert isinstance(ca.rounded(57), int)
