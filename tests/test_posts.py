# ------------------------------------------------------------------------------
# test_posts.py    start-up, self-test and SFDR post scripts
# ------------------------------------------------------------------------------
import numpy as np
import pytest

import ladder as lz
import measure as ms
import offset_post
import selftest_post
import sfdr_post
import startup_post


def write_rows(path, time, columns):
    rows = [" ".join(f"{t:.9e} {c[k]:.9e}" for c in columns) for k, t in enumerate(time)]
    path.write_text("\n".join(rows) + "\n")


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def modes(time, vcm, settles):
    """Common modes that decay from 0.5 V off vcm and cross 50 mV at the given times."""
    out = []
    for t50 in settles:
        tau = t50 / np.log(0.5 / 0.05)
        out.append(vcm + 0.5 * np.exp(-time / tau))
    return out


@pytest.mark.parametrize("settles", [(12e-6, 30e-6), (30e-6, 12e-6)])
def test_startup_known_answer_both_orders(settles):
    time = np.linspace(0, 60e-6, 6001)
    vcm = np.full_like(time, 1.65)
    assert startup_post.settle_us(time, vcm, modes(time, vcm, settles)) == pytest.approx(30.0, abs=0.3)


def test_startup_unsettled_record_fails():
    time = np.linspace(0, 60e-6, 6001)
    vcm = np.full_like(time, 1.65)
    with pytest.raises(ms.MeasureError, match="still outside"):
        startup_post.settle_us(time, vcm, modes(time, vcm, (80e-6,)))


def test_startup_missing_and_garbled(tmp_path):
    with pytest.raises(ms.MeasureError):
        startup_post.figures(tmp_path / "startup.txt")
    (tmp_path / "startup.txt").write_text("0 1 0 2\n")
    with pytest.raises(ms.MeasureError, match="expected 10 fields"):
        startup_post.figures(tmp_path / "startup.txt")


# ------------------------------------------------------------------------------
# Self-test
# ------------------------------------------------------------------------------

def port_record(steps, vdd=3.3, offset=0.007):
    """Test-port record: a baseline offset, then each predicted step times a factor."""
    predicted = selftest_post.predictions(vdd)
    time = np.arange(0, 48e-6, 0.05e-6)
    vdiff = np.full_like(time, offset)
    for (name, (start, before, after)), factor in zip(selftest_post.STROBES.items(), steps):
        block = (time >= start * 1e-6) & (time < (start + 12) * 1e-6)
        vdiff[block & (time > (before + 0.5) * 1e-6)] += factor * predicted[name]
    return time, vdiff, np.full_like(time, vdd / 2)


def test_selftest_known_answer_with_offset():
    time, vdiff, cm = port_record([1.0, 1.0, 1.0, 1.0])
    figures = selftest_post.errors(time, vdiff, cm, 3.3)
    for k in range(1, 5):
        assert figures[f"int{k}_error_pct"] == pytest.approx(0.0, abs=1e-6)
        assert figures[f"int{k}_cm_err_mv"] == pytest.approx(0.0, abs=1e-6)


def test_selftest_factor_two_and_sign():
    time, vdiff, cm = port_record([2.0, 1.03, -1.0, 0.96])
    figures = selftest_post.errors(time, vdiff, cm, 3.3)
    assert figures["int1_error_pct"] == pytest.approx(100.0, abs=1e-6)
    assert figures["int2_error_pct"] == pytest.approx(3.0, abs=1e-6)
    assert figures["int3_error_pct"] == pytest.approx(-200.0, abs=1e-6)
    assert figures["int4_error_pct"] == pytest.approx(-4.0, abs=1e-6)


def test_selftest_missing_step_and_inputs(tmp_path, monkeypatch):
    time, vdiff, cm = port_record([1.0, 0.0, 1.0, 1.0])
    with pytest.raises(ms.MeasureError, match="integ2: no step"):
        selftest_post.errors(time, vdiff, cm, 3.3)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(ms.MeasureError, match="SIGNOFF_VDD"):
        selftest_post.figures(tmp_path / "selftest.txt")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    with pytest.raises(ms.MeasureError, match="no such file"):
        selftest_post.figures(tmp_path / "selftest.txt")


# ------------------------------------------------------------------------------
# SFDR
# ------------------------------------------------------------------------------

def write_tone(path, samples):
    time, value = [], []
    for n, y in enumerate(samples):
        for frac in (0.05, 0.55, 0.99):
            time.append((n + frac) * 1e-6)
            value.append(y if frac >= 0.5 else (samples[n - 1] if n else 0.0))
    write_rows(path, time, [value])


def test_sfdr_post_dft_on_settled_record(tmp_path):
    periods = np.arange(250)
    tone = 0.8 * np.sin(2 * np.pi * periods / 100) + 0.8 * 10 ** (-70 / 20) * np.sin(2 * np.pi * 3 * periods / 100)
    write_tone(tmp_path / "sfdr.txt", tone)
    result = sfdr_post.figures(tmp_path / "sfdr.txt", 146)
    assert result["sfdr_db"] == pytest.approx(70.0, abs=0.05)
    assert result["spur_harmonic"] == 3


def test_sfdr_post_refuses_missing_and_garbled(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sfdr_post.main([]) == 1
    periods = np.arange(250)
    write_tone(tmp_path / "sfdr.txt", 0.8 * np.sin(2 * np.pi * periods / 100) + 1e-4 * np.sin(2 * np.pi * 2 * periods / 100))
    assert sfdr_post.main([]) == 0
    lines = (tmp_path / "sfdr.txt").read_text().splitlines()
    lines[100] = "garbled"
    (tmp_path / "sfdr.txt").write_text("\n".join(lines))
    assert sfdr_post.main([]) == 1


# ------------------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------------------

def offset_record(path, ladder, offset, periods=58):
    """Ideal ladder settling to an offset from reset release at period 5."""
    settling = np.r_[np.zeros(5), offset * lz.step_response(ladder, periods - 5)]
    time, value = [], []
    for n in range(periods):
        for frac in (0.05, 0.55, 0.99):
            time.append((n + frac) * 1e-6)
            value.append(settling[n] if frac >= 0.5 else (settling[n - 1] if n else 0.0))
    write_rows(path, time, [value])


@pytest.mark.parametrize("offset", [3.1e-3, -1.4e-3, 6.2e-3])
def test_offset_known_answer_and_sign(tmp_path, written_ladder, offset):
    offset_record(tmp_path / "offset.txt", written_ladder, offset)
    result = offset_post.figures(tmp_path / "offset.txt", 7, 57)
    assert result["offset_mv"] == pytest.approx(offset * 1e3, rel=0.01)


def test_offset_short_record_is_not_the_settled_mean(tmp_path, written_ladder):
    offset_record(tmp_path / "offset.txt", written_ladder, 3.1e-3)
    mean = offset_post.figures(tmp_path / "offset.txt", 7, 57, "mean")["offset_mv"]
    assert abs(mean - 3.1) > 0.1


def test_offset_missing_garbled_and_short(tmp_path, written_ladder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset_post.main([]) == 1
    offset_record(tmp_path / "offset.txt", written_ladder, 3.1e-3)
    assert offset_post.main([]) == 0
    with pytest.raises(ms.MeasureError, match="too few"):
        offset_post.figures(tmp_path / "offset.txt", 7, 15)
    lines = (tmp_path / "offset.txt").read_text().splitlines()
    lines[40] = "4.0e-5 x"
    (tmp_path / "offset.txt").write_text("\n".join(lines))
    assert offset_post.main([]) == 1


def test_offset_stands_simulator_noise(written_ladder):
    settling = 3.1e-3 * lz.step_response(written_ladder, 52)[2:]
    noisy = settling + 2e-7 * np.random.default_rng(3).standard_normal(len(settling))
    assert ms.settled_value(noisy) == pytest.approx(3.1e-3, abs=3e-5)


def test_offset_constant_record_is_refused():
    with pytest.raises(ms.MeasureError, match="constant"):
        ms.settled_value(np.full(40, 0.002))
