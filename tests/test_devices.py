import numpy as np
import pytest

from kauri.devices import (DeviceError, flatten, input_devices, logical_lines, max_terminal_voltage,
                           needed_nodes, parse_subckts)

NETLIST = """
.subckt stage in out vdd vss
xcin in gate sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ coupling
xn out gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xp out gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xr vdd gate vss sky130_fd_pr__res_high_po w=0.69 l=5
cwire out vss 2f
.ends
.subckt pair p n vdd vss
xa p q vdd vss stage
xb n r vdd vss stage
.ends
"""


def devices():
    return flatten(logical_lines("xtop a b supply 0 pair"), parse_subckts(NETLIST))


def test_flatten_names_nodes_like_ngspice():
    found = {d.name: d for d in devices()}
    assert found["xtop.xa.xn"].nodes == ("xtop.q", "xtop.xa.gate", "0", "0")
    assert found["xtop.xb.xcin"].nodes == ("b", "xtop.xb.gate")
    assert found["xtop.xa.xp"].kind == "mos" and found["xtop.xa.xcin"].kind == "mim"
    assert "xtop.xa.xr" not in found
    assert needed_nodes(devices()) == sorted(["a", "b", "supply", "xtop.q", "xtop.r", "xtop.xa.gate", "xtop.xb.gate"])


def test_input_devices_reach_through_the_coupling_capacitor():
    names = {d.name for d in input_devices(devices(), ["a"])}
    assert names == {"xtop.xa.xcin", "xtop.xa.xn", "xtop.xa.xp"}
    # a capacitor to ground must not pull in every grounded device
    assert {d.name for d in input_devices(devices(), ["xtop.q"])} == {"xtop.xa.xn", "xtop.xa.xp"}


def waves(**columns):
    time = np.linspace(0, 1e-9, 101)
    out = {"time": time}
    for name, values in columns.items():
        out[name.replace("__", ".")] = values(time) if callable(values) else np.full(time.size, values)
    return out


def stage_waves(gate_a, out_a):
    return waves(a=0.9, b=0.9, supply=1.8, xtop__q=out_a, xtop__r=0.9,
                 xtop__xa__gate=gate_a, xtop__xb__gate=0.9)


def test_known_answer_on_a_sine():
    sine = lambda t: 0.7 + 0.6 * np.sin(2 * np.pi * 3.2e9 * t)
    volts, name, a, b, _ = max_terminal_voltage(devices(), stage_waves(sine, 0.9))
    # pfet gate at 0.1 V against its source at 1.8 V
    assert volts == pytest.approx(1.7, abs=0.01)
    assert name == "xtop.xa.xp" and {a, b} == {"supply", "xtop.xa.gate"}


def test_sign_and_order_do_not_matter():
    low = max_terminal_voltage(devices(), stage_waves(0.9, 1.7))[0]
    high = max_terminal_voltage(devices(), stage_waves(0.9, 0.1))[0]
    assert low == pytest.approx(1.7) and high == pytest.approx(1.7)
    assert max_terminal_voltage(devices(), stage_waves(0.9, lambda t: 1.9 - 2e9 * t))[0] == pytest.approx(1.9)
    assert max_terminal_voltage(devices(), stage_waves(0.9, lambda t: -0.1 + 2e9 * t))[0] == pytest.approx(1.9)


def test_worst_of_two_devices_in_both_orders():
    first = max_terminal_voltage(devices(), waves(a=0.0, b=1.2, supply=1.0, xtop__q=0.0, xtop__r=0.0,
                                                  xtop__xa__gate=0.0, xtop__xb__gate=0.0))
    second = max_terminal_voltage(devices(), waves(a=1.2, b=0.0, supply=1.0, xtop__q=0.0, xtop__r=0.0,
                                                   xtop__xa__gate=0.0, xtop__xb__gate=0.0))
    assert first[0] == pytest.approx(1.2) and first[1] == "xtop.xb.xcin"
    assert second[0] == pytest.approx(1.2) and second[1] == "xtop.xa.xcin"


def test_start_leaves_out_the_early_samples():
    spike = lambda t: np.where(t < 0.2e-9, 3.0, 0.9)
    assert max_terminal_voltage(devices(), stage_waves(0.9, spike))[0] == pytest.approx(3.0)
    assert max_terminal_voltage(devices(), stage_waves(0.9, spike), start=0.3e-9)[0] == pytest.approx(0.9)


def test_v_prefixed_columns_are_accepted():
    plain = stage_waves(0.9, 0.4)
    prefixed = {("time" if k == "time" else f"v({k})"): v for k, v in plain.items()}
    assert max_terminal_voltage(devices(), prefixed)[0] == pytest.approx(1.4)


def test_missing_node_fails():
    broken = stage_waves(0.9, 0.9)
    del broken["xtop.q"]
    with pytest.raises(DeviceError, match="xtop.q"):
        max_terminal_voltage(devices(), broken)


def test_garbled_inputs_fail():
    bad = stage_waves(0.9, 0.9)
    bad["xtop.r"] = bad["xtop.r"].copy()
    bad["xtop.r"][5] = np.nan
    with pytest.raises(DeviceError, match="not finite"):
        max_terminal_voltage(devices(), bad)
    short = stage_waves(0.9, 0.9)
    short["a"] = short["a"][:10]
    with pytest.raises(DeviceError, match="points"):
        max_terminal_voltage(devices(), short)
    with pytest.raises(DeviceError):
        max_terminal_voltage([], stage_waves(0.9, 0.9))
    with pytest.raises(DeviceError, match="no .ends"):
        parse_subckts(".subckt open a b\nxn a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    with pytest.raises(DeviceError, match="ports"):
        flatten(logical_lines("xtop a b 0 pair"), parse_subckts(NETLIST))
    with pytest.raises(DeviceError, match="no subcircuit"):
        flatten(logical_lines("xtop a b c 0 nokit_pair"), parse_subckts(NETLIST))
    with pytest.raises(DeviceError, match="4 nodes"):
        flatten(logical_lines("xm a b c sky130_fd_pr__nfet_01v8 w=1 l=0.15"), {})
