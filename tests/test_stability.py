# ------------------------------------------------------------------------------
# test_stability.py    measurement code of the stability bench
# ------------------------------------------------------------------------------
import numpy as np
import pytest

import stability as sb

NAMES = ("dm_vdrv", "dm_vlod", "dm_ilod", "cm_vdrv", "cm_vlod", "cm_ilod")
FREQ = np.logspace(3, 9, 241)


def two_pole(freq, gain, f1, f2):
    s = 1j * freq
    return gain / ((1 + s / f1) * (1 + s / f2))


def two_pole_margin(gain, f1, f2):
    """Closed-form unity-gain frequency and phase margin of two_pole."""
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2, 1 - gain ** 2
    fu = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return fu, 180 - np.degrees(np.arctan(fu / f1) + np.arctan(fu / f2))


def probe(loop, zo, zl, injected=sb.INJECTED):
    """Probe readings of a driver -loop*vload behind zo, loaded by zl."""
    vlod = injected / (1 + loop + zo / zl)
    vdrv = vlod - injected
    node = injected / ((1 + loop) / zo + 1 / zl)
    return vdrv, vlod, node / zl


def write_wrdata(path, freq, vectors, names=NAMES):
    header = "frequency".ljust(16) + "".join(n.ljust(16) * 2 for n in names)
    rows = []
    for k, f in enumerate(freq):
        row = [f]
        for n in names:
            row += [vectors[n][k].real, vectors[n][k].imag]
        rows.append(" ".join(f"{x: .8e}" for x in row))
    path.write_text(" " + header + "\n" + "\n".join(rows) + "\n")


def case_file(tmp_path, dm_loop, cm_loop, zo=2e3, zl=5e4, name="case.txt"):
    vectors = {}
    for mode, loop in (("dm", dm_loop), ("cm", cm_loop)):
        g = loop * (zo + zl) / zl
        vectors[f"{mode}_vdrv"], vectors[f"{mode}_vlod"], vectors[f"{mode}_ilod"] = \
            probe(g, zo, zl)
    path = tmp_path / name
    write_wrdata(path, FREQ, vectors)
    return path


# ------------------------------------------------------------------------------
# Known loops
# ------------------------------------------------------------------------------

def test_two_pole_margin_through_file(tmp_path):
    dm = two_pole(FREQ, 3e3, 5e3, 40e6)
    cm = two_pole(FREQ, 1e3, 8e3, 6e6)
    figures = sb.case_figures(case_file(tmp_path, dm, cm))
    for mode, args in (("dm", (3e3, 5e3, 40e6)), ("cm", (1e3, 8e3, 6e6))):
        fu, pm = two_pole_margin(*args)
        assert figures[mode][0] == pytest.approx(fu, rel=0.01)
        assert figures[mode][1] == pytest.approx(pm, abs=0.2)


def test_margins_are_far_apart():
    # the two cases above must not pass by landing on the same number
    assert two_pole_margin(3e3, 5e3, 40e6)[1] > 70
    assert two_pole_margin(1e3, 8e3, 6e6)[1] < 50


def test_tian_undoes_loading():
    zo = 3e3 / (1 + 1j * FREQ / 80e6)
    zl = 1 / (1 / 2e4 + 1j * 2 * np.pi * FREQ * 1e-12)
    g = two_pole(FREQ, 2e3, 1e4, 50e6)
    gain = sb.tian_loop_gain(*probe(g, zo, zl))
    assert np.allclose(gain, g * zl / (zo + zl), rtol=1e-9)


def test_voltage_injection_alone_is_off():
    # a loaded driver makes -vdrv/vlod read high, which Tian's step removes
    g = two_pole(FREQ, 3e3, 5e3, 40e6)
    vdrv, vlod, _ = probe(g, 2e4, 2e4)
    fu_v, _ = sb.phase_margin(FREQ, -vdrv / vlod)
    fu, _ = two_pole_margin(3e3 / 2, 5e3, 40e6)
    assert fu_v > 1.3 * fu


def resonant(freq):
    s = 1j * freq / 200e6
    return two_pole(freq, 1e3, 1e4, 1e9) * (1 + 8 * s / (1 + s / 20 + s * s))


def test_worst_crossing_is_taken():
    # a resonant peak past the first crossing makes a second, worse one
    fine = np.logspace(3, 9, 200001)
    magnitude = np.abs(resonant(fine))
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    assert falls.size == 2
    s = 1j * fine[falls]
    phase = (np.angle(1 + 8 * (s / 200e6) / (1 + s / 4e9 + (s / 200e6) ** 2))
             - np.arctan(fine[falls] / 1e4) - np.arctan(fine[falls] / 1e9))
    margins = 180 + np.degrees(phase)
    assert margins[1] < margins[0] - 30
    fu, pm = sb.phase_margin(FREQ, resonant(FREQ))
    assert fu == pytest.approx(fine[falls[1]], rel=0.01)
    assert pm == pytest.approx(margins[1], abs=1.0)


def test_no_crossing_fails():
    with pytest.raises(sb.BenchError, match="no unity-gain crossing"):
        sb.phase_margin(FREQ, two_pole(FREQ, 0.5, 1e3, 1e8))
    with pytest.raises(sb.BenchError, match="no unity-gain crossing"):
        sb.phase_margin(FREQ, np.full(FREQ.size, 1e3 + 0j))


def test_no_crossing_in_file_names_loop(tmp_path):
    dm = two_pole(FREQ, 3e3, 5e3, 40e6)
    cm = two_pole(FREQ, 0.5, 8e3, 6e6)
    with pytest.raises(sb.BenchError, match="cm loop: no unity-gain crossing"):
        sb.case_figures(case_file(tmp_path, dm, cm))


# ------------------------------------------------------------------------------
# Worst case
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("margins", [
    {"int1_transfer": 72.0, "int2_hold": 58.5},
    {"int2_hold": 58.5, "int1_transfer": 72.0},
])
def test_worst_of_two_in_either_order(margins):
    assert sb.worst(margins) == ("int2_hold", 58.5)


def test_worst_of_files_in_either_order(tmp_path):
    low = case_file(tmp_path, two_pole(FREQ, 1e3, 8e3, 6e6),
                    two_pole(FREQ, 3e3, 5e3, 40e6), name="low.txt")
    high = case_file(tmp_path, two_pole(FREQ, 3e3, 5e3, 40e6),
                     two_pole(FREQ, 1e3, 8e3, 6e6), name="high.txt")
    for order in ((low, high), (high, low)):
        figures = {p.stem: sb.case_figures(p) for p in order}
        dm = sb.worst({k: v["dm"][1] for k, v in figures.items()})
        cm = sb.worst({k: v["cm"][1] for k, v in figures.items()})
        assert dm[0] == "low" and cm[0] == "high"
        assert dm[1] == pytest.approx(two_pole_margin(1e3, 8e3, 6e6)[1], abs=0.2)
        assert cm[1] == dm[1]


def test_worst_of_nothing_fails():
    with pytest.raises(sb.BenchError):
        sb.worst({})


# ------------------------------------------------------------------------------
# Bad ngspice output
# ------------------------------------------------------------------------------

@pytest.fixture
def good_file(tmp_path):
    return case_file(tmp_path, two_pole(FREQ, 3e3, 5e3, 40e6), two_pole(FREQ, 1e3, 8e3, 6e6))


def test_missing_file_fails(tmp_path):
    with pytest.raises(sb.BenchError, match="missing"):
        sb.case_figures(tmp_path / "integ1_hold.txt")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(sb.BenchError, match="points"):
        sb.read_probe(path)


def test_truncated_file_fails(good_file):
    lines = good_file.read_text().splitlines()
    good_file.write_text("\n".join(lines[:10]) + "\n")
    with pytest.raises(sb.BenchError, match="points"):
        sb.read_probe(good_file)


def test_short_row_fails(good_file):
    lines = good_file.read_text().splitlines()
    lines[50] = " ".join(lines[50].split()[:-3])
    good_file.write_text("\n".join(lines) + "\n")
    with pytest.raises(sb.BenchError, match="unequal"):
        sb.read_probe(good_file)


def test_text_in_data_fails(good_file):
    lines = good_file.read_text().splitlines()
    lines[80] = lines[80].replace("e", "x", 3)
    good_file.write_text("\n".join(lines) + "\n")
    with pytest.raises(sb.BenchError, match="not numbers"):
        sb.read_probe(good_file)


def test_nan_fails(good_file):
    lines = good_file.read_text().splitlines()
    fields = lines[120].split()
    fields[3] = "nan"
    lines[120] = " ".join(fields)
    good_file.write_text("\n".join(lines) + "\n")
    with pytest.raises(sb.BenchError, match="not finite"):
        sb.read_probe(good_file)


def test_wrong_vectors_fail(tmp_path, good_file):
    _, vectors = sb.read_probe(good_file)
    renamed = dict(vectors, dm_vout=vectors["dm_vlod"])
    names = ("dm_vdrv", "dm_vout", "dm_ilod", "cm_vdrv", "cm_vlod", "cm_ilod")
    path = tmp_path / "renamed.txt"
    write_wrdata(path, FREQ, renamed, names)
    with pytest.raises(sb.BenchError, match="header"):
        sb.read_probe(path)


def test_falling_frequency_fails(tmp_path, good_file):
    _, vectors = sb.read_probe(good_file)
    path = tmp_path / "reversed.txt"
    write_wrdata(path, FREQ[::-1], {k: v[::-1] for k, v in vectors.items()})
    with pytest.raises(sb.BenchError, match="does not rise"):
        sb.read_probe(path)


def test_error_in_log_fails(tmp_path):
    path = tmp_path / "case.log"
    path.write_text("dc_ocm_v = 1.65\nError: no such vector x9p\n")
    with pytest.raises(sb.BenchError, match="no such vector"):
        sb.check_log(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(sb.BenchError, match="missing"):
        sb.check_log(tmp_path / "case.log")


def test_unsubstituted_echo_fails(tmp_path):
    path = tmp_path / "case.log"
    path.write_text("dc_ocm_v = $&dc_ocm\n")
    with pytest.raises(sb.BenchError, match="dc_ocm_v"):
        sb.check_log(path)


def test_missing_operating_point_fails():
    with pytest.raises(sb.BenchError, match="lacks"):
        sb.check_operating_point("integ1_hold", {"dc_ocm_v": 1.65}, 3.3)


def test_wrong_phase_fails():
    dc = {"dc_ocm_v": 1.65, "dc_vod_v": 0.0, "dc_cmc_v": 0.85, "dc_vcm_v": 1.65,
          "dc_on_v": 0.0, "dc_off_v": 3.3, "dc_iamp_a": 70e-6}
    with pytest.raises(sb.BenchError, match="phase"):
        sb.check_operating_point("integ1_hold", dc, 3.3)


# ------------------------------------------------------------------------------
# Open levels
# ------------------------------------------------------------------------------

def test_open_stage_drops_only_the_amplifier(tmp_path):
    pins = sb.subckt(sb.SPICE / "ota.spice", "ota")["pins"]
    opened, integrators = sb.open_levels(pins)
    path = tmp_path / "open_levels.spice"
    path.write_text(opened)
    cells = sb.read_subckts(path)
    stage = sb.subckt(sb.SPICE / "stage.spice", "stage")
    assert cells["stage_open"]["pins"] == stage["pins"] + ["cmc"]
    assert len(cells["stage_open"]["body"]) == len(stage["body"]) - 1
    assert not sb.find_instances(cells["stage_open"]["body"], "ota")
    for name, info in integrators.items():
        assert set(info["extra"]) == {"gp", "gn", "cmc"}
        assert info["amp"][pins.index("outp")] == "op"
        assert len(sb.find_instances(cells[f"{name}_open"]["body"], "stage_open")) == 1
