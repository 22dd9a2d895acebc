`timescale 1fs/1fs
module kauri_behave_top #(
  parameter real F_TYPICAL   = 3.2e9,
  parameter real PVT_STEP    = 0.013,
  parameter real ACQ_STEP    = 0.00075,
  parameter real TRK_STEP    = 2.6e-5,
  parameter int  PVT_REF     = 8,
  parameter int  ACQ_REF     = 15,
  parameter int  TRK_REF     = 32,
  parameter real START_DELAY = 50e-9,
  parameter real SYNC_SETUP  = 50e-12,
  parameter real DIV_DELAY   = 150e-12,
  parameter real TOG_DELAY   = 40e-12,
  parameter real EDGE_NOISE  = 0.0,
  parameter int  SEED        = 1,
  parameter int  START_TRACK = 0,
  parameter int  SKIP_CAL    = 0,
  parameter int  PVT_INIT    = 8,
  parameter int  ACQ_INIT    = 15,
  parameter int  TRK_INIT    = 32,
  parameter int  DIV_PRESET  = 0,
  parameter int  KP          = 2,
  parameter int  KI_SHIFT    = 8,
  parameter int  KP_WAKE     = 4,
  parameter int  K_WAKE      = 2,
  parameter int  SKIP_LOG    = 5,
  parameter int  WINDOW_LOG  = 7,
  parameter int  T_START     = 10,
  parameter int  BIAS_WAIT   = 7,
  parameter int  AUTORECAL   = 0,
  parameter int  SD_EN       = 1,
  parameter int  TRACE       = 0       // 1 writes kauri_trace.csv and dco_div_edges.csv
) (
  /* verilator lint_off ASCRANGE */
  input  logic [0:4]  in_vec,          // clk_ref, rst_n, late, div_tog, sleep
  output logic [0:27] out_vec          // controller outputs, then div and div_tog
  /* verilator lint_on ASCRANGE */
);

  // Only one d_cosim instance can run in an ngspice deck, so the DCO model
  // shares this one. The codes pass inside, while div, div_tog and late go
  // through the deck and its detector.
  logic [0:26] ctrl_out;                // the last bit, normal gains, is not used here
  logic [0:1]  dco_out;
  logic        released = START_TRACK != 0;

  // RELEASE FLOP
  // The analog top takes div_rst_n (bit 17) on the next rising edge of clk_ref,
  // and a low div_rst_n clears it at once.
  always @(posedge in_vec[0] or negedge ctrl_out[17])
    released <= ctrl_out[17];

  kauri_cosim #(
    .START_TRACK (START_TRACK),
    .SKIP_CAL    (SKIP_CAL),
    .PVT_INIT    (PVT_INIT),
    .ACQ_INIT    (ACQ_INIT),
    .TRK_INIT    (TRK_INIT),
    .DIV_PRESET  (DIV_PRESET),
    .KP          (KP),
    .KI_SHIFT    (KI_SHIFT),
    .KP_WAKE     (KP_WAKE),
    .K_WAKE      (K_WAKE),
    .SKIP_LOG    (SKIP_LOG),
    .WINDOW_LOG  (WINDOW_LOG),
    .T_START     (T_START),
    .BIAS_WAIT   (BIAS_WAIT),
    .AUTORECAL   (AUTORECAL),
    .SD_EN       (SD_EN),
    .TRACE       (TRACE)
  ) u_ctrl (
    .in_vec  (in_vec),
    .out_vec (ctrl_out)
  );

  kauri_dco_model #(
    .F_TYPICAL   (F_TYPICAL),
    .PVT_STEP    (PVT_STEP),
    .ACQ_STEP    (ACQ_STEP),
    .TRK_STEP    (TRK_STEP),
    .PVT_REF     (PVT_REF),
    .ACQ_REF     (ACQ_REF),
    .TRK_REF     (TRK_REF),
    .START_DELAY (START_DELAY),
    .SYNC_SETUP  (SYNC_SETUP),
    .DIV_DELAY   (DIV_DELAY),
    .TOG_DELAY   (TOG_DELAY),
    .EDGE_NOISE  (EDGE_NOISE),
    .SEED        (SEED),
    .LOG         (TRACE)
  ) u_dco (
    .in_vec  ({ctrl_out[0:16], released, ctrl_out[18:21]}),
    .out_vec (dco_out)
  );

  assign out_vec[0:25]  = ctrl_out[0:25];
  assign out_vec[26:27] = dco_out;

endmodule
