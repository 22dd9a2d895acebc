.subckt bias en en_clk ib_dco ib_div ib_buf avdd vss

* ENABLE LOGIC
xinv_p en_b en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ en inverter
xinv_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ en inverter
xnand_pa clk_off en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ high when either enable is low
xnand_pb clk_off en_clk avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ high when either enable is low
xnand_na clk_off en nand_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ high when either enable is low
xnand_nb nand_mid en_clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ high when either enable is low

* REFERENCE CORE
* The current is Vgs(xref)/R rather than a beta multiplier's, because the xhigh_po resistor
* falls with temperature about as fast as Vgs does. Every output stays within about 20 % of
* nominal over corners and temperature, where a beta multiplier moved from 0.6x to 1.9x.
xref ref_d ref_g vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ near threshold at 25 uA
xfollow mirror ref_d ref_g vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ low threshold keeps ref_d below avdd
xrref ref_g vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=8.3 $ sets 25 uA
* The kit's xhigh_po model turns to negative resistance at tens of volts, and Newton found a dead
* bias with ref_g at 63 kV in a deck with steady supplies. With this diode on ref_g the same deck
* found the running bias. An off PMOS's drain junction in its place did not (ref_g at 58 V).
xclamp_ref ref_g avdd sky130_fd_pr__diode_pd2nw_05v5 area=0.2025 pj=1.8 $ smallest p+ diode, reverse biased by 1 V in use
xmirror_a ref_d mirror avdd avdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ low threshold for headroom at 1.71 V
xmirror_b mirror mirror avdd avdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ PMOS diode
xcomp ref_d vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ dominant pole, the loop rings without it

* START-UP
* The kick stays on until a copy of the mirror current outweighs the pull-up. The sense gate is the
* sink diode, which only mirror current can lift, because a sense on ref_d read a node voltage that
* does not show whether the core carries current.
xstart_pull start en_b avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, 0.8 to 1.6 uA
xstart_sense start sink_g vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of the sink diode, trips below 13 % of the running current
xstart_kick mirror start ref_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, injects current while start is high
xstart_off start en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds start low when disabled

* POWER DOWN
xoff_n ref_d en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamps the follower gate
xoff_sink sink_g en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clamps the sink mirror
xoff_p mirror en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamps the PMOS gates

* OUTPUT MIRRORS
xsink_src sink_g mirror avdd avdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half the reference, saves supply current
xsink_diode sink_g sink_g vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink reference
xout_dco ib_dco sink_g vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sinks 8x the 12.5 uA sink reference
xout_div div_src mirror avdd avdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 m=4 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ sources 4x the reference
xsw_div ib_div clk_off div_src avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ gate switch, small drop
xclamp_div ib_div clk_off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the divider tail off
xout_buf buf_src mirror avdd avdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 m=4 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ sources 4x the reference
xsw_buf ib_buf clk_off buf_src avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ gate switch, small drop
xclamp_buf ib_buf clk_off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the buffer tail off

* WIRE LOADS
cwire_ref_g ref_g vss 5f $ estimated wire
cwire_mirror mirror vss 5f $ estimated wire
.ends bias
