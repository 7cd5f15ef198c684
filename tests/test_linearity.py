"""Tests of the INL and DNL fit and the linearity post script."""

import numpy as np
import pytest

from dash_steer.linearity import endpoint_inl_dnl, read_sweep, worst

CODES = np.arange(256)


def bowed(bow, count=256):
    codes = np.arange(count, dtype=float)
    return codes + 4 * bow * codes * (count - 1 - codes) / (count - 1) ** 2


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


# post script


def test_post_known_answer(tmp_path, cases, run_post):
    (tmp_path / "sweep.txt").write_bytes((cases / "sweep_bowed.txt").read_bytes())
    result = run_post("linearity_post.py", tmp_path)
    assert result.returncode == 0
    assert result.figures == {"dnl_lsb": pytest.approx(0.3, abs=1e-3), "inl_lsb": pytest.approx(0.7, abs=1e-3)}
    assert "-0.3000 LSB from code 128 to 129" in result.stdout
    assert "+0.7000 LSB at code 128" in result.stdout


def test_post_fails_without_sweep(tmp_path, run_post):
    result = run_post("linearity_post.py", tmp_path)
    assert result.returncode != 0
    assert "sweep.txt" in result.stderr
    assert not result.figures


def test_post_fails_on_garbled_sweep(tmp_path, cases, run_post, edit_lines):
    def garble(lines):
        lines[200] = lines[200].replace("e-03", "e-0#", 1)
        return lines

    edit_lines(cases / "sweep_bowed.txt", tmp_path / "sweep.txt", garble)
    result = run_post("linearity_post.py", tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert not result.figures


def test_post_fails_on_swapped_sign(tmp_path, run_post):
    write_sweep(tmp_path / "sweep.txt", -1e-5 * CODES)
    result = run_post("linearity_post.py", tmp_path)
    assert result.returncode != 0
    assert not result.figures
