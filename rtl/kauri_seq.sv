// Start-up, standby, calibration and tracking-entry sequencer.
module kauri_seq #(
  parameter bit START_TRACK  = 1'b0,
  parameter bit START_OPEN   = 1'b0,   // with START_TRACK, leave reset in open loop
  parameter bit START_COLD   = 1'b0,   // with START_TRACK, leave reset at the pull-in of a cold tracking entry
  parameter int PVT_INIT     = 8,
  parameter int ACQ_INIT     = 15,
  parameter int KP_INIT      = 2,
  parameter int KP_WAKE_INIT = 4,
  parameter int TRK_INIT     = 32
) (
  input  logic        clk,
  input  logic        rst_n,

  // REGISTER FIELDS
  input  logic        enable,
  input  logic        recal,
  input  logic        skip_cal,
  input  logic        open_loop,
  input  logic        autorecal,
  input  logic [3:0]  kp,
  input  logic [3:0]  kp_next,         // kp after this edge
  input  logic [3:0]  kp_wake_next,
  input  logic [3:0]  kp_wake,
  input  logic [2:0]  k_wake,
  input  logic [2:0]  skip_log,
  input  logic [2:0]  window_log,
  input  logic [3:0]  t_start,
  input  logic [2:0]  bias_wait,
  input  logic [2:0]  timeout_log,
  input  logic [3:0]  pvt_set,
  input  logic [4:0]  acq_set,
  input  logic [5:0]  trk_set,

  // SAMPLED INPUTS
  input  logic        sleep,
  input  logic        late,
  input  logic        tog_equal,

  // GEAR ENGINE
  output logic        gear_start,
  output logic        gear_abort,
  output logic        gear_fine_en,
  output logic [5:0]  gear_code_max,
  output logic [2:0]  gear_skip_log,
  output logic [2:0]  gear_window_log,
  input  logic [5:0]  gear_code,
  input  logic [5:0]  gear_code_next,  // gear_code and gear_busy after this edge
  input  logic        gear_busy_next,
  input  logic        gear_busy,
  input  logic        gear_done,
  input  logic        gear_one_sided,
  input  logic        gear_side_high,
  input  logic        gear_tail_one_sided,
  input  logic [12:0] gear_mean,

  // PI FILTER AND LOCK DETECTOR
  output logic        pi_run,
  output logic        pi_load,
  output logic [17:0] pi_load_value,
  output logic [6:0]  kp_now,
  output logic        kp_exact,        // kp_now equals kp, held
  output logic        pi_integrate,
  input  logic [5:0]  pi_trk,
  input  logic [5:0]  pi_trk_next,
  output logic        track_active,
  output logic        track_normal,
  input  logic        lock,
  input  logic        lost_event,
  output logic [6:0]  kp_cur,
  output logic [6:0]  kp_top,
  output logic [5:0]  kp_ops,          // how kp_cur moves at this edge, for late 0 and 1

  // OUTPUTS
  output logic [3:0]  state_code,
  output logic [3:0]  pvt,
  output logic [4:0]  acq,
  output logic [5:0]  trk,
  output logic        dco_en,
  output logic        bias_en,
  output logic        div_rst_n,
  output logic        slip,
  output logic        cal_fail,
  output logic        cal_valid,
  output logic        timeout
);

  typedef enum logic [3:0] {
    OFF      = 4'd0,
    BIAS     = 4'd1,
    START    = 4'd2,
    RESTART  = 4'd3,
    PVT_GEAR = 4'd4,
    ACQ_GEAR = 4'd5,
    PULL_IN  = 4'd6,
    P_PASS   = 4'd7,
    HALVING  = 4'd8,
    TRACK    = 4'd9,
    SLEEP    = 4'd10,
    WAKE     = 4'd11,
    OPEN     = 4'd12,
    FAIL     = 4'd13
  } state_t;

  localparam logic [5:0]  PVT_MAX      = 6'd15;
  localparam logic [5:0]  ACQ_MAX      = 6'd31;
  localparam logic [5:0]  TRK_MAX      = 6'd63;
  localparam logic [4:0]  ACQ_MID      = 5'd15;
  localparam logic [17:0] TRK_MID      = 18'(32) << 12;
  localparam logic [12:0] NEAR_LOW     = 13'(2) << 7;
  localparam logic [12:0] NEAR_HIGH    = 13'(29) << 7;
  localparam int          STEP_LIMIT   = 2;
  localparam int          CONFIRM_MAX  = 4;
  localparam int          PULL_LIMIT   = 1023;
  localparam int          EQUAL_DOUBLE = 8;

  // kp_op values, shared with kauri_pi
  localparam logic [2:0]  KP_HOLD      = 3'd0;
  localparam logic [2:0]  KP_TOP       = 3'd1;
  localparam logic [2:0]  KP_HALF      = 3'd2;
  localparam logic [2:0]  KP_FLOOR     = 3'd3;
  localparam logic [2:0]  KP_DOUBLE    = 3'd4;

  state_t      state, target;
  logic        entry, cold, late_before;
  logic        crossed;
  logic [4:0]  top_run;
  logic [9:0]  count;             // wide enough for a pull-in at one code a cycle
  logic [2:0]  released;
  logic [1:0]  step_overs;
  logic        pass_retried;
  logic [2:0]  confirms, equal_count;
  logic [3:0]  pvt_q;
  logic [4:0]  acq_base, acq_q;
  logic        pull_late, pull_back;
  logic [6:0]  kp_floor;
  logic [110:0] next [4], next_late [2], picked;   // the registers and kp_op
  state_t      state_next;
  logic [3:0]  pvt_q_next;
  logic [4:0]  acq_q_next;
  logic        doubles [4];
  logic [15:0] timer;
  logic        timer_on;
  logic [12:0] mean_rounded;
  logic [3:0]  pvt_rounded;
  logic [4:0]  acq_rounded, pull_down, pull_up;
  logic        near_end, toward_high, can_step, gear_at_end;
  logic        pass_one_sided;
  logic [7:0]  kp_doubled;
  logic [4:0]  kp_flags, flags_hold, flags_half, flags_floor, flags_double, flags_top;

  assign state_code = state;

  // GAINS
  // COMPARISONS OF THE SCHEDULE'S KP
  // The halving and doubling limits and the end of the schedule compare kp_cur with the gains.
  // They are held for the kp_cur of this cycle, from the value that each move gives and the
  // gains after this edge, so the schedule's move starts from flops.
  localparam int HALF_ABOVE   = 0;   // kp_cur / 2 is above 1.5 kp
  localparam int DOUBLE_BELOW = 1;   // 2 kp_cur is below kp_top
  localparam int BELOW_TOP    = 2;
  localparam int AT_FLOOR     = 3;   // kp_cur is at kp or below
  localparam int EXACT        = 4;   // kp_cur is kp

  function automatic logic [4:0] flags_of(logic [6:0] value, logic [3:0] gain, logic [3:0] wake_gain);
    logic [6:0] floor = 7'(gain);
    logic [6:0] top   = (7'(wake_gain) << 3 > floor) ? 7'(wake_gain) << 3 : floor;
    logic [7:0] twice = {value, 1'b0};
    return {value == floor, value <= floor, value < top, twice < 8'(top), value >> 1 > floor + (floor >> 1)};
  endfunction

  assign flags_hold   = flags_of(kp_cur, kp_next, kp_wake_next);
  assign flags_half   = flags_of(kp_cur >> 1, kp_next, kp_wake_next);
  assign flags_floor  = flags_of(kp_floor, kp_next, kp_wake_next);
  assign flags_double = flags_of(kp_doubled[6:0], kp_next, kp_wake_next);
  assign flags_top    = flags_of(kp_top, kp_next, kp_wake_next);

  assign kp_floor = 7'(kp);
  assign kp_top   = (7'(kp_wake) << 3 > kp_floor) ? 7'(kp_wake) << 3 : kp_floor;
  assign kp_now   = (state == TRACK) ? kp_floor : kp_cur;

  // GEAR RESULTS
  assign mean_rounded = (gear_mean + 13'd64) >> 7;
  assign pvt_rounded  = (mean_rounded > 13'(PVT_MAX)) ? 4'(PVT_MAX) : mean_rounded[3:0];
  assign acq_rounded  = (mean_rounded > 13'(ACQ_MAX)) ? 5'(ACQ_MAX) : mean_rounded[4:0];
  assign toward_high  = gear_one_sided ? gear_side_high : gear_mean > NEAR_HIGH;
  assign near_end     = gear_one_sided || gear_mean < NEAR_LOW || gear_mean > NEAR_HIGH;
  assign can_step     = step_overs != 2'(STEP_LIMIT) &&
                        (toward_high ? pvt_q != 4'(PVT_MAX) : pvt_q != 4'd0);
  assign gear_at_end  = gear_busy && (gear_code == 6'd0 || gear_code == gear_code_max);

  // A tracking pass whose mean sits within a code of an end and whose last decisions are one-sided
  // has not found the frequency, so its mean must not reach I.
  assign pass_one_sided = gear_one_sided ||
                          (gear_tail_one_sided && (mean_rounded <= 13'd1 || mean_rounded >= 13'(TRK_MAX - 1)));

  // PULL-IN CODES
  assign pull_down = (acq_base > 5'(k_wake)) ? acq_base - 5'(k_wake) : 5'd0;
  assign pull_up   = (6'(acq_base) + 6'(k_wake) > ACQ_MAX) ? 5'(ACQ_MAX)
                                                           : acq_base + 5'(k_wake);

  // GEAR ENGINE SETUP
  always_comb begin
    gear_start      = entry && (state == PVT_GEAR || state == ACQ_GEAR || state == P_PASS);
    gear_fine_en    = state != P_PASS;
    gear_skip_log   = skip_log;
    gear_window_log = window_log;
    if (state == P_PASS)
      gear_skip_log = (skip_log == 3'd0) ? 3'd0 : skip_log - 3'd1;
  end

  // OUTPUT CODES
  // The codes leave flops, so a bank switch never sees a glitch of the selects in front of them.
  // Each flop takes the value that the code's select gives from the next state.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pvt <= 4'(PVT_INIT);
      acq <= 5'(ACQ_INIT);
      trk <= 6'(TRK_INIT);
    end else begin
      pvt <= (state_next == PVT_GEAR && gear_busy_next) ? gear_code_next[3:0] : pvt_q_next;
      acq <= (state_next == ACQ_GEAR && gear_busy_next) ? gear_code_next[4:0] : acq_q_next;
      trk <= (state_next == P_PASS && gear_busy_next) ? gear_code_next : pi_trk_next;
    end

  assign pi_run       = state == HALVING || state == TRACK;
  assign track_active = pi_run;
  assign track_normal = state == TRACK;

  // I holds through the first pull-in, whose error is phase only, until a sign change or 16 equal
  // decisions at the largest Kp show a frequency error.
  assign pi_integrate = state == TRACK || (state == HALVING && crossed);

  // SLIP MASK
  // div_tog holds still while the divider is in reset and until its first
  // edge, so two equal samples only count from the third cycle after the
  // divider's release and never in the cycle that asserts the reset. The
  // analog top releases the divider one edge after div_rst_n rises. Leaving
  // reset with div_rst_n high counts as that edge.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                 released <= 3'(START_TRACK);
    else if (!div_rst_n)        released <= '0;
    else if (released != 3'd4)  released <= released + 3'd1;

  assign slip = tog_equal && released == 3'd4 && div_rst_n && dco_en;

  // KP SCHEDULE


  // Doubled in eight bits so that a kp_wake of 8 or more saturates at kp_top.
  assign kp_doubled = {kp_cur, 1'b0};

  // NEXT STATES FOR EVERY DECISION
  // late and slip arrive half a cycle after the rising edge, so the next state is
  // prepared from registers for each of their four values and the samples only select.
  for (genvar pick = 0; pick < 4; pick++) begin : g_pick
    localparam bit late_side = pick[0];
    localparam bit slip_side = pick[1];

    logic halve, double;
    state_t state_n;
    state_t target_n;
    logic entry_n;
    logic crossed_n;
    logic [4:0] top_run_n;
    logic cold_n;
    logic late_before_n;
    logic [9:0] count_n;
    logic [1:0] step_overs_n;
    logic [2:0] confirms_n;
    logic pass_retried_n;
    logic [2:0] equal_count_n;
    logic [3:0] pvt_q_n;
    logic [4:0] acq_base_n;
    logic [4:0] acq_q_n;
    logic pull_late_n;
    logic pull_back_n;
    logic dco_en_n;
    logic bias_en_n;
    logic div_rst_n_n;
    logic cal_fail_n;
    logic cal_valid_n;
    logic timer_on_n;
    logic [15:0] timer_n;
    logic timeout_n;
    logic gear_abort_n;
    logic pi_load_n;
    logic [17:0] pi_load_value_n;
    logic [2:0] kp_op_n;
    logic [6:0] kp_cur_n;
    logic       kp_exact_n;
    logic [4:0] kp_flags_n;

    assign halve  = state == HALVING && !entry && late_side != late_before;
    assign double = state == HALVING && !entry && late_side == late_before &&
                    equal_count == 3'(EQUAL_DOUBLE - 1);
    assign doubles[pick] = double;

    always_comb begin
      state_n = state;
      target_n = target;
      entry_n = entry;
      crossed_n = crossed;
      top_run_n = top_run;
      cold_n = cold;
      late_before_n = late_before;
      count_n = count;
      step_overs_n = step_overs;
      confirms_n = confirms;
      pass_retried_n = pass_retried;
      equal_count_n = equal_count;
      pvt_q_n = pvt_q;
      acq_base_n = acq_base;
      acq_q_n = acq_q;
      pull_late_n = pull_late;
      pull_back_n = pull_back;
      dco_en_n = dco_en;
      bias_en_n = bias_en;
      div_rst_n_n = div_rst_n;
      cal_fail_n = cal_fail;
      cal_valid_n = cal_valid;
      timer_on_n = timer_on;
      timer_n = timer;
      timeout_n = timeout;
      gear_abort_n = gear_abort;
      pi_load_n = pi_load;
      pi_load_value_n = pi_load_value;
      kp_op_n = KP_HOLD;

      entry_n        = 1'b0;
      late_before_n  = late_side;
      gear_abort_n   = 1'b0;
      pi_load_n      = 1'b0;

      // LOCK TIMEOUT
      if (timer_on) begin
        if (lock)
          timer_on_n  = 1'b0;
        else if (timer == 16'(1) << (5'(timeout_log) + 5'd8)) begin
          timer_on_n  = 1'b0;
          timeout_n   = 1'b1;
        end else
          timer_n  = timer + 16'd1;
      end

      if (!enable) begin
        state_n       = OFF;
        bias_en_n     = 1'b0;
        dco_en_n      = 1'b0;
        div_rst_n_n   = 1'b0;
        cal_valid_n   = 1'b0;
        timer_on_n    = 1'b0;
        gear_abort_n  = 1'b1;
        acq_q_n       = acq_base;
      end else if (sleep && state != OFF && state != BIAS && state != START && state != SLEEP) begin
        // Every code and I are held. The acquisition code goes back to its base
        // because a pull-in offset must never be stored.
        state_n       = SLEEP;
        dco_en_n      = 1'b0;
        div_rst_n_n   = 1'b0;
        gear_abort_n  = 1'b1;
        acq_q_n       = acq_base;
        timer_on_n    = 1'b0;
        if (recal) begin
          cal_valid_n  = 1'b0;
          cal_fail_n   = 1'b0;
        end
      end else if (recal && state != OFF && state != BIAS && state != START) begin
        if (state == SLEEP || state == WAKE) begin
          cal_valid_n  = 1'b0;
          cal_fail_n   = 1'b0;
        end else begin
          state_n       = RESTART;
          target_n      = PVT_GEAR;
          count_n       = '0;
          div_rst_n_n   = 1'b0;
          cold_n        = 1'b1;
          cal_valid_n   = 1'b0;
          cal_fail_n    = 1'b0;
          gear_abort_n  = 1'b1;
          acq_q_n       = acq_base;
          timer_on_n    = 1'b1;
          timer_n       = '0;
          timeout_n     = 1'b0;
        end
      end else
        case (state)
          OFF: begin
            count_n  = '0;
            state_n  = BIAS;
            bias_en_n  = 1'b1;
          end

          // A standby request holds the DCO off once the bias has settled.
          BIAS: begin
            if (count <= 10'({bias_wait, 5'd0}))
              count_n  = count + 10'd1;
            if (count >= 10'({bias_wait, 5'd0}) && !sleep) begin
              state_n     = START;
              count_n     = '0;
              cal_fail_n  = 1'b0;
              dco_en_n    = 1'b1;
              timer_on_n  = 1'b1;
              timer_n     = '0;
              timeout_n   = 1'b0;
            end
          end

          // A standby request here turns the DCO off and restarts the wait for it.
          START: begin
            count_n   = count + 10'd1;
            dco_en_n  = !sleep;
            if (sleep)
              count_n  = '0;
            else if (count >= 10'(t_start)) begin
              state_n      = RESTART;
              count_n      = 10'd1;
              div_rst_n_n  = 1'b1;
              if (open_loop)
                target_n  = OPEN;
              else if (skip_cal) begin
                target_n         = PULL_IN;
                cold_n           = 1'b0;
                cal_valid_n      = 1'b1;
                pvt_q_n          = pvt_set;
                acq_base_n       = acq_set;
                acq_q_n          = acq_set;
                pi_load_n        = 1'b1;
                pi_load_value_n  = 18'(trk_set) << 12;
              end else begin
                target_n     = PVT_GEAR;
                cold_n       = 1'b1;
                cal_valid_n  = 1'b0;
              end
            end
          end

          // Hold the divider in reset for two cycles, release it on a
          // reference edge and give it two cycles to produce its first edge.
          // The analog top takes div_rst_n on the next reference edge, so
          // div_rst_n rises one edge ahead of the release.
          RESTART: begin
            count_n      = count + 10'd1;
            div_rst_n_n  = 1'b1;
            if (count == 10'd3) begin
              state_n  = target;
              entry_n  = 1'b1;
              count_n  = '0;
              if (target == PVT_GEAR) begin
                step_overs_n     = '0;
                pass_retried_n   = 1'b0;
                acq_base_n       = ACQ_MID;
                acq_q_n          = ACQ_MID;
                pi_load_n        = 1'b1;
                pi_load_value_n  = TRK_MID;
              end
              if (target == ACQ_GEAR) begin
                cold_n           = 1'b1;
                confirms_n       = '0;
                pi_load_n        = 1'b1;
                pi_load_value_n  = TRK_MID;
              end
            end
          end

          PVT_GEAR: begin
            if (slip_side && gear_at_end) begin
              pvt_q_n       = gear_code[3:0];
              gear_abort_n  = 1'b1;
              state_n       = RESTART;
              target_n      = ACQ_GEAR;
              count_n       = '0;
              div_rst_n_n   = 1'b0;
            end else if (gear_done) begin
              if (gear_one_sided)
                pvt_q_n  = gear_side_high ? 4'(PVT_MAX) : 4'd0;
              else
                pvt_q_n  = pvt_rounded;
              state_n      = RESTART;
              target_n     = ACQ_GEAR;
              count_n      = '0;
              div_rst_n_n  = 1'b0;
            end
          end

          ACQ_GEAR: begin
            if (slip_side && gear_at_end) begin
              gear_abort_n  = 1'b1;
              if (step_overs != 2'(STEP_LIMIT) &&
                  (gear_code != 6'd0 ? pvt_q != 4'(PVT_MAX) : pvt_q != 4'd0)) begin
                pvt_q_n       = gear_code != 6'd0 ? pvt_q + 4'd1 : pvt_q - 4'd1;
                step_overs_n  = step_overs + 2'd1;
                state_n       = RESTART;
                target_n      = ACQ_GEAR;
                count_n       = '0;
                div_rst_n_n   = 1'b0;
              end else begin
                state_n     = FAIL;
                cal_fail_n  = 1'b1;
              end
            end else if (gear_done) begin
              if (near_end && can_step) begin
                pvt_q_n       = toward_high ? pvt_q + 4'd1 : pvt_q - 4'd1;
                step_overs_n  = step_overs + 2'd1;
                state_n       = RESTART;
                target_n      = ACQ_GEAR;
                count_n       = '0;
                div_rst_n_n   = 1'b0;
              end else if (gear_one_sided) begin
                // Keep the code at the end and look again before failing, so
                // that a slow pull-in of the restart phase is not taken for a
                // target out of reach.
                if (confirms != 3'(CONFIRM_MAX)) begin
                  confirms_n  = confirms + 3'd1;
                  entry_n     = 1'b1;
                end else begin
                  state_n     = FAIL;
                  cal_fail_n  = 1'b1;
                end
              end else begin
                acq_base_n   = acq_rounded;
                acq_q_n      = acq_rounded;
                state_n      = RESTART;
                target_n     = PULL_IN;
                count_n      = '0;
                div_rst_n_n  = 1'b0;
              end
            end
          end

          PULL_IN: begin
            count_n  = count + 10'd1;
            if (entry) begin
              pull_back_n  = 1'b0;
              pull_late_n  = late_side;
              acq_q_n      = late_side ? pull_down : pull_up;
            end else if (pull_back) begin
              acq_q_n      = acq_base;
              pull_back_n  = 1'b0;
              count_n      = '0;
              entry_n      = 1'b1;
              if (cold) state_n  = P_PASS;
              else      state_n  = HALVING;
              kp_op_n      = KP_TOP;
            end else if (late_side != pull_late || count == 10'(PULL_LIMIT)) begin
              // The sign change is seen one cycle after the crossing, so the
              // offset is reversed for one cycle to take back the overshoot.
              acq_q_n      = pull_late ? pull_up : pull_down;
              pull_back_n  = 1'b1;
            end
          end

          P_PASS: begin
            if (slip_side && gear_busy) begin
              gear_abort_n  = 1'b1;
              state_n       = FAIL;
              cal_fail_n    = 1'b1;
            end else if (gear_done && pass_one_sided) begin
              // Run the acquisition gear once more, and fail if the second pass is one-sided too.
              if (pass_retried) begin
                state_n     = FAIL;
                cal_fail_n  = 1'b1;
              end else begin
                pass_retried_n  = 1'b1;
                state_n         = RESTART;
                target_n        = ACQ_GEAR;
                count_n         = '0;
                div_rst_n_n     = 1'b0;
              end
            end else if (gear_done) begin
              pi_load_n        = 1'b1;
              pi_load_value_n  = {gear_mean, 5'b0};
              cal_valid_n      = 1'b1;
              pass_retried_n   = 1'b0;
              state_n          = HALVING;
              entry_n          = 1'b1;
              kp_op_n          = KP_TOP;
            end
          end

          // equal_count holds the length of the current run of equal
          // decisions, restarted after each doubling.
          HALVING: begin
            if (entry || late_side != late_before || kp_flags[BELOW_TOP])
              top_run_n  = '0;
            else if (top_run != 5'd31)
              top_run_n  = top_run + 5'd1;
            if (entry)
              crossed_n  = 1'b0;
            else if (halve || top_run == 5'd15)
              crossed_n  = 1'b1;
            // A half within 1.5 times the normal gain goes straight to it, because such a stage
            // costs as many cycles as any other and gains little.
            if (halve) begin
              kp_op_n        = kp_flags[HALF_ABOVE] ? KP_HALF : KP_FLOOR;
              equal_count_n  = 3'd1;
            end else if (double) begin
              kp_op_n        = kp_flags[DOUBLE_BELOW] ? KP_DOUBLE : KP_TOP;
              equal_count_n  = '0;
            end else
              equal_count_n  = equal_count + 3'd1;
            if (entry)
              equal_count_n  = 3'd1;
            if (kp_flags[AT_FLOOR])
              state_n  = TRACK;
          end

          // The recalibration starts as a fresh acquisition gear does, with no
          // step-overs spent and the tracking pass to follow.
          TRACK: begin
            if (lost_event && autorecal) begin
              state_n         = RESTART;
              target_n        = ACQ_GEAR;
              step_overs_n    = '0;
              pass_retried_n  = 1'b0;
              count_n         = '0;
              div_rst_n_n     = 1'b0;
              cal_valid_n     = 1'b0;
              timer_on_n      = 1'b1;
              timer_n         = '0;
              timeout_n       = 1'b0;
            end
          end

          SLEEP: begin
            if (!sleep) begin
              state_n     = WAKE;
              count_n     = '0;
              dco_en_n    = 1'b1;
              timer_on_n  = 1'b1;
              timer_n     = '0;
              timeout_n   = 1'b0;
            end
          end

          WAKE: begin
            count_n  = count + 10'd1;
            if (count >= 10'(t_start)) begin
              state_n      = RESTART;
              count_n      = 10'd1;
              div_rst_n_n  = 1'b1;
              if (cal_fail)
                target_n  = FAIL;
              else if (open_loop)
                target_n  = OPEN;
              else if (cal_valid) begin
                target_n  = PULL_IN;
                cold_n    = 1'b0;
              end else begin
                target_n  = PVT_GEAR;
                cold_n    = 1'b1;
              end
            end
          end

          OPEN: begin
            pvt_q_n          = pvt_set;
            acq_base_n       = acq_set;
            acq_q_n          = acq_set;
            pi_load_n        = 1'b1;
            pi_load_value_n  = 18'(trk_set) << 12;
            if (!open_loop) begin
              state_n      = RESTART;
              if (skip_cal) target_n  = PULL_IN;
              else          target_n  = PVT_GEAR;
              cold_n       = !skip_cal;
              cal_valid_n  = skip_cal;
              count_n      = '0;
              div_rst_n_n  = 1'b0;
            end
          end

          FAIL: ;

          default: state_n = OFF;
        endcase

      if (state != PULL_IN)
        pull_back_n  = 1'b0;

      // A gear start invalidates the stored calibration.
      if (enable && state == RESTART && count == 10'd3 &&
          (target == PVT_GEAR || target == ACQ_GEAR))
        cal_valid_n  = 1'b0;
    end

    always_comb
      case (kp_op_n)
        KP_TOP:    kp_cur_n = kp_top;
        KP_HALF:   kp_cur_n = kp_cur >> 1;
        KP_FLOOR:  kp_cur_n = kp_floor;
        KP_DOUBLE: kp_cur_n = kp_doubled[6:0];
        default:   kp_cur_n = kp_cur;
      endcase

    always_comb
      case (kp_op_n)
        KP_TOP:    kp_flags_n = flags_top;
        KP_HALF:   kp_flags_n = flags_half;
        KP_FLOOR:  kp_flags_n = flags_floor;
        KP_DOUBLE: kp_flags_n = flags_double;
        default:   kp_flags_n = flags_hold;
      endcase

    assign kp_exact_n = (state_n == TRACK) || kp_flags_n[EXACT];

    assign next[pick] = {state_n, target_n, entry_n, crossed_n, top_run_n, cold_n, late_before_n, count_n, step_overs_n, confirms_n, pass_retried_n, equal_count_n, pvt_q_n, acq_base_n, acq_q_n, pull_late_n, pull_back_n, dco_en_n, bias_en_n, div_rst_n_n, cal_fail_n, cal_valid_n, timer_on_n, timer_n, timeout_n, gear_abort_n, pi_load_n, pi_load_value_n, kp_cur_n, kp_flags_n, kp_exact_n, kp_op_n};
  end

  for (genvar side = 0; side < 2; side++) begin : g_late
    kauri_pick #(.WIDTH(111)) u_pick (
      .select (late),
      .zero   (next[2 * side]),
      .one    (next[2 * side + 1]),
      .q      (next_late[side])
    );
  end

  kauri_pick #(.WIDTH(111)) u_slip_pick (
    .select (slip),
    .zero   (next_late[0]),
    .one    (next_late[1]),
    .q      (picked)
  );

  // Fields of the picked next state that the code flops and kauri_pi use
  assign state_next = state_t'(picked[110:107]);
  assign pvt_q_next = picked[74:71];
  assign acq_q_next = picked[65:61];
  // kp_cur moves only in the pull-in, the tracking pass's end and the halving, where a slip
  // changes nothing because a pass is no longer busy once it is done. kauri_pi therefore takes
  // the moves of the no-slip outcomes and selects them with late alone.
  assign kp_ops = {next[1][2:0], next[0][2:0]};

  // The bank's top code is held for the state of this cycle, because the gear's rounding and
  // limits compare with it at the end of their longest paths.
  function automatic logic [5:0] code_max_of(state_t gear_state);
    case (gear_state)
      PVT_GEAR: return PVT_MAX;
      ACQ_GEAR: return ACQ_MAX;
      default:  return TRK_MAX;
    endcase
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) gear_code_max <= code_max_of(!START_TRACK ? OFF : START_OPEN ? OPEN : START_COLD ? PULL_IN : HALVING);
    else        gear_code_max <= code_max_of(state_next);

  // SEQUENCER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= !START_TRACK ? OFF : START_OPEN ? OPEN : START_COLD ? PULL_IN : HALVING;
      target      <= PVT_GEAR;
      entry       <= START_TRACK;   // no sign change on the first decision
      crossed     <= 1'b0;
      top_run     <= '0;
      cold        <= START_TRACK && START_COLD;
      late_before <= 1'b0;
      count       <= '0;
      step_overs  <= '0;
      confirms    <= '0;
      pass_retried  <= 1'b0;
      equal_count <= '0;
      pvt_q       <= 4'(PVT_INIT);
      acq_base    <= 5'(ACQ_INIT);
      acq_q       <= 5'(ACQ_INIT);
      pull_late   <= 1'b0;
      pull_back   <= 1'b0;
      dco_en      <= START_TRACK;
      bias_en     <= START_TRACK;
      div_rst_n   <= START_TRACK;
      cal_fail    <= 1'b0;
      cal_valid   <= START_TRACK;
      timer_on    <= START_TRACK;
      timer       <= '0;
      timeout     <= 1'b0;
      gear_abort  <= 1'b0;
      pi_load     <= 1'b0;
      pi_load_value <= '0;
      kp_cur      <= 7'(KP_WAKE_INIT) << 3;
      kp_exact    <= ((KP_WAKE_INIT << 3) % 128) == KP_INIT;
      kp_flags    <= flags_of(7'((KP_WAKE_INIT << 3) % 128), 4'(KP_INIT), 4'(KP_WAKE_INIT));
    end else
      {state, target, entry, crossed, top_run, cold, late_before, count, step_overs, confirms, pass_retried, equal_count, pvt_q, acq_base, acq_q, pull_late, pull_back, dco_en, bias_en, div_rst_n, cal_fail, cal_valid, timer_on, timer, timeout, gear_abort, pi_load, pi_load_value, kp_cur, kp_flags, kp_exact} <= picked[110:3];


`ifndef SYNTHESIS
  // The code flops take these fields from fixed slices of the picked vector.
  state_t     state_expected;
  logic [3:0] pvt_q_expected;
  logic [4:0] acq_q_expected;
  logic       fields_valid;

  always @(posedge clk or negedge rst_n)
    if (rst_n !== 1'b1) fields_valid <= 1'b0;
    else begin
      assert (!fields_valid || (state == state_expected && pvt_q == pvt_q_expected && acq_q == acq_q_expected))
        else $error("picked state, pvt or acq slice does not match the registers");
      state_expected <= state_next;
      pvt_q_expected <= pvt_q_next;
      acq_q_expected <= acq_q_next;
      fields_valid   <= 1'b1;
    end

  logic [3:0] pvt_held;
  logic [4:0] acq_held;
  logic [5:0] trk_held;
  logic       was_sleeping, sleep_before, doubled, one_sided_done, gear_since_pass;
  logic [6:0] kp_before;
  state_t     state_before;

  // The checks wait for a known reset, which the synchroniser only gives at the first clock edge.
  always @(posedge clk or negedge rst_n)
    if (rst_n !== 1'b1) begin
      pvt_held     <= '0;
      acq_held     <= '0;
      trk_held     <= '0;
      was_sleeping    <= 1'b0;
      sleep_before    <= 1'b0;
      doubled         <= 1'b0;
      kp_before       <= '0;
      state_before    <= !START_TRACK ? OFF : START_OPEN ? OPEN : START_COLD ? PULL_IN : HALVING;
      one_sided_done  <= 1'b0;
      gear_since_pass <= 1'b0;
    end else begin
      pvt_held     <= pvt;
      acq_held     <= acq;
      trk_held     <= trk;
      was_sleeping   <= state == SLEEP;
      sleep_before   <= sleep;
      doubled        <= doubles[{slip, late}];
      kp_before      <= kp_cur;
      state_before   <= state;
      one_sided_done <= state == P_PASS && gear_done && pass_one_sided;
      if (gear_start && state != P_PASS)
        gear_since_pass <= 1'b1;
      else if (state == P_PASS && gear_done && !pass_one_sided)
        gear_since_pass <= 1'b0;

      // STANDBY
      if (sleep_before && sleep)
        assert (!dco_en && !div_rst_n) else $error("DCO or divider running in standby");

      // TRACKING ENTRY
      assert (!pull_back || state == PULL_IN || state_before == PULL_IN)
        else $error("pull-in state kept outside the pull-in");
      if (state == PULL_IN && state_before != PULL_IN)
        assert (!pull_back) else $error("pull-in entered with a stale restore");
      if (state == HALVING && state_before == PULL_IN)
        assert (!gear_since_pass) else $error("halving entered with no tracking pass after a gear");
      if (one_sided_done)
        assert (state == RESTART || state == FAIL) else $error("one-sided tracking pass loaded into I");
      if (doubled)
        assert (kp_cur >= kp_before) else $error("Kp doubling wrapped from %0d to %0d", kp_before, kp_cur);
      assert (!(div_rst_n && !dco_en)) else $error("divider released with the DCO off");
      assert (!(dco_en && !bias_en)) else $error("DCO enabled without bias");
      assert (!(state == SLEEP && !bias_en)) else $error("bias off in standby");
      assert (!cal_fail || state == FAIL || state == OFF || state == BIAS || state == SLEEP ||
              state == WAKE || (state == RESTART && target == FAIL))
        else $error("cal_fail outside the fail state");
      assert (kp_cur <= kp_top || state != HALVING) else $error("kp above kp_wake");
      assert (next[2][2:0] == next[0][2:0] && next[3][2:0] == next[1][2:0])
        else $error("a slip moved the schedule's Kp");
      assert (gear_code_max == code_max_of(state)) else $error("held top code %0d in state %0d", gear_code_max, state);
      assert (kp_flags == flags_of(kp_cur, kp, kp_wake)) else $error("held Kp comparisons %b for kp_cur %0d", kp_flags, kp_cur);
      assert (kp_exact == (kp_now == 7'(kp))) else $error("kp_exact %0d for kp_now %0d and kp %0d", kp_exact, kp_now, kp);
      if (was_sleeping && state == SLEEP)
        assert (pvt == pvt_held && acq == acq_held && trk == trk_held)
          else $error("codes moved in standby");
      if (state == SLEEP)
        assert (acq == acq_base) else $error("offset acquisition code held in standby");
    end
`endif

endmodule
