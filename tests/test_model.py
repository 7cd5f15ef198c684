"""Tests of the static-error model."""

import os
import re
from pathlib import Path

import numpy as np
import pytest

from dash_steer import model
from dash_steer.groups import GROUPS
from dash_steer.linearity import endpoint_inl_dnl

ROOT = Path(__file__).resolve().parents[1]
UNIT_A = 10e-6
GM_OVER_I = 6.5
GMB_OVER_GM = 0.25
LOAD_OHM = 400.0
LOAD_V = 3.3
CODES = np.arange(256, dtype=float)


def ideal_units(unit=UNIT_A):
    return model.Units(*({group: np.full(model.SIZES[group], value) for group in GROUPS}
                         for value in (unit, unit * GM_OVER_I, unit * GM_OVER_I * GMB_OVER_GM)))


def write_units(path, units):
    lines = [",".join(model.COLUMNS)]
    for group in GROUPS:
        for current, gm, gmb in zip(units.current[group], units.gm[group], units.gmb[group]):
            lines.append(f"{group},{current:.12e},{gm:.12e},{gmb:.12e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def ideal_codes(units, conductances=None):
    conductances = np.zeros(len(GROUPS)) if conductances is None else conductances
    v_op = LOAD_V - LOAD_OHM * 255 * UNIT_A
    return model.code_currents(model.group_currents(units), conductances, LOAD_OHM, LOAD_V, v_op)


def shaped(bow=0.0, cubic=0.0):
    """Return code currents in LSB with a second-order bow and a third-order term about mid-scale."""
    scaled = (CODES - 127.5) / 127.5
    return CODES + bow * (1 - scaled**2) + cubic * scaled**3


# linearity of known arrays


def test_ideal_array_is_linear():
    currents = ideal_codes(ideal_units())
    inl, dnl = model.inl_dnl(currents)
    assert currents == pytest.approx(UNIT_A * CODES, abs=1e-15)
    assert np.max(np.abs(inl)) < 1e-9 and np.max(np.abs(dnl)) < 1e-9


def test_high_unit_gives_its_dnl_step(tmp_path):
    # t7 enters at code 128. With one of its units at 1.01, full scale is 255.01 units, so
    # the LSB is 255.01 / 255 units. Step 127 to 128 is 1.01 units, or
    # 1.01 * 255 / 255.01 - 1 = 2.54 / 255.01 = 0.009960 LSB, and every other step is
    # 255 / 255.01 - 1 = -0.01 / 255.01 LSB.
    units = ideal_units()
    units.current["t7"][5] *= 1.01
    units = model.read_units(write_units(tmp_path / "model_units.csv", units))
    _, dnl = model.inl_dnl(ideal_codes(units))
    assert dnl[127] == pytest.approx(2.54 / 255.01, abs=1e-9)
    assert np.delete(dnl, 127) == pytest.approx(-0.01 / 255.01, abs=1e-9)
    assert model.worst_inl_dnl(ideal_codes(units))[1] == pytest.approx(2.54 / 255.01, abs=1e-9)


def test_output_conductance_gives_its_bow():
    # With every unit at I and g, code k carries k I + k g (V_p - V_op), and
    # V_op = V_load - 255 I R, so I_p(k) = k I (1 + 255 e) / (1 + k e) with e = g R.
    # Against the endpoint line, INL(k) = k e (255 - k) / (1 + k e).
    unit_conductance = 1 / (16 * 4.6e6)
    sizes = np.array([model.SIZES[group] for group in GROUPS], dtype=float)
    currents = ideal_codes(ideal_units(), unit_conductance * sizes)
    inl, _ = model.inl_dnl(currents)
    e = unit_conductance * LOAD_OHM
    expected = CODES * e * (255 - CODES) / (1 + CODES * e)
    assert inl == pytest.approx(expected, abs=1e-10)
    assert currents[255] == pytest.approx(255 * UNIT_A, rel=1e-12)
    assert inl[127] == pytest.approx(0.08829, abs=1e-5)


# tone record


def test_ideal_quantiser_sfdr():
    levels = model.tone_levels(CODES)
    print(f"ideal 8-bit quantiser: SFDR {levels['sfdr']:.3f} dBc")
    assert levels["sfdr"] == pytest.approx(67.4, abs=0.2)
    assert np.bincount(model.record_codes(), minlength=256).min() > 0


@pytest.mark.parametrize("bow", [4.0, -4.0, 8.0])
def test_bow_gives_its_hd2(bow):
    # bow (1 - s^2) with s = sin(wt) is bow / 2 + (bow / 2) cos(2 wt) against a
    # fundamental of 127.5 LSB, so HD2 is 20 log10(|bow| / 2 / 127.5) dBc
    levels = model.tone_levels(shaped(bow=bow))
    expected = 20 * np.log10(abs(bow) / 2 / 127.5)
    assert levels["hd2"] == pytest.approx(expected, abs=0.02)
    assert levels["sfdr"] == pytest.approx(-expected, abs=0.02)


@pytest.mark.parametrize("bow, cubic, larger", [(2.0, 16.0, "hd3"), (16.0, 2.0, "hd2")])
def test_sfdr_takes_the_larger_harmonic(bow, cubic, larger):
    # c s^3 = c (3 s - sin(3 wt)) / 4, so HD3 is c / 4 against a fundamental of 127.5 + 3 c / 4
    levels = model.tone_levels(shaped(bow, cubic))
    fundamental = 127.5 + 0.75 * cubic
    assert levels["hd2"] == pytest.approx(20 * np.log10(bow / 2 / fundamental), abs=0.3)
    assert levels["hd3"] == pytest.approx(20 * np.log10(cubic / 4 / fundamental), abs=0.3)
    assert levels["sfdr"] == pytest.approx(-levels[larger], abs=1e-9)


def test_sfdr_at_yield_is_the_first_percentile():
    sfdr = np.arange(1000, 0, -1) / 10.0
    assert model.sfdr_at_yield(sfdr) == pytest.approx(1.0)
    assert model.sfdr_at_yield(sfdr[::-1]) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        model.sfdr_at_yield([60.0, np.nan])


# worst cases


@pytest.mark.parametrize("first, last", [(0.3, -0.7), (-0.7, 0.3), (0.7, -0.3), (-0.3, 0.7)])
def test_worst_inl_and_dnl_in_both_orders(first, last):
    currents = CODES.copy()
    currents[50] += first
    currents[200] += last
    larger = first if abs(first) > abs(last) else last
    inl, dnl = model.worst_inl_dnl(currents)
    assert inl == pytest.approx(larger, abs=1e-9)
    assert dnl == pytest.approx(larger, abs=1e-9)


def test_yield_fails_on_either_limit():
    passing = shaped(bow=0.9)
    bowed = shaped(bow=1.1)
    stepped = CODES + np.where(CODES >= 128, 0.6, 0.0)
    assert model.worst_inl_dnl(stepped)[0] < 1.0
    assert model.yield_pct(np.stack([passing, bowed, stepped])) == pytest.approx(100 / 3)
    assert model.yield_pct(np.stack([stepped, bowed, passing])) == pytest.approx(100 / 3)


# unit-current files


def cut_last_lines(lines):
    return lines[:-3]


def drop_column(lines):
    return [",".join(line.split(",")[:3]) for line in lines]


def garble(lines):
    return lines[:40] + [lines[40].replace("e-05", "e-0S", 1)] + lines[41:]


def cut_line(lines):
    return lines[:-1] + [lines[-1][:12]]


def rename_group(lines):
    return lines[:10] + [lines[10].replace("t0,", "t15,")] + lines[11:]


def negative_current(lines):
    fields = lines[20].split(",")
    return lines[:20] + [",".join([fields[0], "-" + fields[1]] + fields[2:])] + lines[21:]


def zero_gm(lines):
    fields = lines[30].split(",")
    return lines[:30] + [",".join(fields[:2] + ["0", fields[3]])] + lines[31:]


def infinite_current(lines):
    fields = lines[30].split(",")
    return lines[:30] + [",".join([fields[0], "inf"] + fields[2:])] + lines[31:]


def surplus_unit(lines):
    return lines + [lines[-1]]


@pytest.mark.parametrize("change, message", [
    (cut_last_lines, "dump has 0"),
    (drop_column, "no column gmb_s"),
    (garble, "cannot read"),
    (cut_line, "fields"),
    (rename_group, "unknown group"),
    (negative_current, "positive"),
    (zero_gm, "positive"),
    (infinite_current, "positive"),
    (surplus_unit, "dump has 2"),
])
def test_bad_unit_file_fails(tmp_path, edit_lines, change, message):
    good = write_units(tmp_path / "model_good.csv", ideal_units())
    assert len(model.read_units(good).current["t3"]) == 16
    bad = edit_lines(good, tmp_path / "model_bad.csv", change)
    with pytest.raises(ValueError, match=message):
        model.read_units(bad)


def test_missing_unit_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        model.read_units(tmp_path / "model_none.csv")
    (tmp_path / "model_empty.csv").write_text("")
    with pytest.raises(ValueError, match="no column"):
        model.read_units(tmp_path / "model_empty.csv")


# vectorised fit


def test_vectorised_fit_equals_the_endpoint_fit():
    units = ideal_units()
    groups = model.population(units, 0.02, count=6, seed=3)
    currents = model.code_currents(groups, np.full(len(GROUPS), 1e-7), LOAD_OHM, LOAD_V, 2.28)
    inl, dnl = model.inl_dnl(currents)
    for index in range(len(currents)):
        single_inl, single_dnl = endpoint_inl_dnl(currents[index])
        assert np.array_equal(inl[index], single_inl)
        assert np.array_equal(dnl[index], single_dnl)


def test_fit_rejects_a_dead_or_short_array():
    with pytest.raises(ValueError, match="not positive"):
        model.inl_dnl(np.stack([CODES, CODES[::-1]]))
    with pytest.raises(ValueError, match="255 codes"):
        model.inl_dnl(CODES[:255])


def test_agreement_counts_shape_not_gain():
    bowed = 1.02 * shaped(bow=0.3)
    assert model.agreement_lsb(bowed, CODES) == pytest.approx(0.3 * 127 * 128 / 127.5**2, abs=1e-9)
    assert model.agreement_lsb(CODES, bowed) == pytest.approx(0.3 * 127 * 128 / 127.5**2, abs=1e-9)
    assert model.agreement_lsb(1.05 * CODES + 3, CODES) == pytest.approx(0.0, abs=1e-9)


# mismatch and population


def test_unit_sigma_from_the_constants():
    # threshold 6.5 * 7 mV / sqrt(10), mobility 0.5 % / sqrt(10), width 3 nm / 5 um, length 3 nm / 2 um
    expected = np.sqrt(0.0143884**2 + 0.0015811**2 + 0.0006**2 + 0.0015**2)
    assert model.unit_sigma(GM_OVER_I) == pytest.approx(expected, rel=1e-5)
    assert model.unit_sigma(GM_OVER_I) == pytest.approx(0.014565, abs=1e-6)
    assert model.unit_sigma(0.0) == pytest.approx(np.sqrt(5.11e-6), rel=1e-5)


def test_typed_constants_match_the_kit():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        pytest.fail("PDK_ROOT is not set, so the kit's mismatch constants cannot be compared")
    path = Path(kit) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "sg13g2_moshv_mismatch.lib"
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    found = dict(re.findall(r"^\.param\s+sg13g2_hv_nmos_(\w+)_mm\s*=\s*(\S+)", path.read_text(), re.MULTILINE))
    assert float(found["delvto"]) == pytest.approx(model.VT_MISMATCH_V_UM, rel=1e-9)
    assert float(found["factuo"]) == pytest.approx(model.MOBILITY_MISMATCH_UM, rel=1e-9)
    assert float(found["dw"]) * 1e6 == pytest.approx(model.WIDTH_MISMATCH_UM, rel=1e-9)
    assert float(found["dl"]) * 1e6 == pytest.approx(model.LENGTH_MISMATCH_UM, rel=1e-9)


def test_population_is_repeatable_and_spread_by_sigma():
    units = ideal_units()
    first = model.population(units, 0.015, count=4000)
    assert np.array_equal(first, model.population(units, 0.015, count=4000))
    assert not np.array_equal(first, model.population(units, 0.015, count=4000, seed=2))

    # check one unit spreads by sigma and a segment by sigma / 4
    bit, segment = GROUPS.index("b0"), GROUPS.index("t0")
    assert np.std(first[:, bit]) / UNIT_A == pytest.approx(0.015, rel=0.05)
    assert np.std(first[:, segment]) / (16 * UNIT_A) == pytest.approx(0.015 / 4, rel=0.05)


def test_yield_of_tiny_and_absurd_spreads():
    units = ideal_units()
    v_op = LOAD_V - LOAD_OHM * 255 * UNIT_A
    for sigma, low, high in ((1e-4, 100.0, 100.0), (0.2, 0.0, 1.0)):
        currents = model.code_currents(model.population(units, sigma, count=300), np.zeros(len(GROUPS)),
                                       LOAD_OHM, LOAD_V, v_op)
        found = model.yield_pct(currents)
        print(f"sigma {sigma}: yield {found:.1f} %")
        assert low <= found <= high


# systematic offsets


@pytest.fixture(scope="module")
def cells():
    return model.read_placement(ROOT / "layout" / "placement.csv")


def test_gradient_shifts_span_two_millivolts(cells):
    for axis, index in (("x", 1), ("y", 0)):
        shifts = model.gradient_shifts(cells, axis)
        positions = {group: [cell[index] for cell in cells if cell[2] == group] for group in GROUPS}
        for group in GROUPS:
            expected = 2e-3 * (np.array(positions[group]) - 7.5) / 15
            assert shifts[group] == pytest.approx(expected, abs=1e-15)
        every = np.concatenate(list(shifts.values()))
        assert every.min() == pytest.approx(-1e-3) and every.max() == pytest.approx(1e-3)


def test_offsets_from_shifts_and_rises(cells):
    units = ideal_units()
    gm = UNIT_A * GM_OVER_I
    shifts = {group: np.zeros(model.SIZES[group]) for group in GROUPS}
    rises = {group: np.zeros(model.SIZES[group]) for group in GROUPS}
    shifts["t2"][0] = 1e-3
    rises["b1"][1] = 2e-4
    offsets = model.unit_offsets(units, shifts, rises)
    assert offsets["t2"][0] == pytest.approx(-gm * 1e-3, rel=1e-12)
    assert offsets["b1"][1] == pytest.approx(-gm * (1 + GMB_OVER_GM) * 2e-4, rel=1e-12)
    assert sum(np.count_nonzero(values) for values in offsets.values()) == 2

    # check the rise scales by 1 + 0.0039 * 78 from 27 C to 105 C
    row, col, group, rise_mv = cells[0]
    position = [cell for cell in cells if cell[2] == group].index(cells[0])
    assert model.source_rises(cells, 105)[group][position] == pytest.approx(rise_mv * 1.3042e-3, rel=1e-9)

    # check the common-centroid table leaves a small gradient INL
    gradient = model.unit_offsets(units, shifts=model.gradient_shifts(cells, "y"))
    currents = model.code_currents(model.group_currents(units, gradient), np.zeros(len(GROUPS)),
                                   LOAD_OHM, LOAD_V, LOAD_V - LOAD_OHM * 255 * UNIT_A)
    assert 0 < abs(model.worst_inl_dnl(currents)[0]) < 0.05


def test_bad_placement_fails(tmp_path, edit_lines):
    table = ROOT / "layout" / "placement.csv"
    for name, change, message in (
        ("model_no_rise.csv", lambda lines: [",".join(line.split(",")[:5]) for line in lines], "source_rise_mv"),
        ("model_short.csv", lambda lines: lines[:-1], "units"),
        ("model_twice.csv", lambda lines: lines + [lines[1]], "twice"),
    ):
        with pytest.raises(ValueError, match=message):
            model.read_placement(edit_lines(table, tmp_path / name, change))
