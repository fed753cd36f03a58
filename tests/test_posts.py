# ------------------------------------------------------------------------------
# test_posts.py    start-up, self-test, SFDR and charge post scripts
# ------------------------------------------------------------------------------
import numpy as np
import pytest

import charge_post
import ladder as lz
import measure as ms
import offset_post
import selftest_post
import sfdr_post
import tone_post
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

PREDICTED = {"integ1": -0.406, "integ2": -0.175, "integ3": -0.209, "integ4": -0.541}
VDDD = 1.2


def port_record(steps, vdd=3.3, offset=0.007, order=(0, 1, 2, 3)):
    """Test port, strobes and test_sel as the sequencer gives them: blocks of
    22 us from 4 us, baseline strobe 18 us in, step and step strobe after it,
    the late integrators half a period later."""
    time = np.arange(0, 94e-6, 0.01e-6)
    vdiff = np.full_like(time, offset)
    base = np.zeros_like(time)
    step = np.zeros_like(time)
    sel0, sel1 = np.zeros_like(time), np.zeros_like(time)
    for k, factor in zip(order, steps):
        start = (4 + 22 * k) * 1e-6
        late = 0.5e-6 if k % 2 else 0.0
        block = (time >= start) & (time < start + 22e-6)
        sel0[block & (time > start + 1e-6)] = VDDD * (k & 1)
        sel1[block & (time > start + 1e-6)] = VDDD * (k >> 1)
        at = start + 18e-6 + late
        base[(time >= at) & (time < at + 1e-6)] = VDDD
        step[(time >= at + 2e-6) & (time < at + 3e-6)] = VDDD
        vdiff[block & (time > at + 1.5e-6)] += factor * PREDICTED[f"integ{k + 1}"]
    return time, vdiff, np.full_like(time, vdd / 2), base, step, sel0, sel1


def test_selftest_known_answer_with_offset():
    figures = selftest_post.errors(*port_record([1.0, 1.0, 1.0, 1.0]), PREDICTED, 3.3, VDDD)
    for k in range(1, 5):
        assert figures[f"int{k}_error_pct"] == pytest.approx(0.0, abs=1e-6)
        assert figures[f"int{k}_cm_err_mv"] == pytest.approx(0.0, abs=1e-6)
        assert figures[f"int{k}_step_mv"] == pytest.approx(1e3 * PREDICTED[f"integ{k}"], abs=1e-6)


def test_selftest_factor_two_and_sign():
    figures = selftest_post.errors(*port_record([2.0, 1.03, -1.0, 0.96]), PREDICTED, 3.3, VDDD)
    assert figures["int1_error_pct"] == pytest.approx(100.0, abs=1e-6)
    assert figures["int2_error_pct"] == pytest.approx(3.0, abs=1e-6)
    assert figures["int3_error_pct"] == pytest.approx(-200.0, abs=1e-6)
    assert figures["int4_error_pct"] == pytest.approx(-4.0, abs=1e-6)


def test_selftest_strobe_is_read_450_ns_after_its_rise():
    time, vdiff, cm, base, step, sel0, sel1 = port_record([1.0, 1.0, 1.0, 1.0])
    # a glitch on the port 300 ns after each step strobe's rise is over by the read
    for k in range(4):
        at = (4 + 22 * k + 20 + (0.5 if k % 2 else 0.0)) * 1e-6
        vdiff[(time > at + 0.2e-6) & (time < at + 0.3e-6)] += 0.1
    figures = selftest_post.errors(time, vdiff, cm, base, step, sel0, sel1, PREDICTED, 3.3, VDDD)
    assert figures["int2_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_selftest_wrong_selection_and_order_fail():
    time, vdiff, cm, base, step, sel0, sel1 = port_record([1.0, 1.0, 1.0, 1.0])
    with pytest.raises(ms.MeasureError, match="integ1: test_sel shows integ2"):
        selftest_post.errors(time, vdiff, cm, base, step, np.full_like(sel0, VDDD), sel1,
                             PREDICTED, 3.3, VDDD)
    with pytest.raises(ms.MeasureError, match="strobes out of order"):
        selftest_post.errors(time, vdiff, cm, step, base, sel0, sel1, PREDICTED, 3.3, VDDD)


def test_selftest_missing_step_strobe_and_inputs(tmp_path):
    time, vdiff, cm, base, step, sel0, sel1 = port_record([1.0, 0.0, 1.0, 1.0])
    with pytest.raises(ms.MeasureError, match="integ2: no step"):
        selftest_post.errors(time, vdiff, cm, base, step, sel0, sel1, PREDICTED, 3.3, VDDD)
    short = step.copy()
    short[time > 80e-6] = 0
    with pytest.raises(ms.MeasureError, match="4 baseline and 3 step strobes"):
        selftest_post.errors(time, vdiff, cm, base, short, sel0, sel1, PREDICTED, 3.3, VDDD)
    time, vdiff, cm, base, step, sel0, sel1 = port_record([1.0, 1.0, 1.0, 1.0])
    with pytest.raises(ms.MeasureError, match="integ3: no prediction"):
        selftest_post.errors(time, vdiff, cm, base, step, sel0, sel1,
                             {k: v for k, v in PREDICTED.items() if k != "integ3"}, 3.3, VDDD)
    with pytest.raises(ms.MeasureError, match="no such file"):
        selftest_post.figures(tmp_path / "selftest.txt", PREDICTED, 3.3, VDDD)
    (tmp_path / "selftest.txt").write_text("1e-6 0.1 1e-6\n")
    with pytest.raises(ms.MeasureError, match="expected 12 fields"):
        selftest_post.figures(tmp_path / "selftest.txt", PREDICTED, 3.3, VDDD)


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
def test_offset_known_answer_and_sign(tmp_path, assigned_ladder, offset):
    offset_record(tmp_path / "offset.txt", assigned_ladder, offset)
    result = offset_post.figures(tmp_path / "offset.txt", 7, 57)
    dc = lz.step_response(assigned_ladder, 3000)[-1]    # 0.996, the rounded set's DC gain
    assert result["offset_mv"] == pytest.approx(offset * dc * 1e3, rel=1e-4)


def test_offset_short_record_is_not_the_settled_mean(tmp_path, assigned_ladder):
    offset_record(tmp_path / "offset.txt", assigned_ladder, 3.1e-3)
    mean = offset_post.figures(tmp_path / "offset.txt", 7, 57, "mean")["offset_mv"]
    assert abs(mean - 3.1) > 0.1


def test_offset_missing_garbled_and_short(tmp_path, assigned_ladder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset_post.main([]) == 1
    offset_record(tmp_path / "offset.txt", assigned_ladder, 3.1e-3)
    assert offset_post.main([]) == 0
    with pytest.raises(ms.MeasureError, match="too few"):
        offset_post.figures(tmp_path / "offset.txt", 7, 15)
    lines = (tmp_path / "offset.txt").read_text().splitlines()
    lines[40] = "4.0e-5 x"
    (tmp_path / "offset.txt").write_text("\n".join(lines))
    assert offset_post.main([]) == 1


def test_offset_stands_simulator_noise(assigned_ladder):
    settling = 3.1e-3 * lz.step_response(assigned_ladder, 52)[2:]
    noisy = settling + 2e-7 * np.random.default_rng(3).standard_normal(len(settling))
    dc = lz.step_response(assigned_ladder, 3000)[-1]
    assert ms.settled_value(noisy, lz.poles(assigned_ladder)) == pytest.approx(3.1e-3 * dc, abs=3e-6)


def test_offset_from_any_initial_state(assigned_ladder):
    # a record that starts mid-settling, with an undershoot and a sign change
    poles = lz.poles(assigned_ladder)
    n = np.arange(50)
    record = 1.5e-3 + 2 * (-2e-3 * poles[0] ** n + 0.7e-3 * poles[2] ** n).real
    assert ms.settled_value(record, poles) == pytest.approx(1.5e-3, abs=1e-9)


def test_offset_refuses_other_poles(assigned_ladder):
    # a filter with twice the corner settles through other poles
    poles = lz.poles(assigned_ladder)
    wide = poles ** 2
    n = np.arange(50)
    record = 1e-3 - 4e-3 * (wide[0] ** n).real
    with pytest.raises(ms.MeasureError, match="residual"):
        ms.settled_value(record, poles)
    with pytest.raises(ms.MeasureError, match="unit circle"):
        ms.settled_value(record, np.r_[poles, 1.0])
    with pytest.raises(ms.MeasureError, match="no poles"):
        ms.settled_value(record, [])


def test_assigned_poles_known_answer(assigned_ladder):
    # fourth-order Butterworth at 20.09 kHz and 1 MHz: z = exp(sT) of the
    # analog poles within 15%, omega T sin(pi/8) and sin(3 pi/8) deep and
    # omega T cos() round, which a factor of 2 in the corner misses
    omega_t = 2 * np.pi * 20.09e3 / 1e6
    poles = lz.poles(assigned_ladder)
    assert len(poles) == 4
    upper = sorted(poles[poles.imag > 0], key=lambda p: -abs(p))
    for pole, angle in zip(upper, (np.pi / 8, 3 * np.pi / 8)):
        assert -np.log(abs(pole)) == pytest.approx(omega_t * np.sin(angle), rel=0.15)
        assert np.angle(pole) == pytest.approx(omega_t * np.cos(angle), rel=0.15)


def test_offset_constant_record_is_refused(assigned_ladder):
    with pytest.raises(ms.MeasureError, match="constant"):
        ms.settled_value(np.full(40, 0.002), lz.poles(assigned_ladder))


# ------------------------------------------------------------------------------
# Tone gain
# ------------------------------------------------------------------------------

def test_tone_post_reads_settled_tone(tmp_path):
    periods = np.arange(250)
    settled = 0.8 * 10 ** (-54 / 20) * np.sin(2 * np.pi * 10 * periods / 100)
    start = 0.05 * np.exp(-periods / 21) * np.sin(2 * np.pi * 2 * periods / 100)
    write_tone(tmp_path / "sfdr.txt", settled + start)
    result = tone_post.figures(tmp_path / "sfdr.txt", 145, 10, 0.4)
    assert result["tone_atten_db"] == pytest.approx(54.0, abs=0.05)
    assert result["tone_gain_db"] == pytest.approx(-54.0, abs=0.05)


def test_tone_post_refuses_missing_and_garbled(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tone_post.main([]) == 1
    periods = np.arange(250)
    write_tone(tmp_path / "sfdr.txt", 1e-3 * np.sin(2 * np.pi * 10 * periods / 100))
    assert tone_post.main([]) == 0
    lines = (tmp_path / "sfdr.txt").read_text().splitlines()
    lines[100] = "garbled"
    (tmp_path / "sfdr.txt").write_text("\n".join(lines))
    assert tone_post.main([]) == 1


# ------------------------------------------------------------------------------
# Branch charge gains of integ1
# ------------------------------------------------------------------------------

# unit counts over 57, branch b crossed
CHARGE_RATIOS = {"input": 10 / 57, "damp": 9 / 57, "b": -7 / 57, "ref": 7 / 57}


def charge_record(path, errors, vdd=3.3, offset=0.3e-3, periods=19, first=4, pulses=(10, 13, 16)):
    """integ1 record after the deck's schedule, each branch off its ratio by errors (%).

    The output moves early in transfer and the pins in mid-transfer, so
    samples taken at the wrong edge read the neighbouring period. The
    reference plates come back 40 mV short of vcm after their pulse, which
    the swing must include.
    """
    gain = {name: ratio * (1 + errors.get(name, 0.0) / 100) for name, ratio in CHARGE_RATIOS.items()}
    x_in, x_b, x_ref, held = (np.zeros(periods) for _ in range(4))
    for signal, n, height in zip((x_in, x_b, x_ref), pulses, (0.8, 0.8, -vdd)):
        if n is not None:
            signal[n] = height
    if pulses[2] is not None:
        held[pulses[2]] = 0.04
    y = np.zeros(periods)
    y[first] = 2e-3
    for n in range(first + 1, periods):
        y[n] = (offset + (1 - gain["damp"]) * y[n - 1] + gain["input"] * x_in[n]
                + gain["b"] * x_b[n] + gain["ref"] * (x_ref[n] - held[n]))

    time = np.arange(0, periods * 1e-6, 5e-9)
    period = np.minimum((time * 1e6).astype(int), periods - 1)
    phase = time * 1e6 - period
    settle = np.clip((phase - 0.52) / 0.08, 0, 1)
    output = np.where(period > 0, y[period - 1], 0) * (1 - settle) + y[period] * settle
    pin = np.minimum(period + (phase >= 0.75), periods - 1)
    plates = 5e-3 + np.where((phase > 0.03) & (phase < 0.5), x_ref[period], 0) + np.where(phase > 0.52, held[period], 0)
    write_rows(path, time, [output, x_in[pin], x_b[pin], plates])


def test_charge_known_answer(tmp_path):
    errors = {"input": 0.12, "damp": -0.08, "b": 0.31, "ref": -0.22}
    charge_record(tmp_path / "charge.txt", errors)
    result = charge_post.figures(tmp_path / "charge.txt", 4)
    for name, value in errors.items():
        assert result[f"{name}_error_pct"] == pytest.approx(value, abs=1e-5)
    assert result["gain_error_pct"] == pytest.approx(0.31, abs=1e-5)
    assert result["fit_residual_uv"] < 1e-3


@pytest.mark.parametrize("errors, worst", [
    ({"input": 0.3, "ref": -0.4}, -0.4),
    ({"input": -0.4, "ref": 0.3}, -0.4),
    ({"damp": 0.45, "b": -0.2}, 0.45),
    ({"damp": -0.2, "b": 0.45}, 0.45),
])
def test_charge_worst_branch_either_order(tmp_path, errors, worst):
    charge_record(tmp_path / "charge.txt", errors)
    assert charge_post.figures(tmp_path / "charge.txt", 4)["gain_error_pct"] == pytest.approx(worst, abs=1e-5)


def test_charge_factor_two_and_sign(tmp_path):
    charge_record(tmp_path / "charge.txt", {"input": 100.0, "b": -200.0, "damp": -50.0})
    result = charge_post.figures(tmp_path / "charge.txt", 4)
    assert result["input_error_pct"] == pytest.approx(100.0, abs=1e-5)
    assert result["b_error_pct"] == pytest.approx(-200.0, abs=1e-5)
    assert result["damp_error_pct"] == pytest.approx(-50.0, abs=1e-5)
    assert result["ref_error_pct"] == pytest.approx(0.0, abs=1e-5)
    assert result["gain_error_pct"] == pytest.approx(-200.0, abs=1e-5)


def test_charge_reference_swing_follows_vdd(tmp_path):
    # the ideal reference charge is a ratio of the plate swing, so 2.7 V reads as 3.3 V does
    charge_record(tmp_path / "charge.txt", {"ref": 0.25}, vdd=2.7)
    assert charge_post.figures(tmp_path / "charge.txt", 4)["ref_error_pct"] == pytest.approx(0.25, abs=1e-5)


def test_charge_refuses_missing_pulse_and_short_record(tmp_path):
    charge_record(tmp_path / "charge.txt", {}, pulses=(10, 13, None))
    with pytest.raises(ms.MeasureError, match="no pulse on the ref branch"):
        charge_post.figures(tmp_path / "charge.txt", 4)
    charge_record(tmp_path / "charge.txt", {})
    with pytest.raises(ms.MeasureError, match="too few"):
        charge_post.figures(tmp_path / "charge.txt", 11)


def test_charge_refuses_record_off_the_recursion(tmp_path):
    charge_record(tmp_path / "charge.txt", {})
    lines = (tmp_path / "charge.txt").read_text().splitlines()
    for k in range(len(lines) // 2, len(lines)):
        fields = lines[k].split()
        fields[1] = f"{float(fields[1]) + 0.05:.9e}"
        lines[k] = " ".join(fields)
    (tmp_path / "charge.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ms.MeasureError, match="residual"):
        charge_post.figures(tmp_path / "charge.txt", 4)


def test_charge_missing_and_garbled(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert charge_post.main([]) == 1
    charge_record(tmp_path / "charge.txt", {})
    assert charge_post.main([]) == 0
    lines = (tmp_path / "charge.txt").read_text().splitlines()
    lines[900] = "9.0e-6 garbled"
    (tmp_path / "charge.txt").write_text("\n".join(lines))
    assert charge_post.main([]) == 1
