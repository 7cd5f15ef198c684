"""Tests of the glitch impulse and the glitch post script."""

import math

import numpy as np
import pytest

from dash_steer.glitch import major_carry, step_impulse, worst_impulse

STEP = 8e-3
LOW = -STEP
SAMPLE = 2e-12
FIRST_MARK = 30e-9
SECOND_MARK = 60e-9
STOP = 100e-9
DELAY = 1.3e-9
TAU = 0.2e-9


def grid(stop=STOP):
    return np.arange(0, stop + SAMPLE / 2, SAMPLE)


def triangle(time, start, width, area):
    """Return a triangular pulse of the given base width and area."""
    height = 2 * area / width
    return np.interp(time, [start, start + width / 2, start + width], [0, height, 0], left=0, right=0)


def first_order(time, start, tau):
    """Return a unit step at start seen through a single pole."""
    return 1 - np.exp(-np.clip(time - start, 0, None) / tau)


def ramp(time, start, rise=50e-12):
    return np.clip((time - start) / rise, 0, 1)


def record(first_area=0.0, second_area=0.0, tau=0.0, stop=STOP, delay=DELAY):
    """Return (time, outp, outn, line) of code 127, 128 and 127 with glitches of known area.

    Each glitch is a triangle 0.4 ns wide that starts 0.5 ns after its step, past
    the half-way crossing of the step, so it leaves that crossing where it was.
    """
    time = grid(stop)
    shape = (lambda start: first_order(time, start, tau)) if tau else (lambda start: ramp(time, start))
    differential = LOW + STEP * shape(FIRST_MARK + delay) - STEP * shape(SECOND_MARK + delay)
    differential += triangle(time, FIRST_MARK + delay + 0.5e-9, 0.4e-9, first_area)
    differential += triangle(time, SECOND_MARK + delay + 0.5e-9, 0.4e-9, second_area)
    line = 1.2 * (ramp(time, FIRST_MARK - 50e-12, 100e-12) - ramp(time, SECOND_MARK - 50e-12, 100e-12))
    outp = 2.79 - differential / 2
    outn = 2.79 + differential / 2
    return time, outp, outn, line


def write_record(path, time, outp, outn, line):
    rows = [" time              v(ioutp)          v(ioutn)          v(xdut.seg7)"]
    rows += [f" {t:.10e}  {p:.10e}  {n:.10e}  {s:.10e}" for t, p, n, s in zip(time, outp, outn, line)]
    path.write_text("\n".join(rows) + "\n")


def write_log(path, extra=""):
    path.write_text(f"Initial Transient Solution\n{extra}\nNo. of Data Rows : 50001\n"
                    "Note: Simulation executed from .control section\n")


# single steps


@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("area", [2e-12, -2e-12])
def test_triangle_gives_its_area(direction, area):
    time = grid(40e-9)
    before, after = (LOW, 0.0) if direction > 0 else (0.0, LOW)
    signal = before + (after - before) * ramp(time, 10e-9) + triangle(time, 10.2e-9, 0.4e-9, area)
    result = step_impulse(time, signal, 5e-9, 35e-9, before, after)
    assert result["area"] == pytest.approx(area, abs=0.01e-12)
    assert result["step"] == pytest.approx(direction * STEP)


@pytest.mark.parametrize("direction", [1, -1])
def test_triangle_before_step_counts(direction):
    # a dip away from the new level ahead of the step, as when the leaving bits win
    time = grid(40e-9)
    before, after = (LOW, 0.0) if direction > 0 else (0.0, LOW)
    signal = before + (after - before) * ramp(time, 10e-9) - direction * triangle(time, 9.4e-9, 0.5e-9, 1.5e-12)
    result = step_impulse(time, signal, 5e-9, 35e-9, before, after)
    assert result["area"] == pytest.approx(-direction * 1.5e-12, abs=0.01e-12)


@pytest.mark.parametrize("delay", [0.3e-9, 2.7e-9])
@pytest.mark.parametrize("direction", [1, -1])
def test_clean_delayed_step_gives_zero(delay, direction):
    time = grid(40e-9)
    before, after = (LOW, 0.0) if direction > 0 else (0.0, LOW)
    signal = before + (after - before) * ramp(time, 10e-9 + delay, 200e-12)
    result = step_impulse(time, signal, 9e-9, 35e-9, before, after)
    assert abs(result["area"]) < 1e-16
    assert result["instant"] == pytest.approx(10e-9 + delay + 100e-12, abs=1e-13)
    assert result["peak"] == 0.0


@pytest.mark.parametrize("direction", [1, -1])
def test_single_pole_leaves_its_known_area(direction):
    # (ln 2 - 1) tau times the step, against the step
    time = grid(40e-9)
    before, after = (LOW, 0.0) if direction > 0 else (0.0, LOW)
    signal = before + (after - before) * first_order(time, 10e-9, TAU)
    result = step_impulse(time, signal, 8e-9, 35e-9, before, after)
    expected = (math.log(2) - 1) * TAU * direction * STEP
    assert result["area"] == pytest.approx(expected, rel=0.005)
    assert abs(expected) == pytest.approx(0.491e-12, abs=0.001e-12)


def test_overshoot_sets_signed_peak():
    time = grid(40e-9)
    signal = LOW + STEP * ramp(time, 10e-9) + triangle(time, 10.1e-9, 0.4e-9, 1e-12)
    assert step_impulse(time, signal, 5e-9, 35e-9, LOW, 0.0)["peak"] == pytest.approx(5e-3, rel=0.01)
    signal = LOW + STEP * ramp(time, 10e-9) - triangle(time, 9.0e-9, 0.4e-9, 1e-12)
    assert step_impulse(time, signal, 5e-9, 35e-9, LOW, 0.0)["peak"] == pytest.approx(-5e-3, rel=0.01)


def test_no_half_way_crossing_raises():
    time = grid(40e-9)
    signal = np.full(len(time), LOW)
    with pytest.raises(ValueError, match="half-way"):
        step_impulse(time, signal, 5e-9, 35e-9, LOW, 0.0)


def test_window_outside_record_raises():
    time = grid(40e-9)
    signal = LOW + STEP * ramp(time, 10e-9)
    with pytest.raises(ValueError, match="outside"):
        step_impulse(time, signal, 5e-9, 45e-9, LOW, 0.0)


# both changes


def test_major_carry_known_answers():
    first, second = major_carry(*record(1.5e-12, -3e-12))
    assert first["area"] == pytest.approx(1.5e-12, abs=0.01e-12)
    assert second["area"] == pytest.approx(-3e-12, abs=0.01e-12)
    assert first["step"] == pytest.approx(STEP, rel=1e-6)
    assert second["step"] == pytest.approx(-STEP, rel=1e-6)
    assert first["mark"] == pytest.approx(FIRST_MARK, abs=1e-12)
    assert second["mark"] == pytest.approx(SECOND_MARK, abs=1e-12)


def test_major_carry_adds_load_pole():
    first, second = major_carry(*record(1.5e-12, -3e-12, tau=TAU))
    pole = (math.log(2) - 1) * TAU * STEP
    assert first["area"] == pytest.approx(1.5e-12 + pole, abs=0.01e-12)
    assert second["area"] == pytest.approx(-3e-12 - pole, abs=0.01e-12)


@pytest.mark.parametrize("areas, index", [((1.5e-12, -3e-12), 1), ((-3e-12, 1.5e-12), 0)])
def test_worst_picks_larger_in_both_orders(areas, index):
    results = major_carry(*record(*areas))
    assert worst_impulse([result["area"] for result in results]) == (index, pytest.approx(-3e-12, abs=0.01e-12))


def test_worst_of_plain_values():
    assert worst_impulse([2.0, -3.0]) == (1, -3.0)
    assert worst_impulse([-3.0, 2.0]) == (0, -3.0)
    assert worst_impulse([2.0, -2.0]) == (0, 2.0)
    with pytest.raises(ValueError):
        worst_impulse([])
    with pytest.raises(ValueError):
        worst_impulse([1.0, math.nan])


def test_swapped_outputs_raise():
    time, outp, outn, line = record()
    with pytest.raises(ValueError, match="swapped"):
        major_carry(time, outn, outp, line)


def test_still_line_raises():
    time, outp, outn, line = record()
    for still in (np.zeros(len(time)), 1e-5 * np.sin(time * 1e10)):
        with pytest.raises(ValueError, match="never switches"):
            major_carry(time, outp, outn, still)


def test_extra_line_change_raises():
    time, outp, outn, line = record()
    line = line + 1.2 * ramp(time, 90e-9, 100e-12)
    with pytest.raises(ValueError, match="3 times"):
        major_carry(time, outp, outn, line)


def test_unsettled_level_raises():
    time, outp, outn, line = record()
    creep = 50e-6 * np.clip((time - 20e-9) / 10e-9, 0, 1)
    with pytest.raises(ValueError, match="moves by"):
        major_carry(time, outp - creep / 2, outn + creep / 2, line)


def test_short_hold_raises():
    time, outp, outn, line = record()
    line = 1.2 * (ramp(time, FIRST_MARK - 50e-12, 100e-12) - ramp(time, FIRST_MARK + 8e-9, 100e-12))
    with pytest.raises(ValueError, match="held for"):
        major_carry(time, outp, outn, line)


def test_late_start_raises():
    time, outp, outn, line = record()
    keep = time > 25e-9
    with pytest.raises(ValueError, match="starts at"):
        major_carry(time[keep], outp[keep], outn[keep], line[keep])


def test_truncated_record_raises():
    time, outp, outn, line = record()
    keep = time < 85e-9
    with pytest.raises(ValueError, match="stops at"):
        major_carry(time[keep], outp[keep], outn[keep], line[keep])


# post script


def test_post_known_answer(tmp_path, run_post):
    write_record(tmp_path / "glitch.txt", *record(1.5e-12, -3e-12, tau=TAU))
    write_log(tmp_path / "run.log")
    result = run_post("glitch_post.py", tmp_path)
    assert result.returncode == 0
    pole = (math.log(2) - 1) * TAU * STEP
    assert result.figures["impulse_pvs"] == pytest.approx((3e-12 + pole) * 1e12, abs=0.01)
    assert result.figures["area_127_128_pvs"] == pytest.approx((1.5e-12 + pole) * 1e12, abs=0.01)
    assert result.figures["area_128_127_pvs"] == pytest.approx((-3e-12 - pole) * 1e12, abs=0.01)
    assert set(result.figures) == {"impulse_pvs", "area_127_128_pvs", "area_128_127_pvs",
                                   "peak_127_128_mv", "peak_128_127_mv"}


@pytest.mark.parametrize("areas", [(2.5e-12, -1e-12), (-1e-12, 2.5e-12)])
def test_post_picks_larger_in_both_orders(tmp_path, run_post, areas):
    write_record(tmp_path / "glitch.txt", *record(*areas))
    write_log(tmp_path / "run.log")
    result = run_post("glitch_post.py", tmp_path)
    assert result.returncode == 0
    assert result.figures["impulse_pvs"] == pytest.approx(2.5, abs=0.01)


def test_post_fails_without_record(tmp_path, run_post):
    write_log(tmp_path / "run.log")
    result = run_post("glitch_post.py", tmp_path)
    assert result.returncode != 0
    assert "glitch.txt" in result.stderr
    assert not result.figures


def test_post_fails_without_log(tmp_path, run_post):
    write_record(tmp_path / "glitch.txt", *record(1e-12, 1e-12))
    result = run_post("glitch_post.py", tmp_path)
    assert result.returncode != 0
    assert "run.log" in result.stderr
    assert not result.figures


@pytest.mark.parametrize("fault", ["Warning: Transient op started", "doAnalyses: TRAN:  Timestep too small",
                                   "Warning: gmin stepping failed"])
def test_post_fails_on_solver_fallback(tmp_path, run_post, fault):
    write_record(tmp_path / "glitch.txt", *record(1e-12, 1e-12))
    write_log(tmp_path / "run.log", fault)
    result = run_post("glitch_post.py", tmp_path)
    assert result.returncode != 0
    assert not result.figures


def test_post_fails_on_truncated_record(tmp_path, run_post):
    write_record(tmp_path / "glitch.txt", *record(1e-12, 1e-12, stop=80e-9))
    write_log(tmp_path / "run.log")
    result = run_post("glitch_post.py", tmp_path)
    assert result.returncode != 0
    assert "stops at" in result.stderr
    assert not result.figures


def test_post_fails_on_garbled_record(tmp_path, run_post):
    write_record(tmp_path / "glitch.txt", *record(1e-12, 1e-12))
    lines = (tmp_path / "glitch.txt").read_text().splitlines()
    lines[20000] = lines[20000].replace("e-", "x-", 1)
    (tmp_path / "glitch.txt").write_text("\n".join(lines) + "\n")
    write_log(tmp_path / "run.log")
    result = run_post("glitch_post.py", tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert not result.figures


def test_post_fails_without_line_column(tmp_path, run_post):
    time, outp, outn, _ = record()
    rows = [" time  v(ioutp)  v(ioutn)"] + [f" {t:.10e} {p:.10e} {n:.10e}" for t, p, n in zip(time, outp, outn)]
    (tmp_path / "glitch.txt").write_text("\n".join(rows) + "\n")
    write_log(tmp_path / "run.log")
    result = run_post("glitch_post.py", tmp_path)
    assert result.returncode != 0
    assert "v(xdut.seg7)" in result.stderr
    assert not result.figures
