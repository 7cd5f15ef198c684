# Loop bench: the break in the bias netlist, core connections and phase margin

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop as bench  # noqa: E402

# Bias stand-in with a continuation line, a device on vbias that is no replica, and a
# second subcircuit whose replica-like names must stay as they are
BIAS = """\
* bias stand-in
.subckt bias iref vbias vcas hold_hv vdda vssa
xrcas vbias vcas nrep vssa sg13_hv_nmos w=10u l=1u ng=2
xrep1 nrep vbias vssa vssa sg13_hv_nmos
+ w=5u l=2u
XREP2 nrep VBIAS vssa vssa sg13_hv_nmos w=5u l=2u
xsink vp vbias vssa vssa sg13_hv_nmos w=5u l=2u
xhold vcas hold_hv vssa vssa sg13_hv_nmos w=1u l=0.45u
.ends bias

.subckt other vbias vssa
xrep1 vssa vbias vssa vssa sg13_hv_nmos w=5u l=2u
.ends other
"""

CORE = """\
.subckt dash_steer_core iref ioutp ioutn sleep hold seg0 seg1 bit0 vdda vssa vddd vssd
xbias iref bias_gate vcas hold_hv vdda vssa bias
xarray t0 b0 dump bias_gate vssa unit_array
.ends dash_steer_core
"""

FREQUENCY = np.logspace(3, 9, 121)


def single_pole(gain, pole):
    return gain / (1 + 1j * FREQUENCY / pole)


def two_pole(gain, first, second):
    return gain / ((1 + 1j * FREQUENCY / first) * (1 + 1j * FREQUENCY / second))


def test_replica_gates_move_to_the_break():
    text, replicas = bench.break_loop(BIAS)
    lines = text.splitlines()
    assert replicas == ["xrep1", "xrep2"]
    assert "xrep1 nrep loop_gate vssa vssa sg13_hv_nmos w=5u l=2u" in lines
    assert "XREP2 nrep loop_gate vssa vssa sg13_hv_nmos w=5u l=2u" in lines
    assert "xsink vp vbias vssa vssa sg13_hv_nmos w=5u l=2u" in lines
    assert "xrep1 vssa vbias vssa vssa sg13_hv_nmos w=5u l=2u" in lines
    end = lines.index(".ends bias")
    assert lines[end - 3:end] == ["lloop_break vbias loop_gate 1g", "cloop_break loop_gate loop_drive 1",
                                  "vloop_break loop_drive 0 dc 0 ac 1"]


def test_netlist_without_replica_fails():
    text = "\n".join(line for line in BIAS.splitlines() if not line.lower().startswith(("xrep", "+")))
    with pytest.raises(ValueError, match="no xrep device"):
        bench.break_loop(text)


def test_replica_off_vbias_fails():
    with pytest.raises(ValueError, match="xrep1 has its gate on vcas"):
        bench.break_loop(BIAS.replace("xrep1 nrep vbias", "xrep1 nrep vcas"))


def test_missing_or_repeated_bias_fails():
    with pytest.raises(ValueError, match="no .subckt bias"):
        bench.break_loop(BIAS.replace(".subckt bias", ".subckt bias_old"))
    with pytest.raises(ValueError, match="defined 2 times"):
        bench.break_loop(BIAS + BIAS)


def test_break_node_already_used_fails():
    with pytest.raises(ValueError, match="loop_gate is already used"):
        bench.break_loop(BIAS.replace("xsink vp", "xsink loop_gate"))


def test_core_held_awake_at_full_scale():
    ports = bench.subckt_ports(CORE, "dash_steer_core")
    lines, nodes = bench.core_connections(ports)
    assert nodes == ["iref", "ioutp", "ioutn", "sleep", "hold", "seg0", "seg1", "bit0",
                     "vdda", "vssa", "vddd", "vssa"]
    assert "rawake_sleep awake_drive sleep 1k" in lines
    assert "rawake_hold awake_drive hold 1k" in lines
    assert "rline_bit0 line_drive bit0 1k" in lines
    assert "vline line_drive 0 {vddd}" in lines and "vawake awake_drive 0 0" in lines


def test_unknown_core_port_fails():
    with pytest.raises(ValueError, match="port trim_we has no connection"):
        bench.core_connections(["iref", "ioutp", "ioutn", "trim_we", "vdda", "vssa"])


def test_return_net_follows_the_bias_ports():
    ports = bench.subckt_ports(BIAS, "bias")
    assert bench.return_net(CORE, ports) == "bias_gate"
    assert bench.instance_of(CORE, "dash_steer_core", "bias")[0] == "xbias"
    with pytest.raises(ValueError, match="6 nodes, the subcircuit 5 ports"):
        bench.return_net(CORE, [port for port in ports if port != "hold_hv"])


def test_deck_reads_the_loop_at_the_break():
    ports = ["iref", "ioutp", "ioutn", "sleep", "vdda", "vssa", "vddd", "vssd"]
    deck, points = bench.loop_deck(Path("/h.spice"), Path("/n.spice"), ports, "xbias", "vbias")
    assert points == 121
    assert "ac dec 20 1000 1e+09" in deck
    assert "let loop = -v(xcore.vbias) / v(xcore.xbias.loop_gate)" in deck
    assert "xcore iref ioutp ioutn sleep vdda vssa vddd vssa dash_steer_core" in deck


def test_single_pole_margin():
    figures = bench.loop_figures(FREQUENCY, single_pole(1000, 1e4))
    crossover = 1e4 * np.sqrt(1000 ** 2 - 1)
    assert figures["crossover_hz"] == pytest.approx(crossover, rel=1e-3)
    assert figures["phase_margin_deg"] == pytest.approx(180 - np.degrees(np.arctan(crossover / 1e4)), abs=0.05)
    assert figures["loop_gain_db"] == pytest.approx(20 * np.log10(1000 / np.sqrt(1.01)), abs=1e-6)


def test_two_pole_margin():
    # solve (1 + u / p1^2)(1 + u / p2^2) = A^2 for u = f^2
    gain, first, second = 1000, 1e4, 5e6
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    crossover = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(crossover / first) + np.arctan(crossover / second))
    figures = bench.loop_figures(FREQUENCY, two_pole(gain, first, second))
    assert figures["crossover_hz"] == pytest.approx(crossover, rel=1e-3)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.05)
    assert 35 < margin < 45


def test_positive_feedback_fails():
    with pytest.raises(ValueError, match="not negative feedback"):
        bench.loop_figures(FREQUENCY, -single_pole(1000, 1e4))


def test_gain_that_never_falls_to_unity_fails():
    with pytest.raises(ValueError, match="never falls to unity"):
        bench.loop_figures(FREQUENCY, single_pole(1000, 1e7))


def test_gain_below_unity_from_the_start_fails():
    with pytest.raises(ValueError, match="starts below unity"):
        bench.loop_figures(FREQUENCY, single_pole(0.5, 1e4))


def test_second_unity_crossing_fails():
    # lift a resonance of Q 30 at 100 MHz above unity after the first crossing
    peak = 1 / (1 - (FREQUENCY / 1e8) ** 2 + 1j * FREQUENCY / (30 * 1e8))
    with pytest.raises(ValueError, match="crosses unity 3 times"):
        bench.loop_figures(FREQUENCY, single_pole(1000, 1e4) * peak)


def test_truncated_or_garbled_sweep_fails(tmp_path):
    path = tmp_path / "loop.txt"
    rows = [f"{f:.6e} {f:.6e} {g.real:.6e} {g.imag:.6e}" for f, g in zip(FREQUENCY, single_pole(1000, 1e4))]
    path.write_text("frequency frequency_hz loop_re loop_im\n" + "\n".join(rows[:60]) + "\n")
    with pytest.raises(ValueError, match="60 frequencies, expected 121"):
        bench.read_loop(path, 121)
    path.write_text("frequency frequency_hz loop_re\n" + "\n".join(row.rsplit(" ", 1)[0] for row in rows) + "\n")
    with pytest.raises(ValueError, match="no column loop_im"):
        bench.read_loop(path, 121)
    path.write_text("frequency frequency_hz loop_re loop_im\n" + "\n".join(rows).replace("e+01", "e+0x", 1) + "\n")
    with pytest.raises(ValueError, match="not a number"):
        bench.read_loop(path, 121)
