#!/usr/bin/env python3
# Replica bias loop bench

import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dash_steer import waveform  # noqa: E402
from dash_steer.linearity import check_log  # noqa: E402
from dash_steer.decks import (CORE, bench_environment, check_inputs, definitions, logical_lines,  # noqa: E402
                              model_split, run_deck, strip_comment, subckt_span, write_spiceinit)

SUPPLIES = ROOT / "benches" / "supplies.inc"
NEXT_STAGE = ROOT / "benches" / "next_stage.inc"
CORE_NAME = "dash_steer_core"
CORE_INSTANCE = "xcore"
BIAS_NAME = "bias"
REPLICA = re.compile(r"xrep\d+", re.IGNORECASE)
GATE_NET = "vbias"
BREAK_GATE = "loop_gate"
BREAK_DRIVE = "loop_drive"

# The break inductor must stay open against the return node at the first frequency. That
# node is a cascode drain of up to some megaohms, and 1 GH is 6 TOhm at 1 kHz.
BREAK_INDUCTANCE = "1g"
BREAK_CAPACITANCE = "1"

START_HZ = 1e3
STOP_HZ = 1e9
POINTS_PER_DECADE = 20
REFERENCE = "50u"
# The calibration buses float while every calibration switch is off, so every node
# gets 1 TOhm to ground.
OPTIONS = "reltol=1e-5 abstol=1e-13 rshunt=1e12"

LINE = re.compile(r"(seg|bit)\d+")
AWAKE = re.compile(r".*(sleep|hold).*|pd")

# calibration lines at rest: trims at code 32, sub-LSB lines, parks, calibration
# switches and the comparator off
REST_HIGH = re.compile(r"trim_\w+_5")
REST_LOW = re.compile(r"trim_\w+_[0-4]|sub\d|park_\w+|cal_\w+|chop|cmp_en")
OUTPUTS = ("cmp_out",)


def subckt_ports(text, name):
    """Return the port names of one subcircuit, lower case, in their order."""
    joined = logical_lines(text.splitlines())
    start, _ = subckt_span(joined, name)
    words = strip_comment(joined[start][1]).lower().split()[2:]
    return [word for word in words if "=" not in word and word != "params:"]


def instance_of(text, parent, child):
    """Return (instance name, nodes) of the one instance of child inside parent."""
    joined = logical_lines(text.splitlines())
    start, end = subckt_span(joined, parent)
    found = []
    for _, line in joined[start + 1:end]:
        tokens = strip_comment(line).lower().split()
        if not tokens or not tokens[0].startswith("x"):
            continue
        nodes, model, _ = model_split(tokens)
        if model == child:
            found.append((tokens[0], nodes))
    if len(found) != 1:
        raise ValueError(f"{parent} holds {len(found)} instances of {child}, expected one")
    return found[0]


def break_loop(text):
    """Move every replica gate in the bias subcircuit onto the break node.

    Return the rewritten text and the replica names. The break is an inductor from
    vbias to the replica gates, closed at DC, and a capacitor from the gates to an
    AC source. Raise ValueError when no replica is found or one does not match.
    """
    lines = text.splitlines()
    joined = logical_lines(lines)
    start, end = subckt_span(joined, BIAS_NAME)

    # check the ports and the new node names
    ports = subckt_ports(text, BIAS_NAME)
    if GATE_NET not in ports:
        raise ValueError(f".subckt {BIAS_NAME} has no port {GATE_NET} (has {' '.join(ports)})")
    used = {token.lower() for _, line in joined[start:end + 1] for token in strip_comment(line).split()}
    for node in (BREAK_GATE, BREAK_DRIVE):
        if node in used:
            raise ValueError(f"node name {node} is already used in {BIAS_NAME}")

    # rewrite the replica gates
    replaced = {}
    replicas = []
    for k in range(start + 1, end):
        tokens = strip_comment(joined[k][1]).split()
        if not tokens or not REPLICA.fullmatch(tokens[0]):
            continue
        nodes, _, _ = model_split(tokens)
        if len(nodes) != 4:
            raise ValueError(f"replica {tokens[0]} has {len(nodes)} nodes, expected 4: {' '.join(tokens)}")
        if tokens[2].lower() != GATE_NET:
            raise ValueError(f"replica {tokens[0]} has its gate on {tokens[2]}, expected {GATE_NET}")
        tokens[2] = BREAK_GATE
        replaced[k] = " ".join(tokens)
        replicas.append(tokens[0].lower())
    if not replicas:
        raise ValueError(f"no xrep device in .subckt {BIAS_NAME}, so the loop cannot be broken")

    # put the break before .ends
    output = []
    for k in range(len(joined)):
        if k in replaced:
            output.append(replaced[k])
            continue
        if k == end:
            output += [
                f"lloop_break {GATE_NET} {BREAK_GATE} {BREAK_INDUCTANCE}",
                f"cloop_break {BREAK_GATE} {BREAK_DRIVE} {BREAK_CAPACITANCE}",
                f"vloop_break {BREAK_DRIVE} 0 dc 0 ac 1",
            ]
        first = joined[k][0]
        last = joined[k + 1][0] if k + 1 < len(joined) else len(lines)
        output += lines[first:last]
    return "\n".join(output) + "\n", replicas


def core_connections(ports):
    """Return (bench lines, instance nodes) that hold every core port awake at code 255.

    Lines are driven high and sleep-like or hold-like ports low, each through 1 kOhm.
    Raise ValueError on a port that the bench does not know.
    """
    lines = ["vline line_drive 0 {vddd}", "vawake awake_drive 0 0"]
    nodes = []
    unknown = []
    for port in ports:
        if port in ("iref", "ioutp", "ioutn", "vdda", "vssa", "vddd"):
            nodes.append(port)
        elif port == "vssd":
            nodes.append("vssa")
        elif LINE.fullmatch(port):
            lines.append(f"rline_{port} line_drive {port} 1k")
            nodes.append(port)
        elif AWAKE.fullmatch(port) or REST_LOW.fullmatch(port):
            lines.append(f"rawake_{port} awake_drive {port} 1k")
            nodes.append(port)
        elif REST_HIGH.fullmatch(port):
            lines.append(f"rline_{port} line_drive {port} 1k")
            nodes.append(port)
        elif port in OUTPUTS:
            nodes.append(port)
        else:
            unknown.append(port)
    if unknown:
        raise ValueError(f"{CORE_NAME} port {', '.join(unknown)} has no connection in the loop bench")
    missing = [port for port in ("iref", "ioutp", "ioutn", "vdda", "vssa") if port not in ports]
    if missing:
        raise ValueError(f"{CORE_NAME} has no port {', '.join(missing)}")
    return lines, nodes


def return_net(core_text, bias_ports):
    """Return the core's net on the bias block's vbias port."""
    _, nodes = instance_of(core_text, CORE_NAME, BIAS_NAME)
    if len(nodes) != len(bias_ports):
        raise ValueError(f"{BIAS_NAME} instance in {CORE_NAME} has {len(nodes)} nodes, "
                         f"the subcircuit {len(bias_ports)} ports")
    return nodes[bias_ports.index(GATE_NET)]


def loop_deck(header, netlist, core_ports, bias_instance, vbias_net):
    """Return the deck: operating point at code 255, then the AC sweep of the loop gain."""
    ties, nodes = core_connections(core_ports)
    returned = f"v({CORE_INSTANCE}.{vbias_net})"
    injected = f"v({CORE_INSTANCE}.{bias_instance}.{BREAK_GATE})"
    decades = np.log10(STOP_HZ / START_HZ)
    return "\n".join([
        "* replica bias loop gain",
        f".include {header}",
        f".include {netlist}",
        f".include {CORE}",
        f".include {SUPPLIES}",
        f".include {NEXT_STAGE}",
        f".options {OPTIONS}",
        "",
        "* reference",
        f"iref vdda_ref iref {REFERENCE}",
        "",
        "* lines at code 255, sleep and hold low",
        *ties,
        "",
        f"{CORE_INSTANCE} {' '.join(nodes)} {CORE_NAME}",
        "",
        ".control",
        "op",
        f"let op_vbias = {returned}",
        "let op_full_scale = i(vsense_p)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata op.txt op_vbias op_full_scale",
        "destroy all",
        f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
        f"let loop = -{returned} / {injected}",
        "let frequency_hz = real(frequency)",
        "let loop_re = real(loop)",
        "let loop_im = imag(loop)",
        "wrdata loop.txt frequency_hz loop_re loop_im",
        ".endc",
        ".end",
        "",
    ]), int(round(decades * POINTS_PER_DECADE)) + 1


def read_loop(path, points):
    """Return (frequency in Hz, complex loop gain) of the AC sweep."""
    table = waveform.read_table(path, ["frequency_hz", "loop_re", "loop_im"])
    frequency = table["frequency_hz"]
    if len(frequency) != points:
        raise ValueError(f"{path}: {len(frequency)} frequencies, expected {points}")
    return frequency, table["loop_re"] + 1j * table["loop_im"]


def loop_figures(frequency, gain):
    """Return the phase margin, crossover and low-frequency gain of a loop gain.

    The phase is unwrapped from the first frequency, where a negative feedback loop
    must lie within 90 degrees of zero. Raise ValueError when the gain starts below
    unity, never falls through it, or crosses it more than once.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or len(frequency) < 2:
        raise ValueError("frequency and loop gain must be one-dimensional, of one length, at least two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise ValueError("non-finite frequency or loop gain")
    if not (frequency[0] > 0 and np.all(np.diff(frequency) > 0)):
        raise ValueError("frequencies must be positive and rising")
    if np.any(gain == 0):
        raise ValueError("loop gain is zero at some frequency")

    # unwrap the phase from the first point
    gain_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) >= 90:
        raise ValueError(f"loop gain phase is {phase[0]:.1f} deg at {frequency[0]:g} Hz, "
                         "so the loop is not negative feedback there")
    if gain_db[0] <= 0:
        raise ValueError(f"loop gain starts below unity ({gain_db[0]:.2f} dB at {frequency[0]:g} Hz)")

    # find the one unity crossing
    above = gain_db > 0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if len(crossings) == 0:
        raise ValueError(f"loop gain never falls to unity up to {frequency[-1]:g} Hz "
                         f"({gain_db[-1]:.2f} dB there)")
    if len(crossings) > 1:
        places = ", ".join(f"{frequency[k]:.4g} Hz" for k in crossings)
        raise ValueError(f"loop gain crosses unity {len(crossings)} times, near {places}")

    # interpolate in log frequency
    k = crossings[0]
    share = gain_db[k] / (gain_db[k] - gain_db[k + 1])
    log_frequency = np.log10(frequency)
    crossover = 10 ** (log_frequency[k] + share * (log_frequency[k + 1] - log_frequency[k]))
    phase_at_crossover = phase[k] + share * (phase[k + 1] - phase[k])
    return {
        "phase_margin_deg": 180 + phase_at_crossover,
        "crossover_hz": crossover,
        "loop_gain_db": gain_db[0],
        "phase_start_deg": phase[0],
    }


def main():
    # read the environment
    try:
        header, netlist, folder = bench_environment("loop")
    except ValueError as error:
        print(error)
        return 1
    print(f"loop bench at corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')} in {folder}", flush=True)

    try:
        check_inputs(header, netlist, includes=(CORE,))
        for path in (SUPPLIES, NEXT_STAGE):
            if not path.is_file():
                raise ValueError(f"{path} is missing")
            if definitions(path, "unit_array") or definitions(path, BIAS_NAME):
                raise ValueError(f"{path} brings its own unit_array or {BIAS_NAME}")
        if definitions(CORE, BIAS_NAME):
            raise ValueError(f"{CORE} brings its own {BIAS_NAME}, which would hide the broken loop")

        # break the loop in the bench's copy of the netlist
        text = netlist.read_text()
        rewritten, replicas = break_loop(text)
        rewritten_path = folder / "netlist_loop.spice"
        rewritten_path.write_text(rewritten)
        print(f"Loop broken at the gates of {', '.join(replicas)} in {BIAS_NAME}.")

        # connect the core from its own port list
        core_text = CORE.read_text()
        core_ports = subckt_ports(core_text, CORE_NAME)
        bias_instance, _ = instance_of(core_text, CORE_NAME, BIAS_NAME)
        vbias_net = return_net(core_text, subckt_ports(rewritten, BIAS_NAME))
        deck, points = loop_deck(header, rewritten_path, core_ports, bias_instance, vbias_net)
        print(f"Core ports: {' '.join(core_ports)}.")
        print(f"The loop returns on {vbias_net}, the vbias port of {bias_instance}.")
        deck_path = folder / "loop.sp"
        for name in ("op.txt", "loop.txt"):
            (folder / name).unlink(missing_ok=True)
        deck_path.write_text(deck)
        init_folder = write_spiceinit(folder / "spiceinit")
    except (OSError, ValueError) as error:
        print(f"loop bench fails: {error}")
        return 1

    started = time.monotonic()
    faults = run_deck(deck_path, folder, init_folder)
    print(f"ngspice took {time.monotonic() - started:.1f} s")
    if faults:
        for fault in faults:
            print(f"FAILED {fault}")
        return 1

    try:
        check_log(deck_path.with_suffix(".log"))
        point = waveform.read_table(folder / "op.txt", ["op_vbias", "op_full_scale"])
        print(f"Operating point at code 255: vbias {point['op_vbias'][0]:.4f} V, "
              f"full scale {point['op_full_scale'][0] * 1e3:.4f} mA.")
        frequency, gain = read_loop(folder / "loop.txt", points)
        figures = loop_figures(frequency, gain)
    except (OSError, ValueError) as error:
        print(f"loop bench fails: {error}")
        return 1

    print(f"Loop gain phase {figures['phase_start_deg']:.2f} deg at {frequency[0]:g} Hz.")
    print(f"phase_margin_deg = {figures['phase_margin_deg']:.2f}")
    print(f"crossover_mhz = {figures['crossover_hz'] * 1e-6:.4f}")
    print(f"loop_gain_db = {figures['loop_gain_db']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
