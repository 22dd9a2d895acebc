.subckt div_sync rst_n_ref clk rst_n_div vdd vss

* CLOCK GATE
* The clock is held high while rst_n_ref is low, so the asynchronous release can only end a high phase.
xclkb_p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ light load on the 1.6 GHz clock
xclkb_n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08 $ light load on the 1.6 GHz clock
xck_pa ck clkb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives both flops
xck_pb ck rst_n_ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static hold in reset
xck_na ck clkb ckx vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair, drives both flops
xck_nb ckx rst_n_ref vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair, drives both flops

* RESET
xrb_p rb rst_n_ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives four clear devices
xrb_n rb rst_n_ref vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08 $ drives four clear devices

* FIRST FLOP
* Its data input is tied high, so the first rising edge after release sets it.
xa1 a_x1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the second flop
xa2 a_n1 ck a_x1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the second flop
xa3 a_n1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08 $ same as the second flop
xa4 a_n1 rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clear, pull-up is off in reset
xa5 a_n2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge within the low phase
xa6 a_n2 a_n1 a_x2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast evaluate
xa7 a_x2 ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast evaluate
xa8 a_n2 rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clear, no contention in reset
xa9 a_d a_n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the buffer
xa10 a_d ck a_x3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-down, same strength as pull-up
xa11 a_x3 a_n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-down, same strength as pull-up
xa_qp a_q a_d vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the second flop only
xa_qn a_q a_d vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08 $ drives the second flop only

* SECOND FLOP
xb1 b_x1 a_q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, half-cycle settling at ss
xb2 b_n1 ck b_x1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, half-cycle settling at ss
xb3 b_n1 a_q vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08 $ single pull-down
xb4 b_n1 rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clear, pull-up is off in reset
xb5 b_n2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge within the low phase
xb6 b_n2 b_n1 b_x2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast evaluate
xb7 b_x2 ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast evaluate
xb8 b_n2 rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clear, no contention in reset
xb9 b_d b_n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the output buffer
xb10 b_d ck b_x3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-down, same strength as pull-up
xb11 b_x3 b_n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-down, same strength as pull-up

* OUTPUT BUFFER
xout_p rst_n_div b_d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fans out to five divider stages
xout_n rst_n_div b_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fans out to five divider stages
cwire_ck ck vss 3f $ estimated wire
cwire_out rst_n_div vss 10f $ estimated wire to five stages
.ends
