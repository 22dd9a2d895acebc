.subckt bbpd ref div late clk_ref vdd vss

* REFERENCE BUFFER
xref1_p refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ large, its threshold times the slow input edge
xref1_n refb ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ large, its threshold times the slow input edge
xref2_p ck refb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ sharp latch clock edge
xref2_n ck refb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sharp latch clock edge
xref3_n refb vdd ck_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the divider buffer
xref3_p refb vss ck_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the divider buffer

* APERTURE DELAY
* The latch decides about 45 ps after its clock crosses mid-rail at typical, about 0.4 of the
* buffer delay. Two inverters ahead of the divider buffer add the same share of a gate delay, so
* the offset stays within a few picoseconds over the corners.
xdly1_p div_a div vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same input load and threshold spread as the reference buffer
xdly1_n div_a div vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same input load and threshold spread as the reference buffer
xdly2_p div_d div_a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sets the aperture delay
xdly2_n div_d div_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trims the offset, 0.5 um moves it about 1.4 ps

* DIVIDER BUFFER
* The pass gate gives the complement the delay of the second inverter, so both cross near mid-rail.
xdiv1_p divb div_d vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the reference buffer
xdiv1_n divb div_d vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the reference buffer
xdiv2_p sample divb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as the reference buffer
xdiv2_n sample divb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as the reference buffer
xdiv3_n divb vdd sample_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the second inverter delay
xdiv3_p divb vss sample_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the second inverter delay

* STRONGARM LATCH
xtail s ck vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast tail turn-on sets a narrow aperture
xin_a xa sample s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 mV of offset here moves the decision by under 0.1 ps
xin_b xb sample_n s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 mV of offset here moves the decision by under 0.1 ps
* The bridge keeps a discharge path for the low side when div changes after the decision.
xbridge xa vdd xb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, small next to the input pair
xlat_na fa fb xa vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration
xlat_nb fb fa xb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration
xlat_pa fa fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ regeneration
xlat_pb fb fa vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ regeneration
* The tail and inner nodes are set to one level before every decision, so the history of the
* previous cycle and the reference period do not move the sampling instant.
xset_s vdd ckb s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, off one inverter after the clock
xset_a vdd ckb xa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, off one inverter after the clock
xset_b vdd ckb xb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, off one inverter after the clock
xpre_a fa ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge in the low phase
xpre_b fb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge in the low phase

* DUMMY LOADS
* Each buffer sees the latch clock, one input device and an output driver, so both have the same delay.
xdum_in vss ck vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input device on the reference buffer
xdum_inn vss ck_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input device on the reference pass gate
xdum_tail vss sample vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail on the divider buffer
xdum_pre vdd sample vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two precharge gates on the divider buffer
xdum1_p dum_b sample vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the clock driver
xdum1_n dum_b sample vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the clock driver
xdum2_p dum_out dum_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the clock driver
xdum2_n dum_out dum_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the clock driver

* DECISION LATCH
* Each latch output sees one inverter in the same state before every decision, so the previous
* decision does not load one side more than the other.
xsa_p set_a fa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small equal load on the latch
xsa_n set_a fa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small equal load on the latch
xsb_p set_b fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small equal load on the latch
xsb_n set_b fb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small equal load on the latch
xsr1_pa sr1 set_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor
xsr1_pb late_i late_n sr1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor
xsr1_na late_i set_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor
xsr1_nb late_i late_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor
xsr2_pa sr2 set_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor
xsr2_pb late_n late_i sr2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor
xsr2_na late_n set_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor
xsr2_nb late_n late_i vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor

* OUTPUT DRIVERS
xlate_p late late_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the logic input and wire
xlate_n late late_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the logic input and wire
xlatd_p late_d late_i vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balances the latch nodes
xlatd_n late_d late_i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balances the latch nodes
xclk1_p ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small load on the latch clock
xclk1_n ckb ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the latch clock
xclk2_p clk_ref ckb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the logic clock tree input
xclk2_n clk_ref ckb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the logic clock tree input

* WIRE LOADS
cwire_ck ck vss 3f $ estimated wire
cwire_sample sample vss 3f $ estimated wire
cwire_sample_n sample_n vss 3f $ estimated wire
cwire_ck_n ck_n vss 3f $ estimated wire
cwire_dum dum_out vss 5f $ estimated wire, as on clk_ref
cwire_late late vss 5f $ estimated wire
cwire_clk clk_ref vss 5f $ estimated wire
.ends
