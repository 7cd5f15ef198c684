"""Tests of the settling detector, the release figures and the wake-up post script."""

import math

import numpy as np
import pytest

from dash_steer.settling import settling_time
from dash_steer.wakeup import line_release, release_figures

LSB10 = 2.5e-6
FULLSCALE = 1023 * LSB10
BAND = 0.5 * 4 * LSB10
BAND10 = 0.5 * LSB10


def first_order(start=1e-6, tau=50e-9, step=0.5e-9, stop=2e-6, initial=0.0, final=FULLSCALE):
    time = np.arange(0, stop + step / 2, step)
    rise = 1 - np.exp(-np.clip(time - start, 0, None) / tau)
    return time, initial + (final - initial) * rise


def piecewise(points, step=1e-9):
    """Sample a piecewise-linear signal on a grid that holds its corners."""
    corners, values = zip(*points)
    time = np.union1d(np.arange(0, corners[-1], step), corners)
    return time, np.interp(time, corners, values)


def write_wakeup(path, time, current, reference, release=None):
    """Write a wake-up record whose output sum holds the reference's sum throughout, and the reference point."""
    total = reference + 10e-6
    line_rise = time[1] if release is None else release + 1e-9
    line = np.where(time > line_rise, 1.2, 0.0)
    columns = [time, current, total - current, 3.3 - 400 * current, 3.3 - 400 * (total - current), line]
    lines = [" time  i(vsense_p)  i(vsense_n)  v(ioutp)  v(ioutn)  v(xdut.seg0)"]
    lines += [" ".join(f"{value:.8e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    write_reference(path.parent, float(np.mean(reference)), 10e-6)


def write_reference(folder, current_p, current_n, rows=1):
    """Write the reference operating point as the reference deck does."""
    lines = [" vdda  reference_p  reference_n"] + [f" 3.3 {current_p:.10e} {current_n:.10e}"] * rows
    (folder / "reference.txt").write_text("\n".join(lines) + "\n")


# settling of good records


@pytest.mark.parametrize("tau", [20e-9, 50e-9])
def test_first_order_step(tau):
    time, signal = first_order(tau=tau)
    expected = tau * math.log(FULLSCALE / BAND)
    assert settling_time(time, signal, FULLSCALE, BAND, 1e-6) == pytest.approx(expected, rel=0.01)


def test_falling_first_order_step():
    time, signal = first_order(initial=FULLSCALE, final=0.0)
    expected = 50e-9 * math.log(FULLSCALE / BAND)
    assert settling_time(time, signal, 0.0, BAND, 1e-6) == pytest.approx(expected, rel=0.01)


def test_ringing_counts_last_entry():
    # enters at 1.2 us, overshoots, undershoots to 2.535 mA at 1.5 us and
    # comes back for good on the rise toward 2.551 mA
    points = [
        (0, 0),
        (1.0e-6, 0),
        (1.2e-6, 2.546e-3),
        (1.3e-6, 2.565e-3),
        (1.5e-6, 2.535e-3),
        (1.6e-6, 2.551e-3),
        (2.0e-6, 2.551e-3),
    ]
    time, signal = piecewise(points)
    last_entry = 1.5e-6 + (2.545e-3 - 2.535e-3) / (2.551e-3 - 2.535e-3) * 0.1e-6
    assert settling_time(time, signal, 2.55e-3, 5e-6, 1e-6) == pytest.approx(last_entry - 1e-6, abs=1e-12)


def test_inside_from_start_gives_zero():
    time = np.linspace(0, 1e-6, 101)
    signal = FULLSCALE + 0.9 * BAND * np.sin(time * 2e7)
    assert settling_time(time, signal, FULLSCALE, BAND, 0.2e-6) == 0.0


def test_entry_between_samples_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 0.0, 4.0, 4.0])
    assert settling_time(time, signal, 4.0, 1.0, 0.5) == pytest.approx(1.75 - 0.5)


# records that must fail


def test_ends_outside_band_raises():
    time, signal = first_order(tau=300e-9)
    with pytest.raises(ValueError, match="never settles"):
        settling_time(time, signal, FULLSCALE, BAND, 1e-6)


def test_comes_in_and_leaves_raises():
    points = [(0, 0), (1.0e-6, 0), (1.1e-6, FULLSCALE), (1.8e-6, FULLSCALE), (2.0e-6, FULLSCALE - 3 * BAND)]
    time, signal = piecewise(points)
    with pytest.raises(ValueError, match="never settles"):
        settling_time(time, signal, FULLSCALE, BAND, 1e-6)


def test_swapped_edge_raises():
    time, signal = first_order(initial=FULLSCALE, final=0.0)
    with pytest.raises(ValueError, match="never settles"):
        settling_time(time, signal, FULLSCALE, BAND, 1e-6)


@pytest.mark.parametrize("band", [0.0, -BAND, math.nan])
def test_bad_band_raises(band):
    time, signal = first_order()
    with pytest.raises(ValueError):
        settling_time(time, signal, FULLSCALE, band, 1e-6)


def test_time_not_increasing_raises():
    time, signal = first_order()
    time[500] = time[499]
    with pytest.raises(ValueError, match="strictly increasing"):
        settling_time(time, signal, FULLSCALE, BAND, 1e-6)


def test_non_finite_raises():
    time, signal = first_order()
    signal[3000] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        settling_time(time, signal, FULLSCALE, BAND, 1e-6)


def test_start_after_record_raises():
    time, signal = first_order()
    with pytest.raises(ValueError, match="fewer than 2"):
        settling_time(time, signal, FULLSCALE, BAND, time[-1])


# post script


def test_post_known_answer(tmp_path, cases, run_post):
    (tmp_path / "wakeup.txt").write_bytes((cases / "wakeup_ring.txt").read_bytes())
    (tmp_path / "reference.txt").write_bytes((cases / "reference_fullscale.txt").read_bytes())
    result = run_post("wakeup_post.py", tmp_path, "--release", "1e-6")
    assert result.returncode == 0
    assert result.figures == {
        "t_wake_us": pytest.approx(0.7, abs=1e-4),
        "t_wake10_us": pytest.approx(0.715, abs=1e-4),
        "sum_overshoot_pct": pytest.approx((2.6 / 2.57 - 1) * 100, abs=1e-3),
        "output_min_v": pytest.approx(2.26, abs=1e-3),
        "release_error_pct": pytest.approx((2.571 / 2.57 - 1) * 100, abs=1e-4),
    }


@pytest.mark.parametrize("release", ["1000n", "1u", "1.0e-6"])
def test_post_reads_release_forms(tmp_path, cases, run_post, release):
    (tmp_path / "wakeup.txt").write_bytes((cases / "wakeup_ring.txt").read_bytes())
    (tmp_path / "reference.txt").write_bytes((cases / "reference_fullscale.txt").read_bytes())
    result = run_post("wakeup_post.py", tmp_path, "--release", release)
    assert result.figures["t_wake_us"] == pytest.approx(0.7, abs=1e-4)
    assert result.figures["t_wake10_us"] == pytest.approx(0.715, abs=1e-4)


def test_post_synthetic_first_order(tmp_path, run_post):
    time, signal = first_order(start=0.3e-6, tau=40e-9)
    write_wakeup(tmp_path / "wakeup.txt", time, signal, np.full(len(time), FULLSCALE), release=0.3e-6)
    result = run_post("wakeup_post.py", tmp_path, "--release", "0.3e-6")
    assert result.returncode == 0
    assert result.figures["t_wake_us"] == pytest.approx(0.04 * math.log(FULLSCALE / BAND), rel=0.01)
    assert result.figures["t_wake10_us"] == pytest.approx(0.04 * math.log(FULLSCALE / BAND10), rel=0.01)
    assert result.figures["sum_overshoot_pct"] == pytest.approx(0, abs=1e-6)
    assert result.figures["release_error_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("missing", ["wakeup.txt", "reference.txt"])
def test_post_fails_without_an_input(tmp_path, cases, run_post, missing):
    inputs = {"wakeup.txt": "wakeup_ring.txt", "reference.txt": "reference_fullscale.txt"}
    for name, case in inputs.items():
        if name != missing:
            (tmp_path / name).write_bytes((cases / case).read_bytes())
    result = run_post("wakeup_post.py", tmp_path, "--release", "1e-6")
    assert result.returncode != 0
    assert missing in result.stderr
    assert not result.figures


def test_post_fails_on_garbled_record(tmp_path, cases, run_post, edit_lines):
    def garble(lines):
        lines[150] = " ".join(lines[150].split()[:2])
        return lines

    edit_lines(cases / "wakeup_ring.txt", tmp_path / "wakeup.txt", garble)
    (tmp_path / "reference.txt").write_bytes((cases / "reference_fullscale.txt").read_bytes())
    result = run_post("wakeup_post.py", tmp_path, "--release", "1e-6")
    assert result.returncode != 0
    assert "2 fields" in result.stderr
    assert not result.figures


@pytest.mark.parametrize("current, rows, message", [(2.55e-3, 2, "2 rows"), (-2.55e-3, 1, "not positive")])
def test_post_fails_on_bad_reference(tmp_path, cases, run_post, current, rows, message):
    (tmp_path / "wakeup.txt").write_bytes((cases / "wakeup_ring.txt").read_bytes())
    write_reference(tmp_path, current, 10e-6, rows)
    result = run_post("wakeup_post.py", tmp_path, "--release", "1e-6")
    assert result.returncode != 0
    assert message in result.stderr
    assert not result.figures


def test_post_fails_when_never_settled(tmp_path, run_post):
    time, signal = first_order(tau=300e-9)
    write_wakeup(tmp_path / "wakeup.txt", time, signal, np.full(len(time), FULLSCALE))
    result = run_post("wakeup_post.py", tmp_path, "--release", "1e-6")
    assert result.returncode != 0
    assert not result.figures


@pytest.mark.parametrize("offset", [3e-6, -3e-6])
def test_post_fails_when_only_the_8_bit_band_is_reached(tmp_path, run_post, offset):
    time, signal = first_order(final=FULLSCALE + offset)
    write_wakeup(tmp_path / "wakeup.txt", time, signal, np.full(len(time), FULLSCALE))
    result = run_post("wakeup_post.py", tmp_path, "--release", "1e-6")
    assert result.returncode != 0
    assert "never settles" in result.stderr
    assert "t_wake10_us" not in result.figures


@pytest.mark.parametrize("arguments", [[], ["--release"], ["--release", "soon"], ["--release", "100x"]])
def test_post_needs_release(tmp_path, cases, run_post, arguments):
    (tmp_path / "wakeup.txt").write_bytes((cases / "wakeup_ring.txt").read_bytes())
    (tmp_path / "reference.txt").write_bytes((cases / "reference_fullscale.txt").read_bytes())
    result = run_post("wakeup_post.py", tmp_path, *arguments)
    assert result.returncode != 0
    assert not result.figures


# output figures of the release


def test_release_figures_skip_the_line_edge():
    time = np.arange(0, 1e-6, 1e-9)
    total = np.full(len(time), 2.56e-3)
    total[(time > 500.5e-9) & (time < 504e-9)] = 3e-3
    lowest = np.full(len(time), 2.2)
    lowest[(time > 500.5e-9) & (time < 504e-9)] = 1.5
    overshoot, floor, error = release_figures(time, total, lowest, 100e-9, 500e-9, 2.56e-3)
    assert overshoot == pytest.approx(0, abs=1e-9)
    assert floor == pytest.approx(2.2)
    assert error == pytest.approx(0, abs=1e-9)


def test_release_figures_see_a_wake_up_peak():
    time = np.arange(0, 1e-6, 1e-9)
    total = np.where((time > 200e-9) & (time < 250e-9), 2.8e-3, 2.56e-3)
    lowest = 3.3 - 400 * total
    overshoot, floor, _ = release_figures(time, total, lowest, 100e-9, 500e-9, 2.56e-3)
    assert overshoot == pytest.approx(9.375)
    assert floor == pytest.approx(3.3 - 400 * 2.8e-3)


def test_release_error_is_read_before_the_lines_move():
    time = np.arange(0, 1e-6, 0.1e-9)
    total = np.full(len(time), 2.56e-3)
    total[(time > 400e-9) & (time < 499.5e-9)] = 2.56e-3 * 1.001
    total[time >= 499.95e-9] = 2.56e-3 * 1.004
    lowest = np.full(len(time), 2.2)
    _, _, error = release_figures(time, total, lowest, 100e-9, 500e-9, 2.56e-3)
    assert error == pytest.approx(0.1, rel=1e-6)


def test_release_outside_record_raises():
    time = np.arange(0, 1e-6, 1e-9)
    flat = np.ones(len(time))
    with pytest.raises(ValueError, match="outside the record"):
        release_figures(time, flat, flat, 100e-9, 998e-9, 1.0)


def test_line_release_interpolates_and_needs_a_rise():
    time = np.arange(0, 1e-6, 1e-9)
    line = np.clip((time - 600e-9) / 2e-9, 0, 1) * 1.2
    assert line_release(time, line, 100e-9, 0.6) == pytest.approx(601e-9)
    with pytest.raises(ValueError, match="never rises"):
        line_release(time, np.zeros(len(time)), 100e-9, 0.6)
