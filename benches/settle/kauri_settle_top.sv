// Controller and behavioural oscillator in the one d_cosim instance of the settle deck.
`timescale 1fs/1fs
module kauri_settle_top #(
  parameter int  PVT_INIT  = 8,
  parameter int  ACQ_INIT  = 15,
  parameter int  TRK_INIT  = 32,
  parameter int  TRK_FRAC  = 0,
  parameter real F0_HZ     = 3.7e9,
  parameter real W_PVT0    = 0.0,
  parameter real W_PVT1    = 0.0,
  parameter real W_PVT2    = 0.0,
  parameter real W_PVT3    = 0.0,
  parameter real W_ACQ0    = 0.0,
  parameter real W_ACQ1    = 0.0,
  parameter real W_ACQ2    = 0.0,
  parameter real W_ACQ3    = 0.0,
  parameter real W_ACQ4    = 0.0,
  parameter real W_TRK0    = 0.0,
  parameter real W_TRK1    = 0.0,
  parameter real W_TRK2    = 0.0,
  parameter real W_TRK3    = 0.0,
  parameter real W_TRK4    = 0.0,
  parameter real W_TRK5    = 0.0,
  parameter real START_S   = 4e-9,
  parameter int  DIVIDED   = 1,
  parameter real FRONT_S   = 200e-12,
  parameter real DELAY_S   = 150e-12,
  parameter real RAMP_S    = 80e-12,
  parameter real M_FALL_S  = 80e-12,
  parameter real M_RISE_S  = 80e-12,
  parameter real TOG_S     = 400e-12,
  parameter real M_FALL_RAMP_S = 40e-12,
  parameter real M_RISE_RAMP_S = 40e-12,
  parameter int  HOLD      = 16          // passing windows in a row before the deck may stop
) (
  /* verilator lint_off ASCRANGE */
  input  logic [0:4]  in_vec,            // clk_ref, rst_n, late, div_tog, sleep
  output logic [0:31] out_vec            // controller outputs, q0, rst_n_div, m, div_tog, settled
  /* verilator lint_on ASCRANGE */
);

  // Only one d_cosim instance can run in a deck, so the oscillator shares this
  // one and takes the codes inside.
  logic [0:26] ctrl_out;
  logic [0:3]  osc_out;
  logic        settled = 1'b0;

  kauri_cosim #(
    .SKIP_CAL    (1),
    .START_TRACK (1),
    .START_COLD  (1),
    .DIV_PRESET  (0),
    .PVT_INIT    (PVT_INIT),
    .ACQ_INIT    (ACQ_INIT),
    .TRK_INIT    (TRK_INIT),
    .TRK_FRAC    (TRK_FRAC),
    .TRACE       (2)
  ) u_ctrl (
    .in_vec  (in_vec),
    .out_vec (ctrl_out)
  );

  kauri_settle_osc #(
    .F0_HZ   (F0_HZ),
    .W_PVT0  (W_PVT0), .W_PVT1 (W_PVT1), .W_PVT2 (W_PVT2), .W_PVT3 (W_PVT3),
    .W_ACQ0  (W_ACQ0), .W_ACQ1 (W_ACQ1), .W_ACQ2 (W_ACQ2), .W_ACQ3 (W_ACQ3), .W_ACQ4 (W_ACQ4),
    .W_TRK0  (W_TRK0), .W_TRK1 (W_TRK1), .W_TRK2 (W_TRK2), .W_TRK3 (W_TRK3), .W_TRK4 (W_TRK4),
    .W_TRK5  (W_TRK5),
    .START_S (START_S),
    .DIVIDED (DIVIDED),
    .FRONT_S (FRONT_S),
    .DELAY_S (DELAY_S),
    .RAMP_S  (RAMP_S),
    .M_FALL_S (M_FALL_S),
    .M_RISE_S (M_RISE_S),
    .TOG_S   (TOG_S),
    .M_FALL_RAMP_S (M_FALL_RAMP_S),
    .M_RISE_RAMP_S (M_RISE_RAMP_S)
  ) u_osc (
    .in_vec  (ctrl_out[0:21]),
    .out_vec (osc_out)
  );

  // STOP FLAG
  // The deck may end once the decision side of the bench's lock test has
  // passed over HOLD windows in a row: every cycle of a 16-cycle window at
  // normal gains, trk off both ends, and no run of more than 8 equal
  // decisions. The bench judges the phase errors from the waveform.
  logic [15:0] late_history = '0, normal_history = '0, trk_history = '0;
  int          held = 0;

  function automatic int longest_run(input logic [15:0] bits);
    int run, best;
    run  = 1;
    best = 1;
    for (int i = 1; i < 16; i++) begin
      run  = (bits[i] == bits[i - 1]) ? run + 1 : 1;
      best = (run > best) ? run : best;
    end
    return best;
  endfunction

  always @(negedge in_vec[0]) begin
    late_history   = {late_history[14:0], in_vec[2]};
    normal_history = {normal_history[14:0], ctrl_out[26] === 1'b1};
    trk_history    = {trk_history[14:0], ctrl_out[9:14] != 6'd0 && ctrl_out[9:14] != 6'd63};
    if (&normal_history && &trk_history && longest_run(late_history) <= 8)
      held = held + 1;
    else
      held = 0;
    if (held >= HOLD)
      settled = 1'b1;
  end

  assign out_vec[0:26]  = ctrl_out;
  assign out_vec[27:30] = osc_out;
  assign out_vec[31]    = settled;

endmodule
