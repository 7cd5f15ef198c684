"""Tests of the trim-line check and its post script."""

import os

import numpy as np
import pytest

from dash_steer.trims import WRITTEN, expected_levels, read_trim_lines, wrong_lines

VDDD = 1.2


def grid(stop=1e-6, step=1e-9):
    return np.arange(0, stop + step / 2, step)


def held_lines(time, written=WRITTEN):
    """Return every trim line at its expected level over the whole record."""
    return {line: np.full_like(time, VDDD * level) for line, level in expected_levels(written).items()}


def write_record(path, time, voltages, prefix="xdut."):
    names = list(voltages)
    lines = [" time " + " ".join(f"v({prefix}{name})" for name in names)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(time, *(voltages[name] for name in names))]
    path.write_text("\n".join(lines) + "\n")


# expected levels


def test_levels_of_the_written_codes():
    levels = expected_levels({"t0": 45, "b2": 20})
    assert len(levels) == 102
    assert [levels[f"trim_t0_{bit}"] for bit in range(6)] == [1, 0, 1, 1, 0, 1]
    assert [levels[f"trim_b2_{bit}"] for bit in range(6)] == [0, 0, 1, 0, 1, 0]
    assert [levels[f"trim_t14_{bit}"] for bit in range(6)] == [0, 0, 0, 0, 0, 1]


@pytest.mark.parametrize("written, message", [({"b1": 3}, "no trim"), ({"t0": 64}, "whole code"),
                                              ({"t0": 2.5}, "whole code"), ({"t0": -1}, "whole code")])
def test_bad_written_code_fails(written, message):
    with pytest.raises(ValueError, match=message):
        expected_levels(written)


# wrong lines


def test_held_lines_pass():
    time = grid()
    assert wrong_lines(time, held_lines(time), expected_levels(WRITTEN), VDDD, 0.1e-6) == []


def test_a_line_that_drops_is_found_with_its_time():
    time = grid()
    voltages = held_lines(time)
    voltages["trim_t0_5"] = np.where(time > 0.6005e-6, 0.0, VDDD)
    found = wrong_lines(time, voltages, expected_levels(WRITTEN), VDDD, 0.1e-6)
    assert [line for line, _ in found] == ["trim_t0_5"]
    assert found[0][1] == pytest.approx(0.601e-6)


def test_a_line_that_rises_is_found():
    time = grid()
    voltages = held_lines(time)
    voltages["trim_b2_0"] = np.where(time > 0.3e-6, VDDD, 0.0)
    assert [line for line, _ in wrong_lines(time, voltages, expected_levels(WRITTEN), VDDD, 0.1e-6)] == ["trim_b2_0"]


def test_a_change_before_the_start_is_ignored():
    time = grid()
    voltages = held_lines(time)
    voltages["trim_t0_0"] = np.where(time < 0.05e-6, 0.0, VDDD)
    assert wrong_lines(time, voltages, expected_levels(WRITTEN), VDDD, 0.1e-6) == []


def test_the_nominal_code_alone_misses_the_written_codes():
    time = grid()
    found = wrong_lines(time, held_lines(time, written={}), expected_levels(WRITTEN), VDDD, 0.1e-6)
    differing = [line for line, level in expected_levels(WRITTEN).items() if level != expected_levels()[line]]
    assert sorted(line for line, _ in found) == sorted(differing)
    assert len(differing) == 6


def test_missing_line_fails():
    time = grid()
    voltages = held_lines(time)
    del voltages["trim_t7_3"]
    with pytest.raises(ValueError, match="trim_t7_3"):
        wrong_lines(time, voltages, expected_levels(WRITTEN), VDDD, 0.1e-6)


def test_start_after_the_record_fails():
    time = grid()
    with pytest.raises(ValueError, match="no sample"):
        wrong_lines(time, held_lines(time), expected_levels(WRITTEN), VDDD, 2e-6)


def test_record_reads_every_line(tmp_path):
    time = grid(step=10e-9)
    write_record(tmp_path / "trims.txt", time, held_lines(time))
    read_time, voltages = read_trim_lines(tmp_path / "trims.txt")
    assert len(voltages) == 102
    assert np.allclose(read_time, time)


# post script


@pytest.fixture
def vddd(monkeypatch):
    monkeypatch.setitem(os.environ, "SIGNOFF_VDDD", str(VDDD))


def test_post_known_answer(tmp_path, run_post, vddd):
    time = grid(step=10e-9)
    voltages = held_lines(time)
    voltages["trim_t3_2"] = np.where(time > 0.5e-6, VDDD, 0.0)
    voltages["trim_b2_4"] = np.where(time > 0.7e-6, 0.0, VDDD)
    write_record(tmp_path / "trims.txt", time, voltages)
    result = run_post("trims_post.py", tmp_path, "--start", "0.1e-6")
    assert result.returncode == 0
    assert result.figures == {"trim_errors": 2}


def test_post_without_errors(tmp_path, run_post, vddd):
    time = grid(step=10e-9)
    write_record(tmp_path / "trims.txt", time, held_lines(time))
    result = run_post("trims_post.py", tmp_path, "--start", "0.1e-6")
    assert result.returncode == 0
    assert result.figures == {"trim_errors": 0}


def test_post_fails_without_a_line(tmp_path, run_post, vddd):
    time = grid(step=10e-9)
    voltages = held_lines(time)
    del voltages["trim_b3_1"]
    write_record(tmp_path / "trims.txt", time, voltages)
    result = run_post("trims_post.py", tmp_path, "--start", "0.1e-6")
    assert result.returncode != 0
    assert not result.figures


def test_post_fails_without_record(tmp_path, run_post, vddd):
    result = run_post("trims_post.py", tmp_path, "--start", "0.1e-6")
    assert result.returncode != 0
    assert "trims.txt" in result.stderr


def test_post_with_nothing_written(tmp_path, run_post, vddd):
    time = grid(step=10e-9)
    write_record(tmp_path / "trims.txt", time, held_lines(time, written={}))
    result = run_post("trims_post.py", tmp_path, "--start", "0.1e-6", "--nominal")
    assert result.returncode == 0
    assert result.figures == {"trim_errors": 0}
    result = run_post("trims_post.py", tmp_path, "--start", "0.1e-6")
    assert result.figures == {"trim_errors": 6}
