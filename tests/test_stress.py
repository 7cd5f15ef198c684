"""Tests of the lv device stress readers and the stress post script."""

from collections import Counter

import numpy as np
import pytest

import stress_post
from dash_steer.stress import GROUND_NETS, held, read_devices, read_stress, worst_stress

DEVICES_TABLE = """# device drain gate source bulk
xa.xn   a_d  g    vssa vssa
xb.xp   b_d  g    vddd vddd  # a p device
xc.xn   c_d  c_g  0    gnd
"""


def grid(stop=100e-9, step=0.1e-9):
    return np.arange(0, stop + step / 2, step)


def pulse(time, begin, end, level, base=0.0, edge=0.1e-9):
    """Return a trapezoid from base to level, at level from begin to end."""
    return np.interp(time, [0, begin - edge, begin, end, end + edge, time[-1] + 1],
                     [base, base, level, level, base, base])


def write_record(path, time, voltages):
    names = list(voltages)
    lines = [" time " + " ".join(f"v({net})" for net in names)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(time, *(voltages[net] for net in names))]
    path.write_text("\n".join(lines) + "\n")
    return path


# device table


def test_device_table_known_answer(tmp_path):
    (tmp_path / "devices.txt").write_text(DEVICES_TABLE)
    assert read_devices(tmp_path / "devices.txt") == [
        ("xa.xn", ["a_d", "g", "vssa", "vssa"]),
        ("xb.xp", ["b_d", "g", "vddd", "vddd"]),
        ("xc.xn", ["c_d", "c_g", "0", "gnd"]),
    ]


@pytest.mark.parametrize("text, message", [
    (DEVICES_TABLE + "xd.xn d_d g vssa\n", "devices.txt:5: 4 fields"),
    (DEVICES_TABLE + "xd.xn d_d g vssa vssa extra\n", "devices.txt:5: 6 fields"),
    ("# device drain gate source bulk\n\n", "no device"),
], ids=["short", "long", "empty"])
def test_bad_device_table_fails(tmp_path, text, message):
    (tmp_path / "devices.txt").write_text(text)
    with pytest.raises(ValueError, match=message):
        read_devices(tmp_path / "devices.txt")


def test_missing_device_table_fails(tmp_path):
    with pytest.raises((OSError, ValueError), match="devices.txt"):
        read_devices(tmp_path / "devices.txt")


def test_project_device_table_reads():
    devices = read_devices(stress_post.DEVICES)
    names = [device for device, _ in devices]
    assert len(names) == len(set(names)) > 0


# held level


def test_hold_drops_a_short_spike_and_keeps_a_long_level():
    time = grid()
    values = 0.5 + pulse(time, 20e-9, 20.3e-9, 2.5) + pulse(time, 50e-9, 53e-9, 1.5) + pulse(time, 80e-9, 80.8e-9, 1.0)

    def near(level, instant):
        return level[np.abs(time - instant) < 2e-9].max()

    level = held(time, values, 1e-9)
    assert near(level, 20e-9) == pytest.approx(0.5, abs=1e-9)
    assert near(level, 50e-9) == pytest.approx(2.0, abs=1e-9)
    assert near(level, 80e-9) == pytest.approx(0.5, abs=1e-9)

    # a hold of half as long keeps the 0.8 ns level, and no hold keeps the spike
    assert near(held(time, values, 0.5e-9), 80e-9) == pytest.approx(1.5, abs=1e-9)
    assert near(held(time, values, 0.0), 20e-9) == pytest.approx(3.0, abs=1e-9)


def test_held_level_starts_with_the_level():
    time = grid()
    values = pulse(time, 50e-9, 53e-9, 1.5)
    level = held(time, values, 1e-9)
    assert level[np.argmax(level)] == pytest.approx(1.5)
    assert 49.9e-9 <= time[np.argmax(level)] <= 50.1e-9
    assert level[time < 48e-9].max() == pytest.approx(0.0, abs=1e-12)


def test_hold_longer_than_the_record_fails():
    time = grid(stop=5e-9)
    with pytest.raises(ValueError, match="shorter than the hold"):
        held(time, np.ones_like(time), 10e-9)


# worst device


def two_devices(first, second):
    time = grid()
    voltages = {"a_d": pulse(time, 30e-9, 40e-9, first), "b_d": pulse(time, 60e-9, 70e-9, second),
                "g": np.full_like(time, 0.4), "vddd": np.full_like(time, 1.2)}
    return time, voltages


@pytest.mark.parametrize("order", [1, -1], ids=["listed", "reversed"])
@pytest.mark.parametrize("first, second, device, volts, when", [
    (1.6, 1.3, "xa.xn", 1.6, 30e-9),
    (1.3, 1.8, "xb.xp", 1.8 - 0.4, 60e-9),
], ids=["first-larger", "second-larger"])
def test_worst_device_in_both_orders(tmp_path, order, first, second, device, volts, when):
    (tmp_path / "devices.txt").write_text(DEVICES_TABLE)
    devices = read_devices(tmp_path / "devices.txt")[:2][::order]
    time, voltages = two_devices(first, second)
    found = worst_stress(time, voltages, devices, hold=1e-9)
    assert found[:2] == (pytest.approx(volts, abs=1e-9), device)
    assert found[2] == pytest.approx(when, abs=0.15e-9)


def test_stress_counts_every_pair_of_terminals():
    # drain 1.0 V above ground and gate 0.7 V below it, 1.7 V apart
    time = grid()
    voltages = {"c_d": np.full_like(time, 1.0), "c_g": np.full_like(time, -0.7)}
    volts, device, _ = worst_stress(time, voltages, [("xc.xn", ["c_d", "c_g", "0", "gnd"])])
    assert (volts, device) == (pytest.approx(1.7), "xc.xn")


def test_stress_before_the_start_is_ignored():
    time, voltages = two_devices(1.3, 1.3)
    voltages["a_d"] = voltages["a_d"] + pulse(time, 2e-9, 6e-9, 2.0)
    devices = [("xa.xn", ["a_d", "g", "vssa", "vssa"])]
    assert worst_stress(time, voltages, devices, hold=1e-9)[0] == pytest.approx(2.0, abs=1e-9)
    assert worst_stress(time, voltages, devices, start=10e-9, hold=1e-9)[0] == pytest.approx(1.3, abs=1e-9)


def test_missing_net_fails():
    time, voltages = two_devices(1.3, 1.6)
    del voltages["g"]
    with pytest.raises(ValueError, match="no waveform for net g of xa.xn"):
        worst_stress(time, voltages, [("xa.xn", ["a_d", "g", "vssa", "vssa"])])


def test_non_finite_voltage_fails():
    time, voltages = two_devices(1.3, 1.6)
    voltages["a_d"][500] = np.nan
    with pytest.raises(ValueError, match="non-finite voltage on a net of xa.xn"):
        worst_stress(time, voltages, [("xa.xn", ["a_d", "g", "vssa", "vssa"])])


def test_start_after_the_record_fails():
    time, voltages = two_devices(1.3, 1.6)
    with pytest.raises(ValueError, match="no sample"):
        worst_stress(time, voltages, [("xa.xn", ["a_d", "g", "vssa", "vssa"])], start=1e-6)


# stress record


def test_record_reads_the_nets_of_the_devices(tmp_path):
    (tmp_path / "devices.txt").write_text(DEVICES_TABLE)
    devices = read_devices(tmp_path / "devices.txt")
    time = grid(stop=10e-9)
    nets = {"a_d": time * 1e8, "b_d": 1.2 - time * 1e8, "g": np.full_like(time, 0.4), "vddd": np.full_like(time, 1.2),
            "c_d": np.full_like(time, 0.3), "c_g": np.full_like(time, 0.6)}
    read_time, voltages = read_stress(write_record(tmp_path / "stress.txt", time, nets), devices)
    assert read_time == pytest.approx(time)
    assert sorted(voltages) == sorted(nets)
    for net, values in nets.items():
        assert voltages[net] == pytest.approx(values, abs=1e-9)


def test_record_without_a_net_fails(tmp_path):
    (tmp_path / "devices.txt").write_text(DEVICES_TABLE)
    devices = read_devices(tmp_path / "devices.txt")
    time = grid(stop=10e-9)
    nets = {net: np.zeros_like(time) for net in ["a_d", "b_d", "g", "vddd", "c_d"]}
    with pytest.raises(ValueError, match=r"no column v\(c_g\)"):
        read_stress(write_record(tmp_path / "stress.txt", time, nets), devices)


def test_record_over_no_time_fails(tmp_path):
    devices = [("xa.xn", ["a_d", "g", "vssa", "vssa"])]
    lines = [" v-sweep v(a_d) v(g)", " 0 0 0", " 1 1 0"]
    (tmp_path / "stress.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="scale is not time"):
        read_stress(tmp_path / "stress.txt", devices)


def test_missing_record_fails(tmp_path):
    with pytest.raises(ValueError, match="stress.txt: cannot read"):
        read_stress(tmp_path / "stress.txt", [("xa.xn", ["a_d", "g", "vssa", "vssa"])])


# post script


def project_record(folder, drop=None):
    """Write a record of every net of the project's device table: all at 0 V but three
    nets of one device each, which carry a long level, a short spike and an early level."""
    devices = read_devices(stress_post.DEVICES)
    uses = Counter(net for _, nets in devices for net in set(nets))
    owners = {}
    for device, nets in devices:
        own = [net for net in nets if uses[net] == 1 and net not in GROUND_NETS]
        if own:
            owners[own[0]] = device
    assert len(owners) >= 3, "the device table needs three nets that each serve one device"
    (long_net, long_device), (spike_net, _), (early_net, _) = list(owners.items())[:3]

    time = grid()
    nets = sorted({net for _, names in devices for net in names} - set(GROUND_NETS))
    voltages = {net: np.zeros_like(time) for net in nets}
    voltages[long_net] = pulse(time, 40e-9, 60e-9, 1.45)
    voltages[spike_net] = pulse(time, 70e-9, 70.3e-9, 2.5)
    voltages[early_net] = pulse(time, 2e-9, 6e-9, 3.0)
    if drop is not None:
        del voltages[nets[drop]]
    write_record(folder / "stress.txt", time, voltages)
    return long_device


def test_post_known_answer(tmp_path, run_post):
    device = project_record(tmp_path)
    result = run_post("stress_post.py", tmp_path)
    assert result.returncode == 0
    assert result.figures == {"lv_stress_v": pytest.approx(1.45, abs=1e-4)}
    assert f"across {device} at 0.040" in result.stdout


def test_post_fails_without_a_net(tmp_path, run_post):
    project_record(tmp_path, drop=0)
    result = run_post("stress_post.py", tmp_path)
    assert result.returncode != 0
    assert "no column" in result.stderr
    assert not result.figures


def test_post_fails_without_record(tmp_path, run_post):
    result = run_post("stress_post.py", tmp_path)
    assert result.returncode != 0
    assert "stress.txt" in result.stderr
    assert not result.figures
