#!/usr/bin/env python3
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from kauri import fit_path, measure, startup  # noqa: E402
from kauri.decks import supply_feed  # noqa: E402
from kauri.devices import parse_subckts  # noqa: E402
from kauri.runs import BenchError, cpu_seconds, run_minutes, set_priority, setting  # noqa: E402

RAMP = 0.2e-6  # every supply from 0 V to vdd, starting at 0
STOP = 6e-6
MAX_STEP = 2e-9
OP_LIMIT = 120  # CPU seconds for the operating point or the DC sweep
FORCE_STEP = 5e-3  # two states closer than this read as none
RUN_LIMIT = 600  # CPU seconds for the whole deck
SERIAL_MINUTES = 0.3  # CPU minutes of one run

# The running range of ib_dco. This bench gave 86 to 130 uA over every corner and temperature
# (ss and 125 C, ff and -40 C), so the range leaves 13 % below and 19 % above, and a bias at half its
# current fails.
IDCO_LOW = 75e-6
IDCO_HIGH = 155e-6

SAVED = ["i(vsense_dco)", "i(vsense_div)", "i(vsense_buf)", "i(vsense_own)", "v(avdd)"]


# DECK

def instance(netlist, cell, name, nets):
    """An instance line of `cell` with its ports connected by name, so a changed port list fails here."""
    subckts = parse_subckts(netlist)
    if cell not in subckts:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    ports = subckts[cell][0]
    unconnected = [port for port in ports if nets(port) is None]
    if unconnected:
        raise BenchError(f"{cell} port {', '.join(unconnected)} has no connection in the bias bench")
    return f"{name} {' '.join(nets(port) for port in ports)} {cell}"


def ramped_supplies(vdd):
    """supply_feed with every source ramped from 0 V, and the IP's own decoupling."""
    ramp = f"pwl(0 0 {RAMP:.6e} {vdd:.4f})"
    text = supply_feed()
    for source in ("vavdd avdd_pin 0", "vdvdd dvdd_pin 0", "vbench bench 0"):
        if f"{source} {{vdd}}" not in text:
            raise BenchError(f"supply_feed has no line {source} {{vdd}}")
        text = text.replace(f"{source} {{vdd}}", f"{source} {ramp}")
    return text + """xdec_avdd avdd 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56
xdec_dvdd dvdd 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28"""


def core_net(port):
    """dco_core with its tank shorted at the centre tap, as the coil is at DC, so it can't oscillate."""
    if port in ("p", "n", "ct"):
        return "tank"
    if re.fullmatch(r"trk\d", port):
        return "0"
    return {"en": "dco_en_b", "ib": "ib_dco", "avdd": "avdd", "vss": "0"}.get(port)


def circuit(netlist, supplies, bias):
    core = instance(netlist, "dco_core", "xcore", core_net)
    cml = instance(netlist, "div2_cml", "xcml", {"in_p": "tank", "in_n": "tank", "ib": "ib_div",
                                                 "out_p": "half_p", "out_n": "half_n", "avdd": "avdd",
                                                 "vss": "0"}.get)
    buffer = instance(netlist, "outbuf", "xout", {"in_p": "tank", "in_n": "tank", "en": "dco_en_b",
                                                  "ib": "ib_buf", "out": "clk_out", "avdd": "avdd",
                                                  "vss": "0"}.get)
    return f""".include {setting('HEADER')}
.include {setting('NETLIST')}

{supplies}

* ENABLES
* The logic's buffers drive bias_en and dco_en high from the first moment of the ramp, as in the
* loop at start-up.
xbuf_bias_en dvdd 0 0 dvdd dvdd bias_en_b sky130_fd_sc_hd__buf_2
xbuf_dco_en dvdd 0 0 dvdd dvdd dco_en_b sky130_fd_sc_hd__buf_2

* BIAS
vsense_own avdd bias_avdd 0
{bias}
vsense_dco ib_dco bias_dco 0
vsense_div bias_div ib_div 0
vsense_buf bias_buf ib_buf 0

* LOADS AS IN THE LOOP
{core}
{cml}
* With no clock and both clock gates at one bias, div2_cml runs free from roundoff, and the fast
* steps cost most of the run. Its outputs are held where a decided latch puts them, which leaves its
* tail bias as in the loop.
vhold_p half_p avdd 0
bhold_n half_n 0 v=max(v(avdd)-0.7, 0)
{buffer}
xload clk_out 0 0 bench bench load_out sky130_fd_sc_hd__inv_4
cload clk_out 0 100f"""


def ramp_deck(netlist, vdd):
    bias = "xbias bias_en_b dco_en_b bias_dco bias_div bias_buf bias_avdd 0 bias"
    return f"""bias start-up from a supply ramp
{circuit(netlist, ramped_supplies(vdd), bias)}

.save {' '.join(SAVED)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
op
shell touch op.done
tran 1n {STOP:.6e} 0 {MAX_STEP:.3e}
wrdata wave.txt {' '.join(SAVED)}
.endc
.end
"""


def op_deck(netlist):
    """The operating point at a steady supply, as every other deck starts, with no nodeset."""
    bias = "xbias bias_en_b dco_en_b bias_dco bias_div bias_buf bias_avdd 0 bias"
    return f"""bias operating point at a steady supply
{circuit(netlist, supply_feed(), bias)}

.control
set num_threads=1
option numdgt=12
op
shell touch op.done
print i(vsense_dco)
.endc
.end
"""


def states_deck(netlist, vdd):
    """The bias's loop forced at ref_d, its high-impedance node, over the whole supply, at a steady supply.

    Forced there, every other node of the loop has one solution, so each zero of the current into
    ref_d is a DC state of the closed bias. The outputs are mirror drains that feed nothing back to
    the loop, so diodes load them here: with the loop's own loads the sweep cost about a CPU minute.
    """
    probe = fit_path.probe_subckt(netlist, "bias", ["ref_d"])
    return f"""bias DC states with ref_d forced
.include {setting('HEADER')}
.include {setting('NETLIST')}
{probe}

{supply_feed()}

xbuf_bias_en dvdd 0 0 dvdd dvdd bias_en_b sky130_fd_sc_hd__buf_2
xbuf_dco_en dvdd 0 0 dvdd dvdd dco_en_b sky130_fd_sc_hd__buf_2
xbias bias_en_b dco_en_b ib_dco ib_div ib_buf avdd 0 ref_force bias_probe
vforce ref_force 0 0

* OUTPUT LOADS
xdco_diode ib_dco ib_dco avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xdiv_diode ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbuf_diode ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
dc vforce 0 {vdd:.4f} {FORCE_STEP:.3e}
shell touch op.done
wrdata sweep.txt i(vforce)
.endc
.end
"""


# RUN

def run(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    for stale in ("op.done", "wave.txt", "sweep.txt"):
        (folder / stale).unlink(missing_ok=True)
    with open(folder / "deck.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        while process.poll() is None:
            used = cpu_seconds(process.pid)
            if not (folder / "op.done").is_file() and used > OP_LIMIT:
                process.kill()
                process.wait()
                raise BenchError(f"no operating point within {OP_LIMIT} s of CPU; see {folder / 'deck.log'}")
            if used > RUN_LIMIT:
                process.kill()
                process.wait()
                raise BenchError(f"the deck ran past {RUN_LIMIT} s of CPU; see {folder / 'deck.log'}")
            time.sleep(0.2)
    text = (folder / "deck.log").read_text(errors="replace")
    bad = re.search(r"(?im)^.*(error|timestep too small|aborted).*$", text)
    if process.returncode or bad:
        reason = bad[0].strip() if bad else f"exit code {process.returncode}"
        raise BenchError(f"{reason}; see {folder / 'deck.log'}")


def main():
    began = time.time()
    set_priority(SERIAL_MINUTES)
    folder = Path(setting("DIR"))
    vdd = float(setting("VDD"))
    netlist = Path(setting("NETLIST")).read_text()

    # START FROM THE RAMP
    run(folder / "bias_ramp", ramp_deck(netlist, vdd))
    wave = measure.read_wrdata(folder / "bias_ramp" / "wave.txt", SAVED)
    # ib_dco flows from the DCO's diode into the bias, and the sourced outputs flow out of it.
    t = wave["time"]
    dco = startup.startup(t, wave["i(vsense_dco)"], RAMP, IDCO_LOW, IDCO_HIGH)
    div = startup.final_value(*startup.check_record(t, wave["i(vsense_div)"], RAMP))
    buf = startup.final_value(*startup.check_record(t, wave["i(vsense_buf)"], RAMP))
    own = startup.final_value(*startup.check_record(t, wave["i(vsense_own)"], RAMP)) - div - buf

    # OPERATING POINT
    run(folder / "bias_op", op_deck(netlist))
    found = re.findall(r"(?m)^i\(vsense_dco\) = (\S+)$", (folder / "bias_op" / "deck.log").read_text(errors="replace"))
    if len(found) != 1:
        raise BenchError(f"the operating point printed no ib_dco; see {folder / 'bias_op' / 'deck.log'}")
    op_dco = float(found[0])

    # DC STATES
    run(folder / "bias_states", states_deck(netlist, vdd))
    force, net = startup.read_sweep(folder / "bias_states" / "sweep.txt", "i(vforce)")
    states = startup.dc_states(force, net)
    for voltage, stable in states:
        print(f"DC state: ref_d at {voltage:.4f} V, {'stable' if stable else 'unstable'}")
    stable_states = sum(stable for _, stable in states)

    print(f"bias_started = {dco.started}")
    print(f"bias_settle_us = {dco.settle * 1e6:.4f}")
    print(f"bias_idco_ua = {dco.final * 1e6:.3f}")
    print(f"bias_idiv_ua = {div * 1e6:.3f}")
    print(f"bias_ibuf_ua = {buf * 1e6:.3f}")
    print(f"bias_own_ua = {own * 1e6:.3f}")
    print(f"bias_op_idco_ua = {op_dco * 1e6:.3f}")
    print(f"bias_dc_states = {len(states)}")
    print(f"bias_stable_states = {stable_states}")
    for name, value in run_minutes("bias", began).items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, startup.StartupError, measure.MeasureError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)
