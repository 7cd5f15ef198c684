"""Tests of the function error, the code sequence and the function post script."""

import subprocess

import numpy as np
import pytest

import function_codes
from dash_steer.function import function_error, settled_levels
from dash_steer.waveform import read_table
from function_codes import BITS, CODES, FIRST_EDGE, FULL_SCALE, LATENCY, PERIOD, T_START, T_STOP

LSB = 2.5e-6
FULLSCALE = FULL_SCALE * LSB


def dac_record(level=lambda code: code * LSB, latency=LATENCY, stop=T_STOP, step=0.5e-9, rise=3e-9):
    """Return time and current of a DAC that shows each code latency edges late."""
    corners, values = [0.0], [level(0)]
    for index, code in enumerate(CODES):
        applied = T_START + index * PERIOD
        first = int(round((applied - FIRST_EDGE) / PERIOD + 0.5))
        edge = FIRST_EDGE + (first + latency - 1) * PERIOD
        corners += [edge + 1e-9, edge + 1e-9 + rise]
        values += [values[-1], level(code)]
    corners.append(max(stop, corners[-1] + step))
    values.append(values[-1])

    # merge the corners into the grid at 1 ps resolution
    time = np.unique(np.round(np.concatenate((np.arange(0, stop, step), corners)) * 1e12)) / 1e12
    return time, np.interp(time, corners, values)


def levels_of(time, current, latency=LATENCY):
    return settled_levels(time, current, CODES, T_START, PERIOD, FIRST_EDGE, latency)


def write_function(path, time, current, reference):
    lines = [" time            i(vsense_p)"]
    lines += [f" {t:.8e}  {i:.8e}" for t, i in zip(time, current)]
    path.write_text("\n".join(lines) + "\n")
    (path.parent / "reference.txt").write_text(f" vdda reference_p reference_n\n 3.3 {reference:.10e} 1e-05\n")


# error of synthetic records


def test_perfect_record():
    levels = levels_of(*dac_record())
    assert levels == pytest.approx(np.array(CODES) * LSB, abs=1e-15)
    error, details = function_error(levels, CODES, FULLSCALE, top=FULL_SCALE)
    assert error == pytest.approx(0, abs=1e-9)
    assert details["lsb"] == pytest.approx(LSB)


@pytest.mark.parametrize("offset", [1.5, -1.5])
def test_one_code_off(offset):
    record = dac_record(lambda code: (code + (offset if code == 320 else 0)) * LSB)
    error, details = function_error(levels_of(*record), CODES, FULLSCALE, top=FULL_SCALE)
    assert error == pytest.approx(1.5, abs=1e-6)
    assert details["errors"][CODES.index(320)] == pytest.approx(offset, abs=1e-6)


def test_gain_error_counts_once():
    record = dac_record(lambda code: code * 0.999 * LSB)
    error, _ = function_error(levels_of(*record), CODES, 0.999 * FULLSCALE, top=FULL_SCALE)
    assert error == pytest.approx(0, abs=1e-6)


def test_low_full_scale_fails_level_check():
    record = dac_record(lambda code: code * 0.98 * LSB)
    error, details = function_error(levels_of(*record), CODES, FULLSCALE, top=FULL_SCALE)
    assert np.max(np.abs(details["errors"])) == pytest.approx(0, abs=1e-6)
    assert details["fullscale_error"] == pytest.approx(-0.02 * 1023 / 0.98, abs=1e-6)
    assert error == pytest.approx(0.02 * 1023 / 0.98, abs=1e-6)


def test_offset_fails_level_check():
    record = dac_record(lambda code: (code + 1.2) * LSB)
    error, details = function_error(levels_of(*record), CODES, FULLSCALE + 1.2 * LSB, top=FULL_SCALE)
    assert details["zero_error"] == pytest.approx(1.2, abs=1e-6)
    assert error == pytest.approx(1.2, abs=1e-6)


@pytest.mark.parametrize(
    "level",
    [lambda code: 2.56e-3 - code * LSB, lambda code: -code * LSB, lambda code: 0.0],
    ids=["complement", "negated", "dead"],
)
def test_inverted_polarity_raises(level):
    with pytest.raises(ValueError, match="inverted polarity"):
        function_error(levels_of(*dac_record(level)), CODES, FULLSCALE, top=FULL_SCALE)


def test_short_record_raises():
    time, current = dac_record()
    keep = time < T_STOP - 2 * PERIOD
    with pytest.raises(ValueError, match="misses the window"):
        levels_of(time[keep], current[keep])


@pytest.mark.parametrize("latency", [LATENCY - 1, LATENCY + 1])
def test_wrong_latency_gives_large_error(latency):
    time, current = dac_record(stop=T_STOP + 2 * PERIOD)
    levels = levels_of(time, current, latency)
    assert np.max(np.abs(levels - np.array(CODES) * LSB)) > 100 * LSB

    # a shifted code 0 or 1023 can also turn the line over
    try:
        error, _ = function_error(levels, CODES, FULLSCALE, top=FULL_SCALE)
    except ValueError as failure:
        assert "inverted polarity" in str(failure)
    else:
        assert error > 50


def test_window_opens_10_ns_after_the_edge():
    settled = function_error(levels_of(*dac_record(rise=8.5e-9)), CODES, FULLSCALE, top=FULL_SCALE)[0]
    assert settled == pytest.approx(0, abs=1e-6)
    assert function_error(levels_of(*dac_record(rise=12e-9)), CODES, FULLSCALE, top=FULL_SCALE)[0] > 0.1


def test_sequence_needs_both_ends():
    with pytest.raises(ValueError, match="codes 0 and 1023"):
        function_error([0.0, 1e-5, 2e-5], [0, 1, 2], FULLSCALE, top=FULL_SCALE)

    # an 8-bit sequence cannot be judged at 10 bits
    with pytest.raises(ValueError, match="codes 0 and 1023"):
        function_error([0.0, 1e-5, 2.55e-3], [0, 1, 255], FULLSCALE, top=FULL_SCALE)


# code sequence and stimulus


def test_sequence_covers_the_converter():
    pairs = set(zip(CODES, CODES[1:]))
    assert BITS == 10 and FULL_SCALE == 2**BITS - 1
    assert {0, 1023} <= set(CODES) and all(0 <= code <= 1023 for code in CODES)

    # sub-LSB, binary and segment carries on the way up
    assert {(1, 2), (3, 4)} <= pairs
    assert {(7, 8), (15, 16), (31, 32), (63, 64)} <= pairs
    assert {(64 * k - 1, 64 * k) for k in range(1, 16)} <= pairs

    # major carry both ways, full-scale steps and the 8-bit steps at 10 bits
    assert {(511, 512), (512, 511), (0, 1023), (1023, 0)} <= pairs
    assert {(1020, 0), (0, 1020), (680, 1016), (1016, 340)} <= pairs
    assert all(a != b for a, b in pairs)


@pytest.mark.parametrize("delay", sorted(function_codes.STIMULUS))
def test_stimulus_is_current(delay):
    text = function_codes.STIMULUS[delay].read_text()
    assert text == function_codes.stimulus_text(delay), "rerun python3 benches/function_codes.py"
    assert text.startswith("* ") and "generated by benches/function_codes.py" in text.splitlines()[0]


@pytest.mark.parametrize("delay", sorted(function_codes.STIMULUS))
def test_stimulus_drives_the_codes(tmp_path, delay):
    deck = tmp_path / "stimulus.cir"
    probes = " ".join(f"v(code{bit})" for bit in range(BITS))
    deck.write_text(
        "* Code lines of the function stimulus\n"
        ".param vddd=1.2\n"
        f".include {function_codes.STIMULUS[delay]}\n"
        + "".join(f"rload{bit} code{bit} 0 1meg\n" for bit in range(BITS))
        + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
        f"tran 1n {(delay + T_STOP) * 1e9:.0f}n\n"
        f"wrdata {tmp_path / 'lines.txt'} {probes}\n"
        ".endc\n.end\n"
    )
    print(f"running ngspice on {deck}")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr

    table = read_table(tmp_path / "lines.txt", [f"v(code{bit})" for bit in range(BITS)])

    def code_at(instant):
        bits = [np.interp(instant, table["time"], table[f"v(code{bit})"]) > 0.6 for bit in range(BITS)]
        return sum(bit << index for index, bit in enumerate(bits))

    start = delay + T_START
    assert code_at(0.5 * start) == 0
    assert code_at(start - 1e-9) == 0
    for index, code in enumerate(CODES):
        applied = start + index * PERIOD
        assert code_at(applied + 0.2e-9) == code, f"code {index} at {applied:g} s"
        assert code_at(applied + PERIOD - 0.1e-9) == code


# post script


def test_case_matches_the_sequence(cases):
    line = (cases / "function_case.cir").read_text().splitlines()[1]
    assert line == "* codes: " + " ".join(map(str, CODES)), "rerun python3 tests/cases/function_case.py"


def test_post_known_answer(tmp_path, cases, run_post):
    (tmp_path / "function.txt").write_bytes((cases / "function_case.txt").read_bytes())
    (tmp_path / "reference.txt").write_bytes((cases / "reference_fullscale.txt").read_bytes())
    result = run_post("function_post.py", tmp_path)
    assert result.returncode == 0
    assert result.figures == {"max_error10_lsb": pytest.approx(0.7, abs=1e-3),
                              "max_error_lsb": pytest.approx(0.7 / 4, abs=1e-3)}
    assert "+0.7000 LSB10 at code 64" in result.stdout


def test_post_reports_level_error(tmp_path, run_post):
    time, current = dac_record(lambda code: code * 0.98 * LSB)
    write_function(tmp_path / "function.txt", time, current, FULLSCALE)
    result = run_post("function_post.py", tmp_path)
    assert result.returncode == 0
    assert result.figures["max_error10_lsb"] == pytest.approx(0.02 * 1023 / 0.98, abs=1e-3)
    assert result.figures["max_error_lsb"] == pytest.approx(0.02 * 1023 / 0.98 / 4, abs=1e-3)
    assert "level of code 1023" in result.stdout


def test_post_fails_on_inverted_polarity(tmp_path, run_post):
    time, current = dac_record(lambda code: 2.56e-3 - code * LSB)
    write_function(tmp_path / "function.txt", time, current, FULLSCALE)
    result = run_post("function_post.py", tmp_path)
    assert result.returncode != 0
    assert not result.figures


def test_post_fails_without_record(tmp_path, cases, run_post):
    (tmp_path / "reference.txt").write_bytes((cases / "reference_fullscale.txt").read_bytes())
    result = run_post("function_post.py", tmp_path)
    assert result.returncode != 0
    assert "function.txt" in result.stderr
    assert not result.figures


def test_post_fails_on_garbled_record(tmp_path, cases, run_post, edit_lines):
    def garble(lines):
        lines[300] = lines[300].replace("e-0", "e-0-", 1)
        return lines

    edit_lines(cases / "function_case.txt", tmp_path / "function.txt", garble)
    (tmp_path / "reference.txt").write_bytes((cases / "reference_fullscale.txt").read_bytes())
    result = run_post("function_post.py", tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert not result.figures


def test_post_fails_on_short_record(tmp_path, cases, run_post, edit_lines):
    edit_lines(cases / "function_case.txt", tmp_path / "function.txt", lambda lines: lines[:-40])
    (tmp_path / "reference.txt").write_bytes((cases / "reference_fullscale.txt").read_bytes())
    result = run_post("function_post.py", tmp_path)
    assert result.returncode != 0
    assert "misses the window" in result.stderr


def test_post_reads_the_cosim_record_later(tmp_path, run_post):
    time, current = dac_record(lambda code: code * 0.98 * LSB)
    write_function(tmp_path / "function.txt", np.concatenate(([0.0], time + function_codes.COSIM_DELAY)),
                   np.concatenate(([0.0], current)), FULLSCALE)
    result = run_post("function_post.py", tmp_path, "--cosim")
    assert result.returncode == 0
    assert result.figures["max_error10_lsb"] == pytest.approx(0.02 * 1023 / 0.98, abs=1e-3)


def test_post_without_the_cosim_flag_reads_the_wrong_windows(tmp_path, run_post):
    time, current = dac_record()
    write_function(tmp_path / "function.txt", np.concatenate(([0.0], time + function_codes.COSIM_DELAY)),
                   np.concatenate(([0.0], current)), FULLSCALE)
    result = run_post("function_post.py", tmp_path)
    assert result.returncode != 0
    assert not result.figures
