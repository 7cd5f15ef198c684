"""Tests of the code sums of group currents."""

import numpy as np
import pytest

from dash_steer.groups import GROUPS, code_currents, steered
from dash_steer.linearity import endpoint_inl_dnl, worst

WEIGHTS = {**{f"t{k}": 16 for k in range(15)}, "b3": 8, "b2": 4, "b1": 2, "b0": 1, "dump": 1}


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
