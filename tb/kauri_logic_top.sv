// Controller with the co-simulation wrapper's parameters and every port open, for the cocotb loop bench.
`timescale 1ps/1ps

module kauri_logic_top #(
  parameter int SKIP_CAL    = 0,
  parameter int START_TRACK = 0,
  parameter int OPEN_LOOP   = 0,
  parameter int START_COLD  = 0,
  parameter int PVT_INIT    = 8,
  parameter int ACQ_INIT    = 15,
  parameter int TRK_INIT    = 32,
  parameter int TRK_FRAC    = 0,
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
  parameter int SD_EN       = 1
) (
  output logic        clk_ref,
  input  logic        rst_n,
  input  logic        late,
  input  logic        div_tog,
  input  logic        sleep,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic [3:0]  pvt,
  output logic [4:0]  acq,
  output logic [5:0]  trk,
  output logic        dco_en,
  output logic        bias_en,
  output logic        div_rst_n,
  output logic [3:0]  div_preset,
  output logic        lock,
  output logic        lost,
  output logic        cal_fail,
  output logic        irq,
  output logic [31:0] status            // packed for one read a cycle
);

  logic [0:26] cosim_out;
  logic [26:0] ctrl_out, cosim_match_bits;
  logic        cosim_match;

  // 100 MHz REFERENCE
  initial clk_ref = 1'b0;
  always #5000 clk_ref = ~clk_ref;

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
    .clk_ref    (clk_ref),
    .rst_n      (rst_n),
    .late       (late),
    .div_tog    (div_tog),
    .sleep      (sleep),
    .psel       (psel),
    .penable    (penable),
    .pwrite     (pwrite),
    .paddr      (paddr),
    .pwdata     (pwdata),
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

  // WRAPPER ALONGSIDE
  // The co-simulation wrapper runs on the same inputs. Its vector must match the controller
  // whenever no register has been written.
  kauri_cosim #(
    .SKIP_CAL    (SKIP_CAL),
    .START_TRACK (START_TRACK),
    .OPEN_LOOP   (OPEN_LOOP),
    .START_COLD  (START_COLD),
    .PVT_INIT    (PVT_INIT),
    .ACQ_INIT    (ACQ_INIT),
    .TRK_INIT    (TRK_INIT),
    .TRK_FRAC    (TRK_FRAC),
    .KP          (KP),
    .KI_SHIFT    (KI_SHIFT),
    .KP_WAKE     (KP_WAKE),
    .K_WAKE      (K_WAKE),
    .DIV_PRESET  (DIV_PRESET),
    .SKIP_LOG    (SKIP_LOG),
    .WINDOW_LOG  (WINDOW_LOG),
    .T_START     (T_START),
    .BIAS_WAIT   (BIAS_WAIT),
    .AUTORECAL   (AUTORECAL),
    .SD_EN       (SD_EN)
  ) u_cosim (
    .in_vec  ({clk_ref, rst_n, late, div_tog, sleep}),
    .out_vec (cosim_out)
  );

  assign ctrl_out = {u_ctrl.u_seq.track_normal, irq, cal_fail, lost, lock, div_preset, div_rst_n, bias_en,
                     dco_en, trk, acq, pvt};

  always_comb
    for (int i = 0; i < 27; i++)
      cosim_match_bits[i] = cosim_out[i] === ctrl_out[i];

  assign cosim_match = &cosim_match_bits;

  assign status = {cosim_match, u_ctrl.u_seq.track_normal, u_ctrl.slip, bias_en, irq, cal_fail, lost, lock,
                   div_rst_n, dco_en, u_ctrl.state, trk, acq, pvt};

endmodule
