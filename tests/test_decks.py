"""Tests of the deck set-up and the ngspice session of the command benches."""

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


# command session


DIVIDER = "* divider\nvdd top 0 1.2\nr1 top mid 1k\nr2 mid 0 3k\n.end\n"


def start_session(folder, body=DIVIDER, timeout=60):
    """Open a session on a small deck with a start-up file of its own."""
    init = folder / "init"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / "deck.cir"
    deck.write_text(body)
    print(f"starting ngspice on {deck}")
    return decks.Session(deck, folder, init, folder / "session.log", timeout=timeout)


def test_session_known_operating_point(tmp_path):
    with start_session(tmp_path) as run:
        run.command("op")
        assert run.values(["v(mid)", "i(vdd)"]) == {"v(mid)": pytest.approx(0.9, rel=1e-9),
                                                    "i(vdd)": pytest.approx(-0.3e-3, rel=1e-9)}

        # the run keeps its circuit between commands
        run.command("alter r2 1k\nop")
        assert run.values(["v(mid)"]) == {"v(mid)": pytest.approx(0.6, rel=1e-9)}
    assert "v(mid) = 6" in (tmp_path / "session.log").read_text()


def test_session_fails_on_a_missing_value(tmp_path):
    with start_session(tmp_path) as run:
        run.command("op")
        with pytest.raises(ValueError, match=r"no value for v\(nothing\)"):
            run.values(["v(mid)", "v(nothing)"])


def test_session_fails_on_an_ngspice_error(tmp_path):
    with start_session(tmp_path) as run:
        with pytest.raises(ValueError, match="ngspice fault during alter r9 1k: Error: no such device"):
            run.command("alter r9 1k")


def test_session_keeps_a_tolerated_error_and_fails_on_another(tmp_path):
    with start_session(tmp_path) as run:
        run.tolerated = decks.re.compile(r"^Error: tolerated \d+")
        run.command("echo Error: tolerated 7")
        assert run.kept == ["Error: tolerated 7"]
        with pytest.raises(ValueError, match="Error: something else"):
            run.command("echo Error: something else")


def test_session_fails_on_a_bad_deck(tmp_path):
    with pytest.raises(ValueError, match="unknown subckt"):
        start_session(tmp_path, DIVIDER.replace(".end", "x1 mid 0 nothing\n.end"))


def test_session_fails_when_ngspice_ends(tmp_path):
    with start_session(tmp_path) as run:
        with pytest.raises(ValueError, match="ngspice ended during: quit"):
            run.command("quit")


def test_session_fails_on_a_time_out(tmp_path):
    with start_session(tmp_path, timeout=2) as run:
        with pytest.raises(ValueError, match="ngspice ended during: tran"):
            run.command("tran 1f 1m 0 1f")
