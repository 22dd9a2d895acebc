.subckt tspc_div2 clk rst_n set q vdd vss

* RESET INVERTER
xrb_p rb rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static path
xrb_n rb rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static path

* CLOCK GATE
* ck is held high while rst_n is low, so the release can never make a rising edge. A release
* less than about 150 ps before a rising clk edge lets that edge pass without a toggle, so
* div_sync releases just after an edge.
xck_n ck rst_n clk vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate, passes the falling edge
xck_p ck rb clk vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pass gate, passes the rising edge
xck_hold ck rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static hold in reset

* INPUT STAGE
xm1 x1 d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, half-cycle settling at ss
xm2 n1 ck x1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, half-cycle settling at ss
xm3 n1 d vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08 $ single pull-down
xr1 n1 rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clear, keeps n2 free in reset

* PRECHARGE STAGE
* In reset n2 follows set through the pass pair, because ck is high and n1 is clear.
xm4 n2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge within the low phase
xm5 n2 n1 x2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast evaluate ahead of the output stage
xm6 x2 ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast evaluate ahead of the output stage
xs_n n2 rb set vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ preset pass, static path
xs_p n2 rst_n set vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ preset pass, static path

* OUTPUT STAGE
xm7 d n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives feedback and output inverter
xm8 d ck x3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-down, same strength as pull-up
xm9 x3 n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-down, same strength as pull-up

* OUTPUT BUFFER
xq_p q d vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the next clock gate and wire
xq_n q d vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the next clock gate and wire
cwire_d d vss 1f $ estimated wire
cwire_ck ck vss 2f $ estimated wire
.ends
