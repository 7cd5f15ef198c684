# Comparator bench: trips, decision times, noise, bus levels, idle current and decks

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import comparator as bench  # noqa: E402

RAIL = 1.2
DIFFERENCE = np.linspace(-4, 4, 801)
FREQUENCY = np.logspace(3, 9, 121)


def sweep(trip, rising=True, width=0.02):
    level = RAIL / (1 + np.exp(-(DIFFERENCE - trip) / width))
    return level if rising else RAIL - level


def settling(step, delay, high, stop=2e-6):
    """Return a record that sits at the other level and ramps to the final one in delay."""
    time = np.linspace(0, stop, 20001)
    share = np.clip((time - step) / delay, 0, 1)
    out = RAIL * share if high else RAIL * (1 - share)
    return time, out


def test_trip_of_a_rising_and_a_falling_sweep():
    assert bench.trip_point(DIFFERENCE, sweep(0.303), RAIL, rising=True) == pytest.approx(0.303, abs=5e-4)
    falling = sweep(-1.707, rising=False)
    assert bench.trip_point(DIFFERENCE, falling, RAIL, rising=False) == pytest.approx(-1.707, abs=5e-4)


def test_trip_in_the_wrong_sense_fails():
    with pytest.raises(ValueError, match="out runs from 1.200 V to 0.000 V, expected 0.000 V to 1.200 V"):
        bench.trip_point(DIFFERENCE, sweep(0.3, rising=False), RAIL, rising=True)


def test_trip_outside_the_sweep_fails():
    with pytest.raises(ValueError, match="trip is not within -4 to 4 uA"):
        bench.trip_point(DIFFERENCE, sweep(4.5), RAIL, rising=True)


def test_second_crossing_fails():
    out = sweep(0.3)
    out[(DIFFERENCE > 1.0) & (DIFFERENCE < 1.2)] = 0
    with pytest.raises(ValueError, match="crosses half the rail 3 times"):
        bench.trip_point(DIFFERENCE, out, RAIL, rising=True)


def test_unordered_or_short_sweep_fails():
    with pytest.raises(ValueError, match="must rise"):
        bench.trip_point(DIFFERENCE[::-1], sweep(0.3), RAIL, rising=True)
    with pytest.raises(ValueError, match="at least two points"):
        bench.trip_point(DIFFERENCE[:1], sweep(0.3)[:1], RAIL, rising=True)


def test_decision_time_of_either_edge():
    time, out = settling(1e-6, 150e-9, high=True)
    assert bench.decision_time(time, out, RAIL, 1e-6, 0.5e-6, high=True) == pytest.approx(135e-9, abs=0.5e-9)
    time, out = settling(1e-6, 300e-9, high=False)
    assert bench.decision_time(time, out, RAIL, 1e-6, 0.5e-6, high=False) == pytest.approx(270e-9, abs=0.5e-9)


def test_decision_counts_the_last_entry_into_the_level():
    time, out = settling(1e-6, 100e-9, high=True)
    out[(time > 1.2e-6) & (time < 1.25e-6)] = 0.5 * RAIL
    assert bench.decision_time(time, out, RAIL, 1e-6, 0.5e-6, high=True) == pytest.approx(250e-9, abs=0.5e-9)


def test_decision_at_the_wrong_level_fails():
    time, out = settling(1e-6, 150e-9, high=True)
    with pytest.raises(ValueError, match="just before the step"):
        bench.decision_time(time, out, RAIL, 1e-6, 0.5e-6, high=False)
    with pytest.raises(ValueError, match="out is 0.000 V 500 ns after the step"):
        bench.decision_time(time, np.zeros_like(out), RAIL, 1e-6, 0.5e-6, high=True)


def test_decision_that_does_not_settle_fails():
    time, out = settling(1e-6, 600e-9, high=True)
    with pytest.raises(ValueError, match="500 ns after the step"):
        bench.decision_time(time, out, RAIL, 1e-6, 0.5e-6, high=True)
    with pytest.raises(ValueError, match="does not hold the window"):
        bench.decision_time(time, out, RAIL, 1.8e-6, 0.5e-6, high=True)


def test_noise_of_a_single_pole():
    pole, density, gain = 7e6, 5e-12, 1.2e5
    transfer = gain / np.sqrt(1 + (FREQUENCY / pole) ** 2)
    rms, bandwidth = bench.noise_figures(FREQUENCY, density * transfer, np.full_like(FREQUENCY, density), 1e3)
    assert bandwidth == pytest.approx(np.pi / 2 * pole, rel=0.01)
    assert rms == pytest.approx(density * np.sqrt(np.pi / 2 * pole), rel=0.01)


def test_noise_from_the_lower_frequency_only():
    density = 5e-12 * np.sqrt(1 + 1e5 / FREQUENCY)
    full, _ = bench.noise_figures(FREQUENCY, 1e5 * density, density, 1e3)
    upper, _ = bench.noise_figures(FREQUENCY, 1e5 * density, density, 1e6)
    assert full ** 2 - upper ** 2 == pytest.approx((5e-12) ** 2 * (1e6 - 1e3 + 1e5 * np.log(1e3)), rel=0.02)


def test_garbled_noise_fails():
    output = np.full_like(FREQUENCY, 1e-7)
    with pytest.raises(ValueError, match="zero or negative"):
        bench.noise_figures(FREQUENCY, np.where(FREQUENCY > 1e6, 0, output), output, 1e3)
    with pytest.raises(ValueError, match="outside the sweep"):
        bench.noise_figures(FREQUENCY, output, output, 10)
    with pytest.raises(ValueError, match="one length"):
        bench.noise_figures(FREQUENCY, output[:-1], output, 1e3)


def test_bus_shift_takes_the_further_bus_in_either_order():
    vdda = np.array([3.3, 3.3, 3.3])
    near = np.array([2.80, 2.78, 2.75])
    far = np.array([2.80, 2.95, 2.70])
    assert bench.bus_shift(vdda, near, far) == pytest.approx(0.15)
    assert bench.bus_shift(vdda, far, near) == pytest.approx(0.15)
    with pytest.raises(ValueError, match="same number"):
        bench.bus_shift(vdda, near, far[:2])


def test_idle_current_adds_both_supplies():
    time = np.linspace(0, 1e-6, 101)
    analog = np.where(time < 0.5e-6, 1e-6, 2e-9)
    digital = np.full_like(time, -1e-9)
    assert bench.idle_current(time, analog, digital, 0.5e-6, 1e-6) == pytest.approx(3e-9, rel=1e-6)
    with pytest.raises(ValueError, match="does not hold the window"):
        bench.idle_current(time, analog, digital, 0.5e-6, 2e-6)
    with pytest.raises(ValueError, match="one value a time point"):
        bench.idle_current(time, analog[:-1], digital, 0.5e-6, 1e-6)


def test_largest_magnitude_in_either_order():
    assert bench.largest({"a": 0.2, "b": -0.5}) == ("b", -0.5)
    assert bench.largest({"b": -0.5, "a": 0.2}) == ("b", -0.5)
    assert bench.largest({"a": 0.5, "b": -0.2}) == ("a", 0.5)
    with pytest.raises(ValueError, match="no values"):
        bench.largest({})


def test_schedule_steps_around_each_trip():
    trips = {(40, "low"): -0.02, (160, "low"): 0.05, (40, "high"): 0.03, (160, "high"): -0.01}
    common, difference, select, decisions, stop = bench.decision_schedule(trips)
    assert [(case, rising) for case, _, rising in decisions] == [
        ((40, "low"), True), ((40, "low"), False), ((160, "low"), True), ((160, "low"), False),
        ((40, "high"), True), ((40, "high"), False), ((160, "high"), True), ((160, "high"), False)]
    times, values = np.array(difference).T
    common_times, common_values = np.array(common).T
    select_times, select_values = np.array(select).T
    assert np.all(np.diff(times) >= 0)
    for (common_ua, chop), step, rising in decisions:
        trip = trips[(common_ua, chop)]
        before, after = (trip - 8, trip + 0.1) if rising else (trip + 8, trip - 0.1)
        assert np.interp(step, times, values) == pytest.approx(before)
        assert np.interp(step + bench.EDGE_S, times, values) == pytest.approx(after)
        assert np.interp(step, common_times, common_values) == common_ua
        assert np.interp(step, select_times, select_values) == bench.CHOPS.index(chop)
        assert step + bench.WINDOW_S <= stop


def test_decks_read_the_nodes_they_write(tmp_path):
    common = bench.common_lines(tmp_path / "h.spice", tmp_path / "n.spice", None)
    text, points = bench.sweep_deck(common)
    assert points == 801
    assert text.count("dc vdifference -4 4 0.01") == 4
    assert "wrdata trip_160_high.txt v(difference) v(out) v(vddd)" in text
    text, points = bench.noise_deck(common, {(40, "low"): 0.02, (160, "low"): -0.03})
    assert points == 121
    assert "alter vdifference dc=-1.030000" in text
    assert [line for line in text.splitlines() if line.startswith("setplot")] == [
        "setplot noise1", "setplot noise3", "setplot noise5", "setplot noise7"]
    assert "venable enable_drive 0 0" in bench.idle_deck(common)


def test_load_cell_comes_from_the_kit_only_when_missing(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt comparator a b\n.ends comparator\n.subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    assert bench.standard_cells(netlist) is None
    netlist.write_text(".subckt comparator a b\n.ends comparator\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ValueError, match="sg13g2_stdcell.spice is missing"):
        bench.standard_cells(netlist)


def test_missing_inputs_fail(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    assert "cannot run without SIGNOFF_HEADER" in capsys.readouterr().out

    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a\n.ends other\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert bench.main() == 1
    assert "holds no .subckt comparator" in capsys.readouterr().out
