// Bang-bang PLL controller: calibration gears, tracking filter and registers.
module kauri_ctrl #(
  parameter bit ENABLE_INIT     = 1'b1,
  parameter bit SKIP_CAL_INIT   = 1'b0,
  parameter bit OPEN_LOOP_INIT  = 1'b0,
  parameter bit SD_EN_INIT      = 1'b1,
  parameter bit AUTORECAL_INIT  = 1'b0,
  parameter bit START_TRACK     = 1'b0,
  parameter bit START_COLD      = 1'b0,
  parameter int KP_INIT         = 2,
  parameter int KI_SHIFT_INIT   = 8,
  parameter int KP_WAKE_INIT    = 4,
  parameter int K_WAKE_INIT     = 2,
  parameter int SKIP_LOG_INIT   = 5,
  parameter int WINDOW_LOG_INIT = 7,
  parameter int T_START_INIT    = 10,
  parameter int BIAS_WAIT_INIT  = 7,
  parameter int TIMEOUT_INIT    = 3,
  parameter int PVT_INIT        = 8,
  parameter int ACQ_INIT        = 15,
  parameter int TRK_INIT        = 32,
  parameter int TRK_FRAC        = 0,
  parameter int DIV_PRESET_INIT = 0
) (
  input  logic        clk_ref,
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
  output logic        irq
);

  logic        enable, recal, skip_cal, open_loop, sd_en, autorecal;
  logic [3:0]  kp, ki_shift, kp_wake;
  logic [2:0]  k_wake, skip_log, window_log, bias_wait, timeout_log;
  logic [3:0]  t_start, pvt_set;
  logic [4:0]  acq_set;
  logic [5:0]  trk_set;
  logic        sleep_sync, late_q, tog_equal, slip;
  logic [3:0]  state;
  logic        cal_valid, timeout, lost_clear, lost_event;
  logic        gear_start, gear_abort, gear_fine_en, gear_busy, gear_done;
  logic        gear_one_sided, gear_side_high, gear_tail_one_sided;
  logic [5:0]  gear_code, gear_code_max;
  logic [2:0]  gear_skip_log, gear_window_log;
  logic [12:0] gear_mean;
  logic        pi_run, pi_load, saturated;
  logic [17:0] pi_load_value;
  logic [6:0]  kp_now, kp_cur, kp_top;
  logic        kp_exact;
  logic [5:0]  kp_ops;
  logic [3:0]  kp_next, ki_shift_next;
  logic [2:0]  window_log_next;
  logic [3:0]  kp_wake_next;
  logic [5:0]  pi_trk, pi_trk_next, gear_code_next;
  logic        gear_busy_next;
  logic        track_active, track_normal;
  logic        rst_sync_n;
  logic [2:0]  k_wake_used;

  // RESET RELEASE
  // rst_n asserts at once and is released on the second clk_ref edge, so that every flop
  // leaves reset in the same cycle.
  kauri_sync u_reset_sync (
    .clk   (clk_ref),
    .rst_n (rst_n),
    .d     (1'b1),
    .q     (rst_sync_n)
  );

  // INPUT CAPTURE
  kauri_sync u_sleep_sync (
    .clk   (clk_ref),
    .rst_n (rst_sync_n),
    .d     (sleep),
    .q     (sleep_sync)
  );

  kauri_sampler u_sampler (
    .clk       (clk_ref),
    .rst_n     (rst_sync_n),
    .late      (late),
    .div_tog   (div_tog),
    .late_q    (late_q),
    .tog_equal (tog_equal)
  );

  // REGISTERS
  kauri_regs #(
    .ENABLE_INIT     (ENABLE_INIT),
    .SKIP_CAL_INIT   (SKIP_CAL_INIT),
    .OPEN_LOOP_INIT  (OPEN_LOOP_INIT),
    .SD_EN_INIT      (SD_EN_INIT),
    .AUTORECAL_INIT  (AUTORECAL_INIT),
    .KP_INIT         (KP_INIT),
    .KI_SHIFT_INIT   (KI_SHIFT_INIT),
    .KP_WAKE_INIT    (KP_WAKE_INIT),
    .K_WAKE_INIT     (K_WAKE_INIT),
    .SKIP_LOG_INIT   (SKIP_LOG_INIT),
    .WINDOW_LOG_INIT (WINDOW_LOG_INIT),
    .T_START_INIT    (T_START_INIT),
    .BIAS_WAIT_INIT  (BIAS_WAIT_INIT),
    .TIMEOUT_INIT    (TIMEOUT_INIT),
    .PVT_INIT        (PVT_INIT),
    .ACQ_INIT        (ACQ_INIT),
    .TRK_INIT        (TRK_INIT),
    .DIV_PRESET_INIT (DIV_PRESET_INIT)
  ) u_regs (
    .clk         (clk_ref),
    .rst_n       (rst_sync_n),
    .bus_rst_n   (rst_n),
    .psel        (psel),
    .penable     (penable),
    .pwrite      (pwrite),
    .paddr       (paddr),
    .pwdata      (pwdata),
    .prdata      (prdata),
    .pready      (pready),
    .enable      (enable),
    .recal       (recal),
    .skip_cal    (skip_cal),
    .open_loop   (open_loop),
    .sd_en       (sd_en),
    .autorecal   (autorecal),
    .kp          (kp),
    .kp_next     (kp_next),
    .ki_shift_next (ki_shift_next),
    .ki_shift    (ki_shift),
    .kp_wake     (kp_wake),
    .kp_wake_next (kp_wake_next),
    .k_wake      (k_wake),
    .skip_log    (skip_log),
    .window_log  (window_log),
    .window_log_next (window_log_next),
    .t_start     (t_start),
    .bias_wait   (bias_wait),
    .timeout_log (timeout_log),
    .pvt_set     (pvt_set),
    .acq_set     (acq_set),
    .trk_set     (trk_set),
    .div_preset  (div_preset),
    .pvt         (pvt),
    .acq         (acq),
    .trk         (trk),
    .state       (state),
    .lock        (lock),
    .lost        (lost),
    .cal_fail    (cal_fail),
    .slip        (slip),
    .timeout     (timeout),
    .saturated   (saturated),
    .cal_valid   (cal_valid),
    .lost_clear  (lost_clear)
  );

  // A pull-in offset of zero would never see a sign change, so 0 acts as 1.
  assign k_wake_used = (k_wake == 3'd0) ? 3'd1 : k_wake;

  // SEQUENCER
  logic pi_integrate;

  kauri_seq #(
    .START_TRACK  (START_TRACK),
    .START_OPEN   (OPEN_LOOP_INIT),
    .START_COLD   (START_COLD),
    .PVT_INIT     (PVT_INIT),
    .ACQ_INIT     (ACQ_INIT),
    .KP_INIT      (KP_INIT),
    .KP_WAKE_INIT (KP_WAKE_INIT),
    .TRK_INIT     (TRK_INIT)
  ) u_seq (
    .pi_integrate    (pi_integrate),
    .clk             (clk_ref),
    .rst_n           (rst_sync_n),
    .enable          (enable),
    .recal           (recal),
    .skip_cal        (skip_cal),
    .open_loop       (open_loop),
    .autorecal       (autorecal),
    .kp              (kp),
    .kp_wake         (kp_wake),
    .k_wake          (k_wake_used),
    .skip_log        (skip_log),
    .window_log      (window_log),
    .t_start         (t_start),
    .bias_wait       (bias_wait),
    .timeout_log     (timeout_log),
    .pvt_set         (pvt_set),
    .acq_set         (acq_set),
    .trk_set         (trk_set),
    .sleep           (sleep_sync),
    .late            (late_q),
    .tog_equal       (tog_equal),
    .gear_start      (gear_start),
    .gear_abort      (gear_abort),
    .gear_fine_en    (gear_fine_en),
    .gear_code_max   (gear_code_max),
    .gear_skip_log   (gear_skip_log),
    .gear_window_log (gear_window_log),
    .gear_code       (gear_code),
    .gear_code_next  (gear_code_next),
    .gear_busy_next  (gear_busy_next),
    .gear_busy       (gear_busy),
    .gear_done       (gear_done),
    .gear_one_sided  (gear_one_sided),
    .gear_side_high  (gear_side_high),
    .gear_tail_one_sided (gear_tail_one_sided),
    .gear_mean       (gear_mean),
    .pi_run          (pi_run),
    .pi_load         (pi_load),
    .pi_load_value   (pi_load_value),
    .kp_now          (kp_now),
    .kp_exact        (kp_exact),
    .kp_next         (kp_next),
    .kp_wake_next    (kp_wake_next),
    .kp_cur          (kp_cur),
    .kp_top          (kp_top),
    .kp_ops          (kp_ops),
    .pi_trk          (pi_trk),
    .pi_trk_next     (pi_trk_next),
    .track_active    (track_active),
    .track_normal    (track_normal),
    .lock            (lock),
    .lost_event      (lost_event),
    .state_code      (state),
    .pvt             (pvt),
    .acq             (acq),
    .trk             (trk),
    .dco_en          (dco_en),
    .bias_en         (bias_en),
    .div_rst_n       (div_rst_n),
    .slip            (slip),
    .cal_fail        (cal_fail),
    .cal_valid       (cal_valid),
    .timeout         (timeout)
  );

  // GEAR ENGINE
  kauri_gear #(
    .WINDOW_LOG_INIT (WINDOW_LOG_INIT)
  ) u_gear (
    .clk         (clk_ref),
    .rst_n       (rst_sync_n),
    .start       (gear_start),
    .abort       (gear_abort),
    .fine_en     (gear_fine_en),
    .code_max    (gear_code_max),
    .skip_log    (gear_skip_log),
    .window_log  (gear_window_log),
    .window_log_next (window_log_next),
    .pull_offset (k_wake_used),
    .late        (late_q),
    .code        (gear_code),
    .code_next   (gear_code_next),
    .busy_next   (gear_busy_next),
    .busy        (gear_busy),
    .done        (gear_done),
    .one_sided   (gear_one_sided),
    .side_high   (gear_side_high),
    .tail_one_sided (gear_tail_one_sided),
    .mean        (gear_mean)
  );

  // TRACKING FILTER
  kauri_pi #(
    .TRK_INIT     (TRK_INIT),
    .TRK_FRAC     (TRK_FRAC),
    .KP_INIT      (KP_INIT),
    .KI_SHIFT_INIT (KI_SHIFT_INIT),
    .KP_WAKE_INIT (KP_WAKE_INIT)
  ) u_pi (
    .clk        (clk_ref),
    .rst_n      (rst_sync_n),
    .run        (pi_run),
    .integrate  (pi_integrate),
    .load       (pi_load),
    .load_value (pi_load_value),
    .sd_en      (sd_en),
    .late       (late_q),
    .kp_now     (kp_now),
    .kp_exact   (kp_exact),
    .kp_cur     (kp_cur),
    .kp_wake    (kp_wake),
    .kp_ops     (kp_ops),
    .kp         (kp),
    .kp_next    (kp_next),
    .ki_shift   (ki_shift),
    .ki_shift_next (ki_shift_next),
    .trk        (pi_trk),
    .trk_next   (pi_trk_next),
    .saturated  (saturated)
  );

  // LOCK DETECTION
  kauri_lockdet u_lockdet (
    .clk        (clk_ref),
    .rst_n      (rst_sync_n),
    .active     (track_active),
    .normal     (track_normal),
    .late       (late_q),
    .trk        (pi_trk),
    .slip       (slip),
    .lost_clear (lost_clear),
    .lock       (lock),
    .lost       (lost),
    .lost_event (lost_event)
  );

  assign irq = lost;

`ifndef SYNTHESIS
  /* verilator lint_off SYNCASYNCNET */
  always @(posedge clk_ref)
    if (rst_sync_n) begin
      assert (!lock || state == 4'd9) else $error("lock outside the tracking state");
      assert (!lock || div_rst_n) else $error("lock with the divider in reset");
      assert (!(lost && !irq)) else $error("lost without irq");
    end
  /* verilator lint_on SYNCASYNCNET */
`endif

endmodule
