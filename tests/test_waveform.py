"""Tests of the wrdata reader."""

import numpy as np
import pytest

from dash_steer.waveform import read_table, run_file


def test_reads_ngspice_sweep(cases):
    table = read_table(cases / "sweep_bowed.txt", ["i(vsense_n)"])
    assert list(table) == ["v-sweep", "i(vsense_n)"]
    assert len(table["v-sweep"]) == 256
    assert table["i(vsense_n)"][0] == pytest.approx(2.56e-3)
    assert table["i(vsense_n)"][255] == pytest.approx(1e-5)


def test_reads_ngspice_transient(cases):
    table = read_table(cases / "wakeup_ring.txt", ["i(vsense_p)", "i(vsense_ref)"])
    assert list(table) == ["time", "i(vsense_p)", "i(vsense_ref)"]
    assert table["time"][0] == 0
    assert np.all(np.diff(table["time"]) > 0)
    assert table["time"][-1] == pytest.approx(2e-6)
    assert np.all(table["i(vsense_ref)"] == pytest.approx(2.5575e-3))


def test_scale_can_be_requested(cases):
    table = read_table(cases / "wakeup_ring.txt", ["time", "i(vsense_p)"])
    assert list(table) == ["time", "i(vsense_p)"]


GOOD = " time  i(vsense_p)\n 0.0  1.0e-3\n 1.0e-9  2.0e-3\n"


@pytest.mark.parametrize(
    "text, reason",
    [
        ("", "empty"),
        ("\n  \n", "empty"),
        (" time  i(vsense_p)\n", "no data"),
        (" time  i(vsense_x)\n 0.0  1.0\n", "no column"),
        (GOOD + " 2.0e-9\n", "1 fields"),
        (GOOD + " 2.0e-9  3.0e-3  4.0e-3\n", "3 fields"),
        (GOOD + " 2.0e-9  3.0e-3x\n", "not a number"),
        (GOOD + " 2.0e-9  nan\n", "non-finite"),
        (GOOD + " 2.0e-9  -inf\n", "non-finite"),
        (GOOD + GOOD, "not a number"),
    ],
    ids=["empty", "blank", "header-only", "missing-column", "short-row", "long-row", "garbled", "nan", "inf", "two-headers"],
)
def test_bad_tables_raise(tmp_path, text, reason):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=reason) as error:
        read_table(path, ["i(vsense_p)"])
    assert str(path) in str(error.value)


def test_missing_file_raises(tmp_path):
    path = tmp_path / "absent.txt"
    with pytest.raises(ValueError, match="cannot read") as error:
        read_table(path, ["i(vsense_p)"])
    assert str(path) in str(error.value)


def test_run_file_needs_signoff_dir(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ValueError, match="SIGNOFF_DIR"):
        run_file("sweep.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_file("sweep.txt") == tmp_path / "sweep.txt"
