"""Tests of the deck set-up of the command benches."""

import pytest

from dash_steer import decks
from scripts import run_script


def write_deck(folder, body):
    (folder / "stage.inc").write_text("* stage\n")
    deck = folder / "bench.sp"
    deck.write_text(body)
    return deck


def test_deck_gets_header_netlist_and_absolute_includes(tmp_path):
    deck = write_deck(tmp_path, "* bench\n.include stage.inc\nxdut a b dash_steer\n.end\n")
    text = decks.command_deck(deck, "/run/header.spice", "/run/cells.spice", tmp_path)
    lines = text.splitlines()
    assert lines[:3] == ["* bench", ".include /run/header.spice", ".include /run/cells.spice"]
    assert f".include {tmp_path / 'stage.inc'}" in lines
    assert "xdut a b dash_steer" in lines


def test_deck_links_root_files_into_the_run_folder(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (tmp_path / "logic.inc").write_text('* logic\n.model logic d_cosim sim_args=["$ROOT/rtl/front_end.sv"]\n')
    deck = write_deck(tmp_path, "* bench\n.include logic.inc\n.end\n")
    text = decks.command_deck(deck, "/h", "/n", run)
    assert f".include {run / 'logic.inc'}" in text.splitlines()
    assert 'sim_args=["./root_front_end.sv"]' in (run / "logic.inc").read_text()
    assert (run / "root_front_end.sv").resolve() == decks.ROOT / "rtl" / "front_end.sv"


def test_deck_refuses_a_missing_root_file(tmp_path):
    (tmp_path / "logic.inc").write_text('* logic\n.model logic d_cosim sim_args=["$ROOT/build/nothing.vvp"]\n')
    deck = write_deck(tmp_path, "* bench\n.include logic.inc\n.end\n")
    with pytest.raises(ValueError, match="nothing.vvp is missing"):
        decks.command_deck(deck, "/h", "/n", tmp_path)


def test_deck_refuses_a_missing_include(tmp_path):
    deck = write_deck(tmp_path, "* bench\n.include missing.inc\n.end\n")
    with pytest.raises(ValueError, match="missing"):
        decks.command_deck(deck, "/h", "/n", tmp_path)


def test_deck_needs_its_title_line(tmp_path):
    deck = write_deck(tmp_path, ".include stage.inc\n.end\n")
    with pytest.raises(ValueError, match="title"):
        decks.command_deck(deck, "/h", "/n", tmp_path)


def test_environment_names_what_is_missing(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n"))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(ValueError, match="SIGNOFF_DIR, SIGNOFF_TEMP"):
        decks.bench_environment("wakeup", ["SIGNOFF_TEMP"])


def test_environment_makes_the_run_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    header, netlist, folder = decks.bench_environment("wakeup")
    assert (header, netlist, folder) == (tmp_path / "h", tmp_path / "n", tmp_path / "run")
    assert folder.is_dir()


def test_transient_bench_fails_without_its_environment(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    result = run_script("benches/transient.py", tmp_path, "wakeup", "--release", "100n")
    assert result.returncode != 0
    assert "cannot run without SIGNOFF_HEADER, SIGNOFF_NETLIST" in result.stdout
    assert not result.figures


def test_transient_bench_refuses_an_unknown_bench(tmp_path):
    result = run_script("benches/transient.py", tmp_path, "glitch")
    assert result.returncode != 0
    assert "invalid choice" in result.stderr
