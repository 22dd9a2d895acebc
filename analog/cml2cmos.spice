.subckt cml2cmos in_p in_n en out vdd vss

* INPUT COUPLING
xcin_p in_p gate_p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ passes the CML swing, drops its common mode
xcin_n in_n gate_n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ passes the CML swing, drops its common mode

* SELF-BIASED INVERTERS
xamp_pp mid_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ small gain stage, sets the crowbar current
xamp_pn mid_p gate_p foot vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ small gain stage
xrfb_p mid_p gate_p vss sky130_fd_pr__res_high_po w=0.35 l=40.2 $ biases the input at the trip point
xamp_np mid_n gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ small gain stage, sets the crowbar current
xamp_nn mid_n gate_n foot vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ small gain stage
xrfb_n mid_n gate_n vss sky130_fd_pr__res_high_po w=0.35 l=40.2 $ biases the input at the trip point
xfoot foot en vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=5 ad=2.436 as=2.436 pd=18.54 ps=18.54 $ cuts the crowbar current when disabled

* CROSS-COUPLED KEEPERS
xkeep_pp mid_p mid_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak, pulls the two phases apart
xkeep_pn mid_p mid_n foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak
xkeep_np mid_n mid_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak
xkeep_nn mid_n mid_p foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak

* DISABLE
xhigh_p mid_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds mid_p high
xhigh_n mid_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds mid_n high

* TRIP-POINT COPY
xcopy_p copy mid_p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ copy of the gain stage, same trip point
xcopy_n copy mid_p foot_copy vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the gain stage
xfoot_copy foot_copy en vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ half the shared foot
xhigh_copy copy en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds copy high so out sits low

* OUTPUT INVERTER
xout_p out copy vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ drives four TSPC clocks and wire
xout_n out copy vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ drives four TSPC clocks and wire

* WIRE LOADS
cwire_gate_p gate_p vss 1f $ estimated wire
cwire_gate_n gate_n vss 1f $ estimated wire
cwire_mid_p mid_p vss 1f $ estimated wire
cwire_mid_n mid_n vss 1f $ estimated wire
cwire_out out vss 3f $ estimated wire
.ends cml2cmos
