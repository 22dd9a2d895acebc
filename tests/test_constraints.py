import pytest

from kauri import constraints

SDC = """source /opt/signoff/sdc.tcl
create_clock -name clk_ref -period 10 [get_ports clk_ref]
set analog_outputs [get_ports {pvt[*] trk[*] div_rst_n}]
set soc_clock [at_mean_arrival clk_ref]
set_output_delay -clock clk_ref -max 7.5 $analog_outputs  ;# codes
set_output_delay -clock clk_ref -min -0.2 $analog_outputs
set_output_delay {*}$soc_clock -max 3.0 [get_ports {lock}]
"""


def test_latest_arrival_is_the_period_less_the_output_delay():
    assert constraints.latest_arrival_s(["div_rst_n"], SDC) == pytest.approx(2.5e-9)
    assert constraints.output_delay(SDC, "trk[5]", "min") == pytest.approx(-0.2)
    assert constraints.output_delay(SDC, "lock", "max") == pytest.approx(3.0)


def test_a_later_line_overrides_a_port_and_the_latest_is_taken_in_either_order():
    text = SDC + "set_output_delay -clock clk_ref -max 9.0 [get_ports div_rst_n]\n"
    assert constraints.latest_arrival_s(["div_rst_n"], text) == pytest.approx(1e-9)
    assert constraints.latest_arrival_s(["div_rst_n", "pvt[0]"], text) == pytest.approx(2.5e-9)
    assert constraints.latest_arrival_s(["pvt[0]", "div_rst_n"], text) == pytest.approx(2.5e-9)


def test_a_line_without_a_side_sets_both():
    text = SDC + "set_output_delay -clock clk_ref 4.0 [get_ports div_rst_n]\n"
    assert constraints.output_delay(text, "div_rst_n", "max") == 4.0
    assert constraints.output_delay(text, "div_rst_n", "min") == 4.0


@pytest.mark.parametrize("line", [
    "set_output_delay -clock clk_ref -max five $analog_outputs",
    "set_output_delay -clock clk_ref -max 1.0 $codes",
    "set_output_delay -clock clk_ref -max 1.0 -add_delay [get_ports div_rst_n]",
    "set_output_delay -clock clk_ref -max 1.0 [get_ports {div_rst_n; x}]",
])
def test_garbled_lines_fail(line):
    with pytest.raises(constraints.ConstraintError):
        constraints.latest_arrival_s(["div_rst_n"], SDC + line + "\n")


def test_missing_clock_or_port_fails():
    with pytest.raises(constraints.ConstraintError, match="no clock"):
        constraints.latest_arrival_s(["div_rst_n"], SDC.replace("create_clock", "# create_clock"))
    with pytest.raises(constraints.ConstraintError, match="acq"):
        constraints.latest_arrival_s(["acq[0]"], SDC)
    with pytest.raises(constraints.ConstraintError):
        constraints.latest_arrival_s([], SDC)


def test_the_shipped_constraints_bound_every_analog_output():
    ports = ([f"pvt[{b}]" for b in range(4)] + [f"acq[{b}]" for b in range(5)] + [f"trk[{b}]" for b in range(6)]
             + ["dco_en", "bias_en", "div_rst_n"] + [f"div_preset[{b}]" for b in range(4)])
    late = constraints.latest_arrival_s(ports)
    assert 0.0 < late < 10e-9
