"""Connections of the logic blocks in the generated macro views."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "analog"))

import netlists  # noqa: E402

ENGINE = ROOT / "build" / "cal_engine.spice"
GROUPS = ["b2", "b3"] + [f"t{k}" for k in range(15)]


def subckt_ports(path, name):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise AssertionError(f"{path} has no subcircuit {name}")


def instance(path, label):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0] == label:
            return words[1:]
    raise AssertionError(f"{path} has no instance {label}")


def core_nets_of_engine_port(port):
    """Return the core port that an engine output must drive, from the engine's own port name."""
    if port.startswith("trim") and port[4:].isdigit():
        index = int(port[4:])
        return f"trim_{GROUPS[index // 6]}_{index % 6}"
    if port.startswith("park") and port[4:].isdigit():
        return netlists.PARKS[int(port[4:])]
    if port.startswith("cal_switch"):
        return netlists.CAL_LINES[int(port[10:])]
    return port


@pytest.fixture(scope="module")
def engine_ports():
    if not ENGINE.is_file():
        pytest.fail(f"{ENGINE} is missing, run make build first")
    return subckt_ports(ENGINE, "cal_engine")


def test_engine_lines_follow_the_engine_ports(engine_ports):
    outputs = engine_ports[engine_ports.index("trim_rdata5") + 1:]
    assert [core_nets_of_engine_port(port) for port in outputs] == netlists.ENGINE_LINES


def test_product_view_joins_each_engine_port_to_its_core_net(engine_ports):
    nets = instance(ROOT / "analog" / "dash_steer.spice", "xengine")[:-1]
    assert len(nets) == len(engine_ports)
    for port, net in zip(engine_ports, nets):
        assert net == core_nets_of_engine_port(port), port


def test_core_instance_names_its_control_ports():
    ports = subckt_ports(ROOT / "analog" / "dash_steer_core.spice", "dash_steer_core")
    nets = instance(ROOT / "analog" / "dash_steer.spice", "xcore")[:-1]
    controls = {port: net for port, net in zip(ports, nets) if port in netlists.CONTROLS}
    assert controls == {line: line for line in netlists.CONTROLS}


@pytest.mark.parametrize("view", ["dash_steer_cosim", "dash_steer_cosim_forced"])
def test_cosim_outputs_follow_the_wrapper(view, engine_ports):
    text = (ROOT / "analog" / "dash_steer_cosim.spice").read_text()
    body = text.split(f".subckt {view} ")[1].split(f".ends {view}")[0]
    logic = [line for line in body.splitlines() if line.startswith("alogic ")][0]
    outputs = logic.split("] [")[1].rstrip("] macro_logic").split()
    engine = [core_nets_of_engine_port(port) for port in engine_ports[engine_ports.index("cal_busy"):]]
    assert [name[:-2] for name in outputs] == netlists.FRONT_END_OUTPUTS + engine


def test_engine_cosim_outputs_follow_the_engine(engine_ports):
    logic = instance(ROOT / "analog" / "dash_steer_engine_cosim.spice", "aengine")
    outputs = " ".join(logic).split("] [")[1].split("]")[0].split()
    engine = [core_nets_of_engine_port(port) for port in engine_ports[engine_ports.index("cal_busy"):]]
    assert [name[:-2] for name in outputs] == engine
