"""Tests of the INL and DNL fit, the sweep readers and the printed linearity figures."""

import numpy as np
import pytest

from dash_steer.linearity import (EDGE_S, HOLD_S, SETTLE_LSB, SETTLE_WINDOW_S, endpoint_inl_dnl, print_figures,
                                  read_staircase, read_sweep, solver_faults, worst)

CODES = np.arange(256)
CLEAN_LOG = """
Circuit: * linearity: code staircase on the core
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Initial Transient Solution
No. of Data Rows : 6520
Note: Simulation executed from .control section
"""


def bowed(bow, count=256):
    codes = np.arange(count, dtype=float)
    return codes + 4 * bow * codes * (count - 1 - codes) / (count - 1) ** 2


def write_staircase(path, currents, tails=None, stop=None, codes=CODES, code_column="v(code)"):
    """Write a made-up transient staircase: each code settles to its current, and tails[k]
    (in A) is what code k still lacks SETTLE_WINDOW_S before the end of its step."""
    tails = np.zeros(len(currents)) if tails is None else tails
    rows = [(0.0, currents[0], codes[0])]
    for k, (current, code) in enumerate(zip(currents, codes)):
        start = k * HOLD_S
        rows += [(start + EDGE_S, current + 50 * tails[k] + 1e-4, code),
                 (start + HOLD_S / 2, current + 3 * tails[k], code),
                 (start + HOLD_S - SETTLE_WINDOW_S, current + tails[k], code),
                 (start + HOLD_S, current, code)]
    if stop is not None:
        rows = [row for row in rows if row[0] <= stop]
    lines = [f" time            i(vsense_p)     i(vsense_n)     {code_column}"]
    lines += [f" {time:.12e}  {current:.12e}  {2.56e-3 - current:.12e}  {code:.6e}" for time, current, code in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_sweep(path, currents, codes=CODES):
    lines = [" v-sweep         i(vsense_p)     i(vsense_n)"]
    lines += [f" {code:.8e}  {current:.8e}  {2.56e-3 - current:.8e}" for code, current in zip(codes, currents)]
    path.write_text("\n".join(lines) + "\n")
    return path


# bowed ramps


@pytest.mark.parametrize("bow", [0.6, -0.6, 0.05])
def test_bow_peaks_at_mid_scale(bow):
    inl, dnl = endpoint_inl_dnl(1e-5 * bowed(bow))
    index, value = worst(inl)
    assert index in (127, 128)
    assert value == pytest.approx(bow * 4 * 127 * 128 / 255**2, abs=1e-9)
    assert inl[0] == 0 and inl[255] == 0
    assert len(dnl) == 255

    # check the steepest DNL at both ends
    assert dnl[0] == pytest.approx(4 * bow * 254 / 255**2, abs=1e-12)
    assert dnl[-1] == pytest.approx(-4 * bow * 254 / 255**2, abs=1e-12)
    assert worst(dnl)[0] in (0, 254)


def test_bow_of_a_short_ramp():
    inl, dnl = endpoint_inl_dnl(bowed(0.3, count=16) + 7.0)
    assert worst(inl)[1] == pytest.approx(0.3 * 4 * 7 * 8 / 225, abs=1e-12)
    assert len(dnl) == 15


# major carry


@pytest.mark.parametrize("step", [0.25, -0.4])
def test_step_at_major_carry(step):
    currents = CODES + np.where(CODES >= 128, step, 0.0)
    inl, dnl = endpoint_inl_dnl(currents)
    index, value = worst(dnl)
    assert index == 127
    assert value == pytest.approx(254 * step / (255 + step), abs=1e-12)
    assert dnl[0] == pytest.approx(-step / (255 + step), abs=1e-12)
    assert np.sign(worst(inl)[1]) == -np.sign(step)


def test_ngspice_sweep_known_answer(cases):
    currents = read_sweep(cases / "sweep_bowed.txt")
    inl, dnl = endpoint_inl_dnl(currents)
    assert worst(inl) == (128, pytest.approx(0.4 * 4 * 128 * 127 / 65025 + 0.3, abs=1e-5))
    assert worst(dnl) == (128, pytest.approx(-2 * 1.6 / 65025 - 0.3, abs=1e-5))
    assert dnl[127] == pytest.approx(0.3, abs=1e-5)


# worst-code picks


@pytest.mark.parametrize(
    "values, expected",
    [
        ([0.1, 0.7, -0.2, -0.5, 0.0], (1, 0.7)),
        ([0.1, -0.5, 0.0, 0.7, -0.2], (3, 0.7)),
        ([0.1, -0.7, 0.2, 0.5, 0.0], (1, -0.7)),
        ([0.1, 0.5, 0.0, -0.7, 0.2], (3, -0.7)),
        ([0.0, 0.4, -0.4], (1, 0.4)),
        ([0.0, -0.4, 0.4], (1, -0.4)),
    ],
)
def test_worst_picks(values, expected):
    assert worst(values) == expected


def test_worst_of_nothing_raises():
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        worst([0.1, np.nan])


# sweeps that must fail


@pytest.mark.parametrize("count", [0, 3, 6, 255, 257])
def test_wrong_length_raises(count):
    with pytest.raises(ValueError, match="power of two"):
        endpoint_inl_dnl(np.arange(count, dtype=float))


@pytest.mark.parametrize(
    "currents",
    [
        -1e-5 * CODES,
        2.56e-3 - 1e-5 * CODES,
        np.zeros(256),
        np.full(256, 1e-9),
    ],
    ids=["negated", "complement", "dead", "stuck"],
)
def test_swapped_or_dead_output_raises(currents):
    with pytest.raises(ValueError, match="not positive"):
        endpoint_inl_dnl(currents)


def test_non_finite_raises():
    currents = 1e-5 * CODES
    currents[40] = np.inf
    with pytest.raises(ValueError, match="non-finite"):
        endpoint_inl_dnl(currents)


def test_good_sweep_file(tmp_path):
    path = write_sweep(tmp_path / "sweep.txt", 1e-5 * bowed(0.2))
    assert read_sweep(path) == pytest.approx(1e-5 * bowed(0.2), rel=1e-7)


@pytest.mark.parametrize(
    "keep",
    [
        CODES[:255],
        np.delete(CODES, 100),
        np.append(np.delete(CODES, 100), 256),
        np.insert(CODES[:255], 100, 99),
        np.concatenate((CODES[:100], [101, 100], CODES[102:])),
        CODES + 0.5,
        CODES * 0.5,
    ],
    ids=["truncated", "missing", "missing-padded", "duplicated", "reordered", "shifted", "half-step"],
)
def test_bad_sweep_scale_raises(tmp_path, keep):
    path = write_sweep(tmp_path / "sweep.txt", 1e-5 * keep, codes=keep)
    with pytest.raises(ValueError, match="sweep.txt"):
        read_sweep(path)


def test_garbled_sweep_raises(tmp_path, cases, edit_lines):
    def cut(lines):
        lines[60] = lines[60][:20]
        return lines

    path = edit_lines(cases / "sweep_bowed.txt", tmp_path / "sweep.txt", cut)
    with pytest.raises(ValueError, match="sweep.txt:61"):
        read_sweep(path)


# transient staircase


def test_staircase_known_answer(tmp_path):
    currents = 1e-5 * bowed(0.4) + np.where(CODES == 128, 3e-6, 0.0)
    tails = np.full(256, 2e-9)
    read, drift = read_staircase(write_staircase(tmp_path / "staircase.txt", currents, tails))
    assert read == pytest.approx(currents, abs=1e-15)
    inl, dnl = endpoint_inl_dnl(read)
    assert worst(inl) == (128, pytest.approx(0.4 * 4 * 128 * 127 / 65025 + 0.3, abs=1e-6))
    assert dnl[127] == pytest.approx(0.3, abs=1e-5)

    # a current still rising at the end of its step drifts upwards
    assert drift == pytest.approx(np.full(256, -2e-9 / 1e-5), rel=1e-6)


def test_staircase_drift_sign(tmp_path):
    tails = np.zeros(256)
    tails[77] = -0.003 * 1e-5
    tails[90] = 0.002 * 1e-5
    _, drift = read_staircase(write_staircase(tmp_path / "staircase.txt", 1e-5 * CODES, tails))
    assert worst(drift) == (77, pytest.approx(0.003, rel=1e-6))
    assert drift[90] == pytest.approx(-0.002, rel=1e-6)


@pytest.mark.parametrize("code, tail", [(77, 1.2), (0, -1.2), (255, 1.2)])
def test_unsettled_code_fails(tmp_path, code, tail):
    tails = np.zeros(256)
    tails[code] = tail * SETTLE_LSB * 1e-5
    path = write_staircase(tmp_path / "staircase.txt", 1e-5 * CODES, tails)
    with pytest.raises(ValueError, match=f"code {code} moves"):
        read_staircase(path)


@pytest.mark.parametrize("stop", [200.5 * HOLD_S, 256 * HOLD_S - 1e-9, 0.5 * HOLD_S])
def test_truncated_staircase_fails(tmp_path, stop):
    path = write_staircase(tmp_path / "staircase.txt", 1e-5 * CODES, stop=stop)
    with pytest.raises(ValueError, match=f"stops in the step of code {int(stop // HOLD_S)}"):
        read_staircase(path)


@pytest.mark.parametrize("codes, first", [
    (np.where(CODES == 100, 101, CODES), 100),
    (np.concatenate((CODES[:50], CODES[51:], [255])), 50),
    (CODES[::-1], 0),
], ids=["wrong-code", "skipped-code", "descending"])
def test_staircase_with_wrong_codes_fails(tmp_path, codes, first):
    path = write_staircase(tmp_path / "staircase.txt", 1e-5 * CODES, codes=codes)
    with pytest.raises(ValueError, match=f"code {first} reads"):
        read_staircase(path)


def test_staircase_of_10_bits(tmp_path):
    codes10 = np.arange(1024)
    currents = 2.5e-6 * codes10 + np.where(codes10 == 600, 1e-6, 0.0)
    path = write_staircase(tmp_path / "staircase10.txt", currents, codes=codes10, code_column="v(code10)")
    read, _ = read_staircase(path, code_column="v(code10)", codes=1024)
    assert read == pytest.approx(currents, abs=1e-15)
    assert endpoint_inl_dnl(read)[0][600] == pytest.approx(0.4, abs=1e-9)


def test_truncated_staircase_of_10_bits_fails(tmp_path):
    codes10 = np.arange(1024)
    path = write_staircase(tmp_path / "staircase10.txt", 2.5e-6 * codes10, stop=700.5 * HOLD_S, codes=codes10,
                           code_column="v(code10)")
    with pytest.raises(ValueError, match="stops in the step of code 700"):
        read_staircase(path, code_column="v(code10)", codes=1024)


def test_dc_sweep_is_no_staircase(cases):
    with pytest.raises(ValueError, match=r"no column v\(code\)"):
        read_staircase(cases / "sweep_bowed.txt")
    with pytest.raises(ValueError, match="scale is v-sweep"):
        read_staircase(cases / "sweep_bowed.txt", code_column="i(vsense_n)")


@pytest.mark.parametrize("currents", [-1e-5 * CODES, np.zeros(256)], ids=["negated", "dead"])
def test_staircase_with_swapped_or_dead_output_fails(tmp_path, currents):
    with pytest.raises(ValueError, match="not positive"):
        read_staircase(write_staircase(tmp_path / "staircase.txt", currents))


def test_garbled_staircase_fails(tmp_path, edit_lines):
    path = write_staircase(tmp_path / "good.txt", 1e-5 * CODES)

    def garble(lines):
        lines[300] = lines[300].replace("e-0", "e-#", 1)
        return lines

    edit_lines(path, tmp_path / "staircase.txt", garble)
    with pytest.raises(ValueError, match="staircase.txt:301: not a number"):
        read_staircase(tmp_path / "staircase.txt")


# simulator log


@pytest.mark.parametrize("line", [
    "Note: Transient op started",
    "Warning: Dynamic gmin stepping failed",
    "Warning: source stepping failed",
    "Note: Last gmin step failed",
    "doAnalyses: TRAN:  Timestep too small; time = 2.3e-06, timestep = 1.25e-20: trouble with node xcore.x",
    "DC solution failed -",
    "Error: no such vector i(vsense_p)",
])
def test_fallbacks_void_the_run(line):
    assert solver_faults(CLEAN_LOG + line + "\n") == [line.strip()]


def test_clean_log_passes():
    assert solver_faults(CLEAN_LOG) == []


# printed figures


@pytest.mark.parametrize("sign", [1, -1])
def test_printed_figures_known_answer(tmp_path, capsys, sign):
    currents = 1e-5 * bowed(0.4 * sign) + np.where(CODES == 128, 3e-6 * sign, 0.0)
    read, _ = read_staircase(write_staircase(tmp_path / "staircase.txt", currents))
    print_figures(read)
    text = capsys.readouterr().out
    figures = {}
    for line in text.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            figures[name] = float(number)
    assert figures == {"dnl_lsb": pytest.approx(0.3, abs=1e-3), "inl_lsb": pytest.approx(0.7, abs=1e-3)}
    assert f"{-0.3 * sign:+.4f} LSB from code 128 to 129" in text
    assert f"{0.7 * sign:+.4f} LSB at code 128" in text
