"""Tests of the calibration bench's readers of its own record."""

import numpy as np
import pytest

import calibration as bench

VDDD = 1.2


def grid(stop=1e-6, step=1e-9):
    return np.arange(0, stop + step / 2, step)


def record(time, codes, moves=None):
    """Return a record of the trim lines of each group in codes, held from time 0."""
    table = {"time": time}
    for group, code in codes.items():
        for bit in range(6):
            table[f"v(xdut.trim_{group}_{bit})"] = np.full_like(time, VDDD * (code >> bit & 1))
    for group, bit, when in moves or []:
        name = f"v(xdut.trim_{group}_{bit})"
        table[name] = np.where(time > when, VDDD - table[name], table[name])
    return table


# crossings


def test_rise_known_answer():
    time = grid()
    values = np.interp(time, [0, 0.3e-6, 0.301e-6, 1e-6], [0, 0, VDDD, VDDD])
    assert bench.crossing(time, values, VDDD / 2, 0.0) == pytest.approx(0.3005e-6, abs=1e-12)


def test_rise_before_the_start_is_skipped():
    time = grid()
    values = np.where((time > 0.2e-6) & (time < 0.4e-6), VDDD, 0.0) + np.where(time > 0.7e-6, VDDD, 0.0)
    assert bench.crossing(time, values, VDDD / 2, 0.5e-6) == pytest.approx(0.7005e-6, abs=1e-9)


def test_fall_is_not_a_rise():
    time = grid()
    values = np.where(time < 0.5e-6, VDDD, 0.0)
    with pytest.raises(ValueError, match="no rise"):
        bench.crossing(time, values, VDDD / 2, 0.0)


# held codes


@pytest.mark.parametrize("code", [0, 1, 36, 45, 63])
def test_held_code_known_answer(code):
    time = grid()
    assert bench.held_code(record(time, {"t0": code}), "t0", VDDD, 0.5e-6) == code


def test_codes_of_two_groups_are_read_apart():
    time = grid()
    table = record(time, {"b2": 20, "b3": 41})
    assert (bench.held_code(table, "b2", VDDD, 0.1e-6), bench.held_code(table, "b3", VDDD, 0.1e-6)) == (20, 41)


def test_move_before_the_start_is_ignored():
    time = grid()
    table = record(time, {"t0": 36}, moves=[("t0", 0, 0.2e-6)])
    assert bench.held_code(table, "t0", VDDD, 0.5e-6) == 37


def test_move_after_the_start_fails():
    time = grid()
    with pytest.raises(ValueError, match="moves"):
        bench.held_code(record(time, {"t0": 36}, moves=[("t0", 4, 0.8e-6)]), "t0", VDDD, 0.5e-6)


def test_start_after_the_record_fails():
    time = grid()
    with pytest.raises(ValueError, match="no sample"):
        bench.held_code(record(time, {"t0": 36}), "t0", VDDD, 2e-6)


def test_missing_line_fails():
    time = grid()
    table = record(time, {"t0": 36})
    del table["v(xdut.trim_t0_3)"]
    with pytest.raises(KeyError):
        bench.held_code(table, "t0", VDDD, 0.5e-6)


# time reversals of the Icarus shim


def test_time_reversals_known_answer():
    lines = ["Error: time reversal (2.549999e-06->2.548034921e-06) in Icarus Shim VPI!",
             "Error: time reversal (1.0e-06->9.99e-07) in Icarus Shim VPI!"]
    assert bench.time_reversals(lines) == pytest.approx([1.964079e-09, 1e-09], rel=1e-6)


def test_no_time_reversal():
    assert bench.time_reversals([]) == []


def test_garbled_time_reversal_fails():
    with pytest.raises(ValueError, match="not a time reversal"):
        bench.time_reversals(["Error: time reversal (2.5e-06) in Icarus Shim VPI!"])
