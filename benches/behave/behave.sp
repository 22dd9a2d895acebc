Kauri behavioural loop: controller and phase-accumulator DCO co-simulated
* REFERENCE, RESET AND STANDBY
* Digital edges from a source file keep the reference free of time-step jitter.
astim [dref drst dsleep] stimulus
.model stimulus d_source(input_file="stimulus.txt")

* DETECTOR
* The flop samples div on the reference edge, and its inverted output is late.
adet ddiv dref NULL NULL dsampled dlate det
.model det d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)

* CONTROLLER AND DCO
* Outputs 0 to 25 are the controller's, 26 is div and 27 is div_tog. Every
* output of the co-simulation is held back by its 100 ps delay, which must
* exceed the largest time step. A free-running output that falls in the past
* of a longer step makes d_cosim cut the step, and reference edges were seen
* to be lost then.
aloop [dref drst dlate dtog dsleep] [o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 o16 o17 o18 o19 o20 o21 o22 o23 o24 o25 ddiv dtog] loop
.model loop d_cosim simulation="ivlng" sim_args=["./kauri_behave.vvp"] delay=100p

* MONITORS
aout [o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 o16 o17 o18 o19 o20 o21 o22 o23 o24 o25 ddiv dlate] [v0 v1 v2 v3 v4 v5 v6 v7 v8 v9 v10 v11 v12 v13 v14 v15 v16 v17 v18 v19 v20 v21 v22 v23 v24 v25 div late] dac_out
.model dac_out dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=20p t_fall=20p)

.tran 1n 16u 0 50p
.control
set num_threads=1
run
meas tran lock_time when v(v22)=0.9 rise=1
let cold_lock_us = (lock_time - 50n) * 1e6
print cold_lock_us
meas tran cal_fail_end find v(v24) at=15.9u
.endc
.end
