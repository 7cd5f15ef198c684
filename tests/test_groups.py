"""Tests of the code sums of group currents."""

import numpy as np
import pytest

from dash_steer import linearity10, model
from dash_steer.groups import GROUPS, GROUPS10, code_currents, code_currents10, steered, steered10
from dash_steer.linearity import endpoint_inl_dnl, worst

WEIGHTS = {**{f"t{k}": 16 for k in range(15)}, "b3": 8, "b2": 4, "b1": 2, "b0": 1, "dump": 1}
WEIGHTS10 = {**{f"t{k}": 64 for k in range(15)}, "b3": 32, "b2": 16, "b1": 8, "b0": 4, "s1": 2, "s0": 1,
             "scal": 1, "dump": 4}
LSB10_A = 2.5e-6
LOAD_OHM = 400.0
LOAD_V = 3.3
CODES10 = np.arange(1024, dtype=float)


def ideal(unit=1e-5):
    return {group: unit * WEIGHTS[group] for group in GROUPS}


def test_ideal_groups_give_the_ramp():
    currents = code_currents(ideal())
    assert currents == pytest.approx(1e-5 * np.arange(256), abs=1e-15)


def test_steering_of_the_major_carry():
    assert steered(127) == [f"t{k}" for k in range(7)] + ["b0", "b1", "b2", "b3"]
    assert steered(128) == [f"t{k}" for k in range(8)]
    assert steered(0) == []
    assert "dump" not in steered(255)


def test_high_segment_gives_its_dnl_step():
    # t7 is switched on at code 128, so 1 % on its 16 units is a DNL step of 0.16 LSB there
    groups = ideal()
    groups["t7"] *= 1.01
    _, dnl = endpoint_inl_dnl(code_currents(groups))
    lsb = (255 + 0.16) / 255
    assert worst(dnl)[0] == 127
    assert dnl[127] == pytest.approx((16 * 1.01 - 15) / lsb - 1, abs=1e-9)


@pytest.mark.parametrize("low, high", [("b3", "t0"), ("t0", "b3")])
def test_low_and_high_groups_in_both_orders(low, high):
    groups = ideal()
    groups[low] *= 1.02
    groups[high] *= 0.98
    inl, _ = endpoint_inl_dnl(code_currents(groups))
    assert abs(worst(inl)[1]) > 0.1


def test_missing_or_bad_group_fails():
    groups = ideal()
    del groups["b2"]
    with pytest.raises(ValueError, match="b2"):
        code_currents(groups)
    groups = ideal()
    groups["t3"] = float("nan")
    with pytest.raises(ValueError, match="t3"):
        code_currents(groups)
    with pytest.raises(ValueError):
        steered(256)


# 10-bit sums


def ideal10(lsb=LSB10_A):
    return {group: lsb * WEIGHTS10[group] for group in GROUPS10}


def loaded10(groups, conductances=None):
    """Return the load-solved codes of {group: A} with ioutp taken at full scale."""
    conductances = np.zeros(len(GROUPS10)) if conductances is None else conductances
    v_op = LOAD_V - LOAD_OHM * 1023 * LSB10_A
    return linearity10.code_currents(linearity10.group_vector(groups), conductances, LOAD_OHM, LOAD_V, v_op)


def test_ideal_10_bit_groups_give_the_ramp():
    currents = code_currents10(ideal10())
    assert currents == pytest.approx(LSB10_A * CODES10, abs=1e-15)
    assert loaded10(ideal10()) == pytest.approx(currents, abs=1e-15)
    inl, dnl = linearity10.inl_dnl(currents)
    assert np.max(np.abs(inl)) < 1e-9 and np.max(np.abs(dnl)) < 1e-9


def test_10_bit_steering_of_the_carries():
    assert steered10(511) == [f"t{k}" for k in range(7)] + ["b0", "b1", "b2", "b3", "s0", "s1"]
    assert steered10(512) == [f"t{k}" for k in range(8)]
    assert steered10(3) == ["s0", "s1"]
    assert steered10(4) == ["b0"]
    assert steered10(64) == ["t0"]
    assert not {"scal", "dump"} & set(steered10(1023))
    for code in (-1, 1024):
        with pytest.raises(ValueError):
            steered10(code)


def test_scal_and_dump_never_reach_ioutp():
    groups = ideal10()
    groups["scal"] *= 3
    groups["dump"] *= 0.5
    conductances = np.full(len(GROUPS10), 1e-7)
    assert loaded10(groups, conductances) == pytest.approx(loaded10(ideal10(), conductances), abs=1e-18)
    del groups["scal"], groups["dump"]
    assert code_currents10(groups) == pytest.approx(LSB10_A * CODES10, abs=1e-15)


def test_10_bit_segment_gives_its_dnl_step():
    # t7 enters at code 512. With 1 % on its 64 LSB10 the step is 64.64 - 63 = 1.64 LSB10
    # against an LSB of 1023.64 / 1023 LSB10.
    groups = ideal10()
    groups["t7"] *= 1.01
    inl, dnl = linearity10.inl_dnl(loaded10(groups))
    assert worst(dnl)[0] == 511
    assert dnl[511] == pytest.approx(1.64 * 1023 / 1023.64 - 1, abs=1e-9)
    assert linearity10.worst_inl_dnl(loaded10(groups))[1] == pytest.approx(0.638975, abs=1e-6)


def test_sub_lsb_cells_are_summed():
    # s0 at 1.2 LSB10 moves full scale to 1023.2 and lifts every odd code by 0.2 LSB10
    groups = ideal10()
    groups["s0"] *= 1.2
    currents = code_currents10(groups) / LSB10_A
    assert currents[1] == pytest.approx(1.2, abs=1e-12)
    assert currents[2] == pytest.approx(2.0, abs=1e-12)
    assert currents[1023] == pytest.approx(1023.2, abs=1e-9)


def test_10_bit_output_conductance_gives_its_bow():
    # With every LSB10 at I and g, code k carries I_p(k) = k I (1 + 1023 e) / (1 + k e)
    # with e = g R, so INL(k) = k e (1023 - k) / (1 + k e). A segment of 5 MOhm is
    # g = 3.125 nS per LSB10 and e = 1.25e-6, so INL(511) = 0.32704 / 1.000639 = 0.326831.
    conductance = 1 / (64 * 5e6)
    weights = np.array([WEIGHTS10[group] for group in GROUPS10], dtype=float)
    currents = loaded10(ideal10(), conductance * weights)
    inl, _ = linearity10.inl_dnl(currents)
    e = conductance * LOAD_OHM
    assert inl == pytest.approx(CODES10 * e * (1023 - CODES10) / (1 + CODES10 * e), abs=1e-10)
    assert inl[511] == pytest.approx(0.326831, abs=1e-6)
    assert currents[1023] == pytest.approx(1023 * LSB10_A, rel=1e-12)


@pytest.mark.parametrize("bow", [0.5, -0.5])
def test_10_bit_bow_peaks_at_mid_scale(bow):
    # 4 bow k (1023 - k) / 1023^2 peaks at 4 bow 511 512 / 1023^2 = 0.999999044 bow, and its
    # first step is 4 bow 1022 / 1023^2 above one LSB
    currents = CODES10 + 4 * bow * CODES10 * (1023 - CODES10) / 1023**2
    inl, dnl = linearity10.inl_dnl(currents)
    index, value = worst(inl)
    assert index in (511, 512)
    assert value == pytest.approx(bow * 0.999999044, abs=1e-9)
    assert dnl[0] == pytest.approx(bow * 0.003906246, abs=1e-9)
    assert linearity10.worst_inl_dnl(currents)[0] == pytest.approx(bow * 0.999999044, abs=1e-9)


@pytest.mark.parametrize("first, last", [(0.3, -0.7), (-0.7, 0.3)])
def test_10_bit_worst_in_both_orders(first, last):
    currents = CODES10.copy()
    currents[100] += first
    currents[900] += last
    larger = first if abs(first) > abs(last) else last
    inl, dnl = linearity10.worst_inl_dnl(currents)
    assert inl == pytest.approx(larger, abs=1e-9)
    assert dnl == pytest.approx(larger, abs=1e-9)


def test_any_number_of_codes_fits_as_the_8_bit_fit():
    currents = 1e-5 * (np.arange(256) + 0.3 * np.sin(np.arange(256) / 20))
    inl, dnl = linearity10.inl_dnl(currents, codes=256)
    expected_inl, expected_dnl = model.inl_dnl(currents)
    assert np.array_equal(inl, expected_inl) and np.array_equal(dnl, expected_dnl)


def test_bad_10_bit_input_fails():
    # truncated or garbled code currents
    with pytest.raises(ValueError, match="1023 codes"):
        linearity10.inl_dnl(CODES10[:1023])
    with pytest.raises(ValueError, match="1024 codes, expected 256"):
        linearity10.inl_dnl(CODES10, codes=256)
    garbled = CODES10.copy()
    garbled[300] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        linearity10.inl_dnl(garbled)
    with pytest.raises(ValueError, match="not positive"):
        linearity10.inl_dnl(CODES10[::-1])

    # missing or bad group currents
    groups = ideal10()
    del groups["s1"]
    with pytest.raises(ValueError, match="s1"):
        code_currents10(groups)
    with pytest.raises(ValueError, match="s1"):
        linearity10.group_vector(groups)
    groups = ideal10()
    groups["b2"] = float("inf")
    with pytest.raises(ValueError, match="b2"):
        code_currents10(groups)
    with pytest.raises(ValueError, match="b2"):
        linearity10.group_vector(groups)

    # wrong group arrays and load
    vector = linearity10.group_vector(ideal10())
    with pytest.raises(ValueError, match="expected 23"):
        linearity10.code_currents(vector[:20], np.zeros(20), LOAD_OHM, LOAD_V, 2.28)
    with pytest.raises(ValueError, match="non-finite"):
        linearity10.code_currents(vector, np.full(23, np.nan), LOAD_OHM, LOAD_V, 2.28)
    with pytest.raises(ValueError, match="positive load"):
        linearity10.code_currents(vector, np.zeros(23), 0.0, LOAD_V, 2.28)
