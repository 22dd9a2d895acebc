.subckt tspc_dff clk rst_n d q vdd vss

* RESET INVERTER
xrb_p rb rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static path
xrb_n rb rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static path

* INPUT STAGE
xm1 x1 d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up sets the setup time of a falling d
xm2 n1 clk x1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up sets the setup time of a falling d
xm3 n1 d vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08 $ single pull-down

* PRECHARGE STAGE
* The clock stays static while the chain is held in reset, so n2 and the output node would float.
* rst_n low clears n2 and cuts its precharge, which holds q low for as long as the reset lasts.
xm4 n2 clk x4 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge within the low phase
xen x4 rb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wider than the clock device, keeps the precharge quick
xm5 n2 n1 x2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast evaluate ahead of the output stage
xm6 x2 clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast evaluate ahead of the output stage
xclr n2 rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, nothing pulls against it in reset

* OUTPUT STAGE
xm7 m n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-up, the falling div edge
xm8 m clk x3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-down, the rising div edge
xm9 x3 n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-down, the rising div edge

* OUTPUT BUFFER
* The detector's offset follows the difference of its two input edges, so div gets an edge as fast
* as the one the reference gets from its kit inv_2. A 4 um pull-up put the flip at +18 ps at ss, and
* 1.75 um keeps it within +1.8 to +2.5 ps at tt, ss and ff.
xq_p q m vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ rising edge as fast as the reference's
xq_n q m vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ half the pull-up, as in the other stages
cwire_m m vss 1f $ estimated wire
.ends
