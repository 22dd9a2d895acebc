.subckt div_sync rst_n_ref clk rst_n_div vdd vss

* FIRST FLOP
* It samples rst_n_ref directly, so a_d is the inverse of rst_n_ref one clock edge later.
xa1 a_x1 rst_n_ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pull-up, half-cycle settling at ss
xa2 a_n1 clk a_x1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pull-up, half-cycle settling at ss
xa3 a_n1 rst_n_ref vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08 $ single pull-down
xa4 a_n2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge within the low phase, light clock load
xa5 a_n2 a_n1 a_x2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast evaluate
xa6 a_x2 clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast evaluate
xa7 a_d a_n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the second flop
xa8 a_d clk a_x3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pull-down, same strength as pull-up
xa9 a_x3 a_n2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pull-down, same strength as pull-up

* RESET HOLD
* Both outputs are dynamic while clk is low. These two keep them static in reset, which also
* covers a stopped clock.
xa_hold a_d rst_n_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static path
xb_hold rst_n_div a_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static path

* SECOND FLOP
xb1 b_x1 a_d vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pull-up, half-cycle settling at ss
xb2 b_n1 clk b_x1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pull-up, half-cycle settling at ss
xb3 b_n1 a_d vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08 $ single pull-down
xb4 b_n2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge within the low phase, light clock load
xb5 b_n2 b_n1 b_x2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast evaluate
xb6 b_x2 clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast evaluate
xb7 rst_n_div b_n2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ release edge into the four stages, the retiming flop and the toggle stage
xb8 rst_n_div clk b_x3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small, only the reset edge
xb9 b_x3 b_n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small, only the reset edge
cwire_ck clk vss 2f $ estimated wire
cwire_out rst_n_div vss 10f $ estimated wire to the six reset inputs
.ends
