// Controller wrapper with one input and one output vector for ngspice d_cosim.
`timescale 1ps/1ps

// The wrapper is left out of synthesis, where kauri_ctrl is the top.
`ifndef SYNTHESIS

module kauri_cosim #(
  parameter int SKIP_CAL    = 0,
  parameter int START_TRACK = 0,
  parameter int OPEN_LOOP   = 0,          // with START_TRACK, holds the codes from the first cycle
  parameter int START_COLD  = 0,          // with START_TRACK, starts at the pull-in of a cold tracking entry
  parameter int PVT_INIT    = 8,
  parameter int ACQ_INIT    = 15,
  parameter int TRK_INIT    = 32,
  parameter int TRK_FRAC    = 0,          // fraction of I in 1/4096 LSB, for benches that start near lock
  parameter int KP          = 2,
  parameter int KI_SHIFT    = 8,
  parameter int KP_WAKE     = 4,
  parameter int K_WAKE      = 2,
  parameter int DIV_PRESET  = 0,
  parameter int SKIP_LOG    = 5,
  parameter int WINDOW_LOG  = 7,
  parameter int T_START     = 10,
  parameter int BIAS_WAIT   = 7,
  parameter int AUTORECAL   = 0,
  parameter int SD_EN       = 1,
  /* verilator lint_off UNUSEDPARAM */
  parameter int TRACE       = 0         // 1 writes kauri_trace.csv every reference cycle out of reset, 2 in reset too
  /* verilator lint_on UNUSEDPARAM */
) (
  /* verilator lint_off ASCRANGE */
  input  logic [0:4]  in_vec,
  output logic [0:26] out_vec
  /* verilator lint_on ASCRANGE */
);

  // d_cosim hands the first node of a list to the leftmost bit of the port,
  // so both vectors are declared ascending to make the first node bit 0.

  /* verilator lint_off UNUSEDSIGNAL */
  logic [15:0] prdata;
  logic        pready;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [3:0]  pvt, div_preset;
  logic [4:0]  acq;
  logic [5:0]  trk;
  logic        dco_en, bias_en, div_rst_n, lock, lost, cal_fail, irq;
  logic [26:0] out_bits;

  // The top bit marks the tracking gear at its normal gains, for the loop benches' lock test.
  assign out_bits = {u_ctrl.u_seq.track_normal, irq, cal_fail, lost, lock, div_preset, div_rst_n, bias_en,
                     dco_en, trk, acq, pvt};

  kauri_ctrl #(
    .SKIP_CAL_INIT   (SKIP_CAL != 0),
    .START_TRACK     (START_TRACK != 0),
    .OPEN_LOOP_INIT  (OPEN_LOOP != 0),
    .START_COLD      (START_COLD != 0),
    .AUTORECAL_INIT  (AUTORECAL != 0),
    .SD_EN_INIT      (SD_EN != 0),
    .KP_INIT         (KP),
    .KI_SHIFT_INIT   (KI_SHIFT),
    .KP_WAKE_INIT    (KP_WAKE),
    .K_WAKE_INIT     (K_WAKE),
    .SKIP_LOG_INIT   (SKIP_LOG),
    .WINDOW_LOG_INIT (WINDOW_LOG),
    .T_START_INIT    (T_START),
    .BIAS_WAIT_INIT  (BIAS_WAIT),
    .PVT_INIT        (PVT_INIT),
    .ACQ_INIT        (ACQ_INIT),
    .TRK_INIT        (TRK_INIT),
    .TRK_FRAC        (TRK_FRAC),
    .DIV_PRESET_INIT (DIV_PRESET)
  ) u_ctrl (
    .clk_ref    (in_vec[0]),
    .rst_n      (in_vec[1]),
    .late       (in_vec[2]),
    .div_tog    (in_vec[3]),
    .sleep      (in_vec[4]),
    .psel       (1'b0),
    .penable    (1'b0),
    .pwrite     (1'b0),
    .paddr      (6'd0),
    .pwdata     (16'd0),
    .prdata     (prdata),
    .pready     (pready),
    .pvt        (pvt),
    .acq        (acq),
    .trk        (trk),
    .dco_en     (dco_en),
    .bias_en    (bias_en),
    .div_rst_n  (div_rst_n),
    .div_preset (div_preset),
    .lock       (lock),
    .lost       (lost),
    .cal_fail   (cal_fail),
    .irq        (irq)
  );

  always_comb
    for (int i = 0; i < 27; i++)
      out_vec[i] = out_bits[i];

  // CYCLE TRACE
  // Logged on the falling edge, when the codes of this cycle and the decision
  // of its reference edge are both settled. The decision is taken from the
  // port because the sampling flop updates in this same time step.
  integer trace_file;
  realtime edge_time;

  initial
    if (TRACE != 0) begin
      trace_file = $fopen("kauri_trace.csv", "w");
      $fdisplay(trace_file, "time_ps,state,pvt,acq,trk,late,lock,cal_fail");
    end

  always @(posedge in_vec[0]) edge_time <= $realtime;

  always @(negedge in_vec[0])
    if (TRACE > 1 || (TRACE != 0 && in_vec[1])) begin
      $fdisplay(trace_file, "%0.1f,%0d,%0d,%0d,%0d,%0d,%0d,%0d", edge_time,
                u_ctrl.u_seq.state, pvt, acq, trk, in_vec[2], lock, cal_fail);
      $fflush(trace_file);    // the benches follow the run's progress in this file
    end

endmodule

`endif
