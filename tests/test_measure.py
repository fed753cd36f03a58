# ------------------------------------------------------------------------------
# test_measure.py    measurement code of the bench post scripts
# ------------------------------------------------------------------------------
import numpy as np
import pytest

import ladder as lz
import measure as ms
import response_post

FCLK = 1e6


@pytest.fixture(scope="module")
def ideal_step(written_ladder):
    """Ideal ladder's phi2 output samples: 10 of baseline, then a 1 V step."""
    return np.concatenate([np.zeros(10), lz.step_response(written_ladder, 300)])


# ------------------------------------------------------------------------------
# Step to impulse response
# ------------------------------------------------------------------------------

def test_ideal_ladder_known_answer(ideal_step):
    figures = ms.response_figures(ms.impulse_from_step(ideal_step, 10, 1.0), FCLK)
    assert figures["gain_1k_db"] == pytest.approx(0.00, abs=0.01)
    assert figures["f3db_khz"] == pytest.approx(20.00, abs=0.02)
    assert figures["atten_100k_db"] == pytest.approx(53.9, abs=0.1)


def test_undifferenced_samples_are_far_off(ideal_step):
    # the DTFT of the raw step samples is what the differencing avoids
    raw = ideal_step[9:]
    assert ms.gain_db(raw, 1e3, FCLK) > 40


def test_impulse_sequence_is_refused(ideal_step):
    h = ms.impulse_from_step(ideal_step, 10, 1.0)
    with pytest.raises(ms.MeasureError, match="plateau"):
        ms.impulse_from_step(np.concatenate([np.zeros(10), h]), 10, 1.0)


def test_step_off_by_two(ideal_step):
    figures = ms.response_figures(ms.impulse_from_step(ideal_step, 10, 2.0), FCLK)
    assert figures["gain_1k_db"] == pytest.approx(-6.02, abs=0.02)
    with pytest.raises(ms.MeasureError, match="declared"):
        ms.check_step(np.r_[np.zeros(10), np.full(50, 0.2)], 10, 0.4)


def test_inverted_output_is_refused(ideal_step):
    with pytest.raises(ms.MeasureError, match="inverted"):
        ms.response_figures(ms.impulse_from_step(-ideal_step, 10, 1.0), FCLK)


def test_baseline_is_subtracted(ideal_step):
    shifted = ms.impulse_from_step(ideal_step + 0.013, 10, 1.0)
    assert ms.response_figures(shifted, FCLK)["gain_1k_db"] == pytest.approx(0.0, abs=0.01)


# ------------------------------------------------------------------------------
# Identified response from a short record
# ------------------------------------------------------------------------------

def short_record(ladder, scale=1.0, offset=0.0, step_at=12, length=53, vstep=0.4):
    """Ideal ladder from reset release: an offset settling, then a step."""
    settling = offset * lz.step_response(ladder, length + 10)[10:]
    stepped = np.r_[np.zeros(step_at), vstep * scale * lz.step_response(ladder, length - step_at)]
    inputs = np.r_[np.zeros(step_at), np.full(length - step_at, vstep)]
    return settling + stepped, inputs


def identified_figures(output, inputs):
    b, a = ms.identify(output, inputs)
    return ms.response_figures(ms.impulse(b, a, 4000), FCLK)


def test_identified_known_answer(written_ladder):
    figures = identified_figures(*short_record(written_ladder, offset=0.004))
    assert figures["gain_1k_db"] == pytest.approx(0.00, abs=0.01)
    assert figures["f3db_khz"] == pytest.approx(20.00, abs=0.02)
    assert figures["atten_100k_db"] == pytest.approx(53.9, abs=0.1)


def test_identification_stands_simulator_noise(written_ladder):
    # 1 uV on each sample put the equation-error fit alone 0.1 dB and 0.5% off
    output, inputs = short_record(written_ladder, offset=0.004)
    noisy = output + 1e-6 * np.random.default_rng(7).standard_normal(len(output))
    figures = identified_figures(noisy, inputs)
    assert figures["gain_1k_db"] == pytest.approx(0.00, abs=0.01)
    assert figures["f3db_khz"] == pytest.approx(20.00, abs=0.02)
    assert figures["atten_100k_db"] == pytest.approx(53.9, abs=0.2)


def test_identified_output_off_by_two(written_ladder):
    figures = identified_figures(*short_record(written_ladder, scale=0.5))
    assert figures["gain_1k_db"] == pytest.approx(-6.02, abs=0.02)


def test_identified_inverted_output_is_refused(written_ladder):
    with pytest.raises(ms.MeasureError, match="inverted"):
        identified_figures(*short_record(written_ladder, scale=-1.0))


def test_identification_refuses_a_record_of_another_order(written_ladder):
    output, inputs = short_record(written_ladder)
    bent = output + 0.05 * np.sin(0.9 * np.arange(len(output))) * (inputs > 0)
    with pytest.raises(ms.MeasureError, match="residual"):
        ms.identify(bent, inputs)


@pytest.mark.parametrize("length", [12, 39])
def test_identification_refuses_short_records(written_ladder, length):
    output, inputs = short_record(written_ladder, step_at=3, length=length)
    with pytest.raises(ms.MeasureError, match="too few"):
        ms.identify(output, inputs)


def test_identification_refuses_unequal_records(written_ladder):
    output, inputs = short_record(written_ladder)
    with pytest.raises(ms.MeasureError, match="length"):
        ms.identify(output, inputs[:-1])


def test_impulse_of_first_order_section():
    h = ms.impulse([0.0, 0.5], [1.0, -0.5], 5)
    assert h == pytest.approx([0.0, 0.5, 0.25, 0.125, 0.0625])


# ------------------------------------------------------------------------------
# Post script on a written record
# ------------------------------------------------------------------------------

def write_record(path, written_ladder, scale=1.0, step_period=31):
    """wrdata-style record: phi2-held output and the input, 1 MHz clock."""
    periods = 300
    y = np.concatenate([np.zeros(step_period), 0.4 * scale * lz.step_response(written_ladder, periods - step_period)])
    rows = []
    for n in range(periods):
        for frac in (0.05, 0.5, 0.55, 0.99):
            t = (n + frac) * 1e-6
            # the output moves in phi1 and is held in phi2
            held = y[n] if frac >= 0.5 else (y[n - 1] if n else 0.0)
            vin = 0.4 if (n + frac) > step_period - 0.25 else 0.0
            rows.append(f"{t:.9e} {held:.9e} {t:.9e} {vin:.9e}")
    path.write_text("\n".join(rows) + "\n")


def test_post_script_on_ideal_record(tmp_path, written_ladder):
    write_record(tmp_path / "response.txt", written_ladder)
    for method in ("identify", "difference"):
        result = response_post.figures(tmp_path / "response.txt", 20, 31, 290, 0.4, method)
        assert result["gain_1k_db"] == pytest.approx(0.0, abs=0.01)
        assert result["f3db_khz"] == pytest.approx(20.0, abs=0.02)


def test_post_script_short_window(tmp_path, written_ladder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_record(tmp_path / "response.txt", written_ladder, step_period=19)
    assert response_post.main([]) == 0
    write_record(tmp_path / "response.txt", written_ladder, scale=0.5, step_period=19)
    result = response_post.figures(tmp_path / "response.txt", 7, 19, 60, 0.4)
    assert result["gain_1k_db"] == pytest.approx(-6.02, abs=0.02)


def test_post_script_refuses_missing_and_garbled(tmp_path, written_ladder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert response_post.main([]) == 1
    write_record(tmp_path / "response.txt", written_ladder)
    text = (tmp_path / "response.txt").read_text().splitlines()
    text[500] = "1.0e-4 nan? 1.0e-4"
    (tmp_path / "response.txt").write_text("\n".join(text))
    assert response_post.main([]) == 1


# ------------------------------------------------------------------------------
# Spectrum and worst case
# ------------------------------------------------------------------------------

def tone(n=100, k=1, spurs=()):
    t = np.arange(n)
    x = np.sin(2 * np.pi * k * t / n)
    for bin_, dbc in spurs:
        x = x + 10 ** (-dbc / 20) * np.sin(2 * np.pi * bin_ * t / n + 0.3)
    return x


def test_sfdr_known_answer():
    value, spur = ms.sfdr_db(tone(spurs=[(3, 70.0)]), 1)
    assert value == pytest.approx(70.0, abs=0.01) and spur == 3


@pytest.mark.parametrize("spurs, expected", [([(2, 75.0), (3, 68.0)], (68.0, 3)),
                                             ([(2, 68.0), (3, 75.0)], (68.0, 2))])
def test_sfdr_takes_largest_spur_in_both_orders(spurs, expected):
    value, spur = ms.sfdr_db(tone(spurs=spurs), 1)
    assert value == pytest.approx(expected[0], abs=0.01) and spur == expected[1]


def test_sfdr_refuses_bad_record():
    with pytest.raises(ms.MeasureError):
        ms.sfdr_db([0.0, 1.0], 1)


def test_tone_gain_known_answer():
    # a 100 kHz tone 54 dB under a 0.8 V input, beside a larger 20 kHz mode
    record = 0.8 * 10 ** (-54 / 20) * tone(k=10) + 0.01 * tone(k=2) + 0.3
    assert ms.tone_gain_db(record, 10, 0.8) == pytest.approx(-54.0, abs=0.01)
    assert ms.tone_gain_db(record, 10, 0.4) == pytest.approx(-47.98, abs=0.01)


def test_tone_gain_refuses_bad_record():
    with pytest.raises(ms.MeasureError):
        ms.tone_gain_db([0.0, 1.0], 1, 0.8)
    with pytest.raises(ms.MeasureError):
        ms.tone_gain_db(tone(k=10), 10, 0.0)
    with pytest.raises(ms.MeasureError):
        ms.tone_gain_db(np.zeros(100), 10, 0.8)


@pytest.mark.parametrize("values, lowest, expected", [
    ({"a": 61.0, "b": 72.0}, True, ("a", 61.0)), ({"a": 72.0, "b": 61.0}, True, ("b", 61.0)),
    ({"a": 1.0, "b": -3.0}, False, ("a", 1.0)), ({"a": -3.0, "b": 1.0}, False, ("b", 1.0))])
def test_worst_in_both_orders(values, lowest, expected):
    assert ms.worst(values, lowest) == expected


def test_post_script_compares_with_long_record(tmp_path, written_ladder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_record(tmp_path / "response.txt", written_ladder, step_period=19)
    assert response_post.main(["--long", "141"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["f3db_khz"]) == pytest.approx(20.0, abs=0.02)
    assert float(printed["f3db_khz_long"]) == pytest.approx(20.0, abs=0.02)
