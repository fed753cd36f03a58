# ------------------------------------------------------------------------------
# test_preamble.py    settling preamble of the sfdr deck's tone
# ------------------------------------------------------------------------------
import math
import re

import numpy as np
import pytest

import ladder as lz
import preamble

FREQ = 10e3


@pytest.fixture(scope="module")
def u(assigned_ladder):
    return preamble.correction(assigned_ladder, FREQ, PERIODS)


# The deck's record starts 60 periods after the tone
FIRST = 60
PERIODS = 50


def test_preamble_removes_ringing_on_the_rounded_ladder(assigned_ladder, u):
    plain = preamble.ringing_db(assigned_ladder, np.zeros(0), FREQ, FIRST)
    assert 40 < plain < 50
    assert preamble.ringing_db(assigned_ladder, u, FREQ, FIRST) > 150
    assert np.abs(u).max() < 0.12


def test_preamble_holds_with_every_ratio_one_percent_off(assigned_ladder, scaled_ladder, u):
    for factor in (1.01, 0.99):
        assert preamble.ringing_db(scaled_ladder(assigned_ladder, factor), u, FREQ, FIRST) > 70


def test_offset_settling_from_reset_is_below_78_db(assigned_ladder):
    # 10 mV of differential output offset, 1.5 times the offset row's sigma,
    # against the 0.8 V differential tone
    step = lz.step_response(assigned_ladder, FIRST + 100, amplitude=0.0125)[FIRST:]
    spectrum = np.abs(np.fft.rfft(step - step.mean()))
    assert 20 * math.log10(50 / spectrum[1:].max()) > 78


def test_preamble_for_the_wrong_phase_misses(assigned_ladder):
    # the sampling instant is half a period after the tone starts; a preamble
    # built for the tone's start itself leaves ringing about 72 dB down, and
    # one for an instant 50 ns early about 92 dB down
    early = preamble.correction(assigned_ladder, FREQ, PERIODS, phase=0.0)
    assert preamble.ringing_db(assigned_ladder, early, FREQ, FIRST) < 80
    late = preamble.correction(assigned_ladder, FREQ, PERIODS, phase=0.45)
    assert preamble.ringing_db(assigned_ladder, late, FREQ, FIRST) < 100


def level_at(text, name, t, values):
    """Value of one behavioural source of the include at time t, from its own terms."""
    body = re.search(rf"^{name} \S+ \S+ v = \{{(-?)preamble\*vpk\}} \* \(0\n(.*?)^\+ \) / 2", text,
                     re.MULTILINE | re.DOTALL)
    sign = -1.0 if body.group(1) else 1.0
    total = 0.0
    for line in body.group(2).splitlines():
        term = re.fullmatch(r"\+ ([+-]) (\S+) \* \(1 \+ tanh\(\(time - \(\{(.*?)\}\)\) / (\S+)\)\)", line)
        assert term, line
        centre = eval(term.group(3), {}, values)  # noqa: S307
        step = float(term.group(2)) * (1 if term.group(1) == "+" else -1)
        total += step * (1 + math.tanh((t - centre) / float(term.group(4))))
    return sign * values["preamble"] * values["vpk"] * total / 2


def test_include_holds_each_sample_around_its_instant(u):
    text = preamble.include_text(u, FREQ, 0.5, "test")
    values = {"trst": 5e-6, "tclk": 1e-6, "tedge": 2e-9, "vpk": 0.4, "preamble": 1.0}
    for n in (0, 1, 30, 47):
        for offset in (0.3, 0.5, 0.55):
            instant = 5e-6 + (n + offset) * 1e-6
            assert level_at(text, "bprep", instant, values) == pytest.approx(0.4 * u[n], abs=2e-7)
            assert level_at(text, "bpren", instant, values) == pytest.approx(-0.4 * u[n], abs=2e-7)
        # halfway along the step to the next sample, while the switches are open
        middle = level_at(text, "bprep", 5e-6 + (n + 0.8) * 1e-6, values)
        assert middle == pytest.approx(0.2 * (u[n] + u[n + 1]), abs=1e-9)
    assert level_at(text, "bprep", 5e-6 + (PERIODS + 0.5) * 1e-6, values) == pytest.approx(0.0, abs=1e-12)
    assert level_at(text, "bprep", 4.5e-6, values) == pytest.approx(0.0, abs=1e-8)
    assert level_at(text, "bprep", 0.0, values) == pytest.approx(0.0, abs=1e-12)
    values["preamble"] = 0.0
    assert level_at(text, "bprep", 5.5e-6 + 30e-6, values) == 0.0


def test_committed_include_is_the_generators(tmp_path, root):
    out = tmp_path / "sfdr_preamble.inc"
    design = root / "design"
    assert preamble.main(["--ladder", str(design / "ladder.toml"), "--capset", str(design / "capset.json"),
                          "--out", str(out)]) == 0
    assert out.read_text() == (root / "benches" / "sfdr_preamble.inc").read_text()


def test_generator_refuses_missing_input_and_short_preamble(tmp_path, root, assigned_ladder):
    assert preamble.main(["--ladder", str(root / "design" / "ladder.toml"), "--capset", str(tmp_path / "none.json"),
                          "--out", str(tmp_path / "x.inc")]) == 1
    assert not (tmp_path / "x.inc").exists()
    with pytest.raises(ValueError):
        preamble.correction(assigned_ladder, FREQ, 3)
