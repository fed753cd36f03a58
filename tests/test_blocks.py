# ------------------------------------------------------------------------------
# test_blocks.py    fits and parsing of the model's block runs
# ------------------------------------------------------------------------------
import numpy as np
import pytest

import blocks
import measure as ms


def integrator_record(stage, k, a=1.0, settle=0.0, vdd=3.3, offset=2e-4, periods=21):
    """Output and branch inputs of one integrator as the block deck drives them.

    Inputs change 0.7 us into a period (phase-2 stages 0.5 us later) and are
    sampled once; the output steps at the end of each transfer, short of its
    final value by settle, and reaches it at the end of the hold phase.
    """
    shift = 0.0 if blocks.STAGES[stage]["phase"] == 1 else 0.5
    time = np.arange(0, periods * 1e-6, 5e-9)
    names = blocks.STAGES[stage]["inputs"]
    pulses = {names[0]: [(5, 1), (8, -1)]}
    if len(names) > 1:
        pulses[names[1]] = [(11, 1), (14, -1)]
    inputs = []
    for name in ["a", "b"]:
        u = np.zeros_like(time)
        source = names[0] if name == "a" else (names[1] if len(names) > 1 else None)
        for start, sign in pulses.get(source, []):
            u[(time >= (start + 0.7 + shift) * 1e-6) & (time < (start + 1.7 + shift) * 1e-6)] = sign * blocks.VSTEP
        inputs.append(u)
    held = [offset]
    output = np.full_like(time, offset)
    for n in range(4, periods):
        sampled = {m: np.interp((n + 0.505 + shift) * 1e-6, time, u) for m, u in zip(names, inputs)}
        drive = sum(k[m] * sampled[m] for m in names) + (k["vref"] * -vdd if n == blocks.REF_PERIOD else 0.0)
        final = a * held[-1] + drive + offset * (1 - a)
        transfer_end = (n + 1.0 + shift) * 1e-6
        output[(time >= (n + 0.55 + shift) * 1e-6) & (time < transfer_end)] = final - settle * (final - held[-1])
        output[time >= transfer_end] = final
        held.append(final)
    return time, output, inputs


@pytest.mark.parametrize("stage,k,a", [
    ("integ2", {"integ1": 0.0916, "integ3": -0.0534, "vref": 0.0534}, 1.0),
    ("integ1", {"vin": 0.1754, "integ2": -0.1228, "vref": 0.1228}, 0.842),
    ("integ4", {"integ3": 0.186, "vref": 0.163}, 0.837),
])
def test_transfer_fit_known_answer(stage, k, a):
    time, output, inputs = integrator_record(stage, k, a=a, settle=1e-3)
    fit = blocks.transfer_fit(time, output, inputs, stage, 3.3)
    for name, value in k.items():
        assert fit[name] == pytest.approx(value, rel=1e-4)
    assert fit["a"] == pytest.approx(a, abs=1e-5)
    assert fit["settle_transfer"] == pytest.approx(1e-3, rel=0.02)


def test_transfer_fit_sees_sign_and_factor_two():
    k = {"integ1": 0.0916, "integ3": -0.0534, "vref": 0.0534}
    doubled = {"integ1": 0.1832, "integ3": 0.0534, "vref": 0.0534}
    fit = blocks.transfer_fit(*integrator_record("integ2", doubled), "integ2", 3.3)
    assert fit["integ1"] == pytest.approx(2 * k["integ1"], rel=1e-4)
    assert fit["integ3"] == pytest.approx(-k["integ3"], rel=1e-4)


def test_transfer_fit_refuses_dead_branch_and_flat_record():
    time, output, inputs = integrator_record("integ2", {"integ1": 0.0916, "integ3": 0.0, "vref": 0.0534})
    with pytest.raises(blocks.BenchError, match="branch from integ3 transfers nothing"):
        blocks.transfer_fit(time, output, inputs, "integ2", 3.3)
    with pytest.raises(blocks.BenchError, match="moved only"):
        blocks.transfer_fit(time, np.zeros_like(time), inputs, "integ2", 3.3)


def test_transfer_fit_refuses_record_off_the_recursion():
    time, output, inputs = integrator_record("integ3", {"integ2": 0.0818, "integ4": -0.0636, "vref": 0.0636})
    output[time > 12.4e-6] += 0.01 * np.sin(time[time > 12.4e-6] * 3e5)
    with pytest.raises(blocks.BenchError, match="fit residual"):
        blocks.transfer_fit(time, output, inputs, "integ3", 3.3)


def test_block_parser_known_missing_and_garbled():
    text = "noise\n@begin ota\nota_gain = 8793.84\nocm_v = 1.653115e+00\n@end ota\n"
    assert blocks.block(text, "ota") == {"ota_gain": 8793.84, "ocm_v": 1.653115}
    with pytest.raises(blocks.BenchError, match="no ota block"):
        blocks.block("ota_gain = 1\n", "ota")
    with pytest.raises(blocks.BenchError, match="unparsed line"):
        blocks.block("@begin ota\nota_gain = nan-ish\n@end ota\n", "ota")


def test_inline_writes_out_project_includes(tmp_path):
    text = blocks.inline(blocks.ROOT / "benches" / "selftest.sp")
    assert ".include benches/" not in text
    assert ".subckt tapir_ladder " in text and "pulse(0 1 {tsup/4}" in text
