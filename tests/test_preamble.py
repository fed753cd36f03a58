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


def scaled(ladder, factor):
    branches = [lz.Branch(b.into, b.source, b.ratio * factor, b.sign, b.switched) for b in ladder.branches]
    return lz.Ladder(ladder.names, ladder.phases, branches, ladder.fclk_hz, ladder.output)


@pytest.fixture(scope="module")
def u(assigned_ladder):
    return preamble.correction(assigned_ladder, FREQ, 60)


def test_preamble_removes_ringing_on_the_rounded_ladder(assigned_ladder, u):
    plain = preamble.ringing_db(assigned_ladder, np.zeros(0), FREQ, 100)
    assert 60 < plain < 75
    assert preamble.ringing_db(assigned_ladder, u, FREQ, 100) > 150
    assert np.abs(u).max() < 0.09


def test_preamble_holds_with_every_ratio_one_percent_off(assigned_ladder, u):
    for factor in (1.01, 0.99):
        assert preamble.ringing_db(scaled(assigned_ladder, factor), u, FREQ, 100) > 85


def test_offset_settling_from_reset_is_below_85_db(assigned_ladder):
    # 40 mV of differential output offset against the 0.8 V differential tone
    step = 0.05 * preamble.output(assigned_ladder, np.ones(200))[100:200]
    spectrum = np.abs(np.fft.rfft(step - step.mean()))
    assert 20 * math.log10(50 / spectrum[1:].max()) > 85


def test_preamble_for_the_wrong_phase_misses(assigned_ladder):
    # the sampling instant is half a period after the tone starts; a preamble
    # built for the tone's start itself leaves ringing about 88 dB down
    early = preamble.correction(assigned_ladder, FREQ, 60, phase=0.0)
    assert preamble.ringing_db(assigned_ladder, early, FREQ, 100) < 95


def level_at(text, name, t, values):
    """Value of one PWL source of the include at time t, from its own points."""
    body = re.search(rf"^{name} \S+ \S+ pwl\((.*?)^\+ \)", text, re.MULTILINE | re.DOTALL).group(1)
    tokens = re.findall(r"\{[^}]*\}|[^\s+]\S*", body)
    numbers = [eval(token.strip("{}"), {}, values) for token in tokens]  # noqa: S307
    times, levels = numbers[0::2], numbers[1::2]
    assert len(times) == len(levels) and times == sorted(times)
    return float(np.interp(t, times, levels))


def test_include_holds_each_sample_at_its_instant(u):
    text = preamble.include_text(u, FREQ, 0.5, "test")
    values = {"trst": 5e-6, "tclk": 1e-6, "tedge": 2e-9, "vpk": 0.4, "preamble": 1.0}
    for n in (0, 1, 30, 58):
        instant = 5e-6 + (n + 0.5) * 1e-6
        assert level_at(text, "vprep", instant, values) == pytest.approx(0.4 * u[n], abs=1e-9)
        assert level_at(text, "vpren", instant, values) == pytest.approx(-0.4 * u[n], abs=1e-9)
    assert level_at(text, "vprep", 5e-6 + 60.5e-6, values) == 0.0
    assert level_at(text, "vprep", 4.5e-6, values) == 0.0
    values["preamble"] = 0.0
    assert level_at(text, "vprep", 5.5e-6 + 30e-6, values) == 0.0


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
