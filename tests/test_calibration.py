"""Tests of the static calibration search."""

import numpy as np
import pytest

from dash_steer import calibration
from dash_steer.calibration import ORDER, group_larger, print_search, saturation_summary, search, trimmed_currents

UA = 1e-6
STEPS_UA = [0.25, 0.5, 1.0, 2.0, 4.0, 8.0]
FIXED_UA = {"b1": 20.0, "b0": 10.0, "s1": 5.0, "s0": 2.5, "scal": 2.5}

# Currents at trim 32. With ideal steps b2 starts at 31.13 uA and crosses its 40 uA
# reference at 35.48 steps, so it takes code 35 (39.88 uA). b3 starts at 73.3 uA against
# 39.88 + 40 = 79.88 uA and crosses at 26.32 (code 26, 79.8 uA). Every segment then
# meets 79.8 + 39.88 + 40 = 159.68 uA: from 152 uA it crosses at 30.72 (code 30,
# 159.5 uA), and t5 from 149 uA at 42.72 (code 42, 159.5 uA).
NOMINAL_UA = {"b2": 39.13, "b3": 81.3, **{f"t{k}": 160.0 for k in range(15)}, "t5": 157.0}
SEGMENT_REFERENCE_UA = 159.68


def measured(steps_ua=None, **changes_ua):
    """Return (currents, steps) in A of the bench's operating points."""
    currents = {group: value * UA for group, value in {**FIXED_UA, **NOMINAL_UA, **changes_ua}.items()}
    steps = {group: [step * UA for step in (steps_ua or {}).get(group, STEPS_UA)] for group in ORDER}
    return currents, steps


def at_crossing(steps_from_zero):
    """Return the current in uA at trim 32 of a segment that meets its reference that many steps above code 0."""
    return SEGMENT_REFERENCE_UA - (steps_from_zero - 32) * 0.25


# comparator


def test_comparator_offset_changes_sign_with_the_chopper():
    assert group_larger(0.1 * UA, 0.0, 0) and group_larger(0.1 * UA, 0.0, 1)
    assert not group_larger(-0.1 * UA, 0.0, 0) and not group_larger(-0.1 * UA, 0.0, 1)
    assert not group_larger(0.0, 0.0, 0) and not group_larger(-1.0 * UA, 1.0 * UA, 0)
    assert group_larger(-0.5 * UA, 1.0 * UA, 0)
    assert not group_larger(-0.5 * UA, 1.0 * UA, 1)
    assert not group_larger(0.5 * UA, 1.0 * UA, 1)
    with pytest.raises(ValueError, match="position 2"):
        group_larger(0.0, 0.0, 2)


# known codes


@pytest.mark.parametrize("offset_ua, codes", [
    (0.0, {"b2": (35, 35), "b3": (26, 26), "t0": (30, 30), "t5": (42, 42)}),
    (1.0, {"b2": (31, 39), "b3": (22, 30), "t0": (26, 34), "t5": (38, 46)}),
    (-1.0, {"b2": (39, 31), "b3": (30, 22), "t0": (34, 26), "t5": (46, 38)}),
])
def test_known_currents_give_known_codes(offset_ua, codes):
    # An offset of 1 uA is 4 steps, and position 0 sees the group 1 uA larger, so
    # it stops 4 steps lower and position 1 stops 4 steps higher. The mean is the
    # code without offset.
    results = search(*measured(), offset_ua * UA)
    print(f"offset {offset_ua:+.2f} uA: " + ", ".join(f"{group} {results[group].codes}" for group in codes))
    assert list(results) == ORDER
    for group, expected in codes.items():
        assert results[group].codes == expected
    assert {group: results[group].trim for group in codes} == {"b2": 35, "b3": 26, "t0": 30, "t5": 42}

    # check the predicted currents and the references that carry them
    assert results["b2"].current == pytest.approx(39.88 * UA, abs=1e-12)
    assert results["b3"].reference == pytest.approx(79.88 * UA, abs=1e-12)
    assert results["b3"].current == pytest.approx(79.8 * UA, abs=1e-12)
    assert results["t0"].reference == pytest.approx(SEGMENT_REFERENCE_UA * UA, abs=1e-12)
    assert results["t0"].current == pytest.approx(159.5 * UA, abs=1e-12)
    assert results["t5"].current == pytest.approx(159.5 * UA, abs=1e-12)
    assert not any(any(result.saturated) for result in results.values())


def test_half_code_mean_rounds_up():
    # 1.125 uA is 4.5 steps, so b2 crosses at 35.48 - 4.5 = 30.98 and 35.48 + 4.5 = 39.98
    # and the mean of codes 30 and 39 is 34.5
    results = search(*measured(), 1.125 * UA)
    assert results["b2"].codes == (30, 39)
    assert results["b2"].trim == 35


def test_measured_steps_set_the_code():
    # t0 starts at 160 - 8.1 = 151.9 uA and needs 7.78 uA: 8.1 is too much, then
    # 3.9 + 2.05 + 0.98 + 0.51 + 0.24 = 7.68 uA fits, so code 31 gives 159.58 uA
    steps_ua = {"t0": [0.24, 0.51, 0.98, 2.05, 3.9, 8.1]}
    results = search(*measured(steps_ua), 0.0)
    assert results["t0"].codes == (31, 31)
    assert results["t0"].current == pytest.approx(159.58 * UA, abs=1e-12)


@pytest.mark.parametrize("bit", range(6))
def test_doubled_step_is_caught(bit):
    known = search(*measured(), 0.0)
    steps_ua = {group: list(STEPS_UA) for group in ORDER}
    for group in ORDER:
        steps_ua[group][bit] *= 2
    doubled = search(*measured(steps_ua), 0.0)
    changed = [group for group in ORDER
               if doubled[group].codes != known[group].codes
               or abs(doubled[group].current - known[group].current) > 1e-12]
    assert changed


@pytest.mark.parametrize("first, second", [(0.6, -0.6), (-0.6, 0.6)])
def test_group_above_or_below_its_reference(first, second):
    # 0.6 uA above the reference moves the crossing from 32 to 29.6 (code 29), and
    # 0.6 uA below moves it to 34.4 (code 34)
    expected = {0.6: 29, -0.6: 34}
    changes = {"t3": SEGMENT_REFERENCE_UA + first, "t4": SEGMENT_REFERENCE_UA + second}
    results = search(*measured(**changes), 0.0)
    assert results["t3"].codes == (expected[first],) * 2
    assert results["t4"].codes == (expected[second],) * 2
    above = results["t3"] if first > 0 else results["t4"]
    assert above.current < SEGMENT_REFERENCE_UA * UA
    assert (SEGMENT_REFERENCE_UA - 0.25) * UA < above.current


# saturation


def test_searches_at_either_end_saturate(capsys):
    # t7 is above its reference at code 0 and t8 below it at code 63, while t9 crosses
    # at 62.4 and t10 at 1.4, inside the range
    changes = {"t7": at_crossing(-4.0), "t8": at_crossing(64.8), "t9": at_crossing(62.4), "t10": at_crossing(1.4)}
    results = search(*measured(**changes), 0.0)
    assert results["t7"].codes == (0, 0) and results["t7"].saturated == (True, True)
    assert results["t8"].codes == (63, 63) and results["t8"].saturated == (True, True)
    assert results["t9"].codes == (62, 62) and results["t9"].saturated == (False, False)
    assert results["t10"].codes == (1, 1) and results["t10"].saturated == (False, False)
    assert calibration.saturated_searches(results) == [("t7", 0, 0), ("t7", 1, 0), ("t8", 0, 63), ("t8", 1, 63)]

    # check the log names every saturated search
    print_search(results)
    log = capsys.readouterr().out
    assert "  t7              0           0     0  both\n" in log
    assert "  t9             62          62    62  no\n" in log
    assert ("4 searches saturated: t7 in position 0 at code 0, t7 in position 1 at code 0, "
            "t8 in position 0 at code 63, t8 in position 1 at code 63.") in log
    print(log)


@pytest.mark.parametrize("offset_ua, codes, saturated", [(2.0, (50, 63), (False, True)),
                                                         (-2.0, (63, 50), (True, False))])
def test_one_position_saturates_in_both_orders(capsys, offset_ua, codes, saturated):
    # t11 crosses at 58.5, and 2 uA is 8 steps, so one position stops at 50 and the
    # other would go to 66.5. The rounded mean of 50 and 63 is 57.
    results = search(*measured(t11=at_crossing(58.5)), offset_ua * UA)
    assert results["t11"].codes == codes
    assert results["t11"].saturated == saturated
    assert results["t11"].trim == 57
    assert calibration.saturated_searches(results) == [("t11", saturated.index(True), 63)]
    position = saturated.index(True)
    assert saturation_summary(results) == f"1 search saturated: t11 in position {position} at code 63."

    print_search(results)
    assert f"  t11    {codes[0]:10d}  {codes[1]:10d}    57  position {position}\n" in capsys.readouterr().out


def test_clean_search_says_so():
    assert saturation_summary(search(*measured(), 0.0)) == "No search saturated."


# trimmed currents


def test_trimmed_currents_follow_the_search():
    currents, steps = measured()
    currents["dump"] = 10 * UA
    results = search(currents, steps, 0.4 * UA)
    trims = {group: result.trim for group, result in results.items()}
    found = trimmed_currents(currents, steps, trims)
    for group in ORDER:
        assert found[group] == pytest.approx(results[group].current, abs=1e-15)
    assert found["dump"] == 10 * UA and found["scal"] == 2.5 * UA

    # check trim 32 gives back the measured currents and 0 and 63 the range ends
    nominal = trimmed_currents(currents, steps, {group: 32 for group in ORDER})
    assert nominal["t5"] == pytest.approx(157.0 * UA, abs=1e-15)
    low = trimmed_currents(currents, steps, {group: 0 for group in ORDER})
    high = trimmed_currents(currents, steps, {group: 63 for group in ORDER})
    assert low["b3"] == pytest.approx(73.3 * UA, abs=1e-15)
    assert high["b3"] == pytest.approx(89.05 * UA, abs=1e-15)


@pytest.mark.parametrize("trims, message", [
    ({group: 32 for group in ORDER if group != "t9"}, "no trim for group t9"),
    ({**{group: 32 for group in ORDER}, "b2": 64}, "b2 64"),
    ({**{group: 32 for group in ORDER}, "t1": -1}, "t1 -1"),
    ({**{group: 32 for group in ORDER}, "t1": 31.5}, "t1 31.5"),
])
def test_bad_trims_fail(trims, message):
    with pytest.raises(ValueError, match=message):
        trimmed_currents(*measured(), trims)


# missing and bad inputs


def drop_current(currents, steps, name):
    del currents[name]


def drop_bits(currents, steps, name):
    del steps[name]


def short_bits(currents, steps, name):
    steps[name] = steps[name][:5]


def zero_step(currents, steps, name):
    steps[name][2] = 0.0


def negative_step(currents, steps, name):
    steps[name][4] = -4 * UA


def infinite_step(currents, steps, name):
    steps[name][0] = float("inf")


def garbled_current(currents, steps, name):
    currents[name] = float("nan")


def bits_without_trim(currents, steps, name):
    steps["b1"] = list(steps[name])


@pytest.mark.parametrize("change, name, message", [
    (drop_current, "scal", "no current for scal"),
    (drop_current, "t14", "no current for t14"),
    (drop_current, "b2", "no current for b2"),
    (drop_bits, "b3", "b3 trim bits"),
    (short_bits, "t2", "t2 has 5 trim bit currents"),
    (zero_step, "t6", "t6 trim bits"),
    (negative_step, "b2", "positive"),
    (infinite_step, "t0", "positive"),
    (garbled_current, "s0", "non-finite current for group s0"),
    (garbled_current, "t12", "non-finite current for group t12"),
    (bits_without_trim, "t1", "b1, which have no trim"),
])
def test_missing_or_bad_input_fails(change, name, message):
    currents, steps = measured()
    change(currents, steps, name)
    with pytest.raises(ValueError, match=message):
        search(currents, steps, 0.0)
    with pytest.raises(ValueError, match=message):
        trimmed_currents(currents, steps, {group: 32 for group in ORDER})


def test_bad_offset_fails():
    with pytest.raises(ValueError, match="offset"):
        search(*measured(), float("nan"))
    assert np.isfinite(search(*measured(), 2 * UA)["t14"].current)
