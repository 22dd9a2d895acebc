// Toggling band-search pass over one bank, coarse and then fine.
module kauri_gear #(
  parameter int WINDOW_LOG_INIT = 7
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        abort,
  input  logic        fine_en,         // follow the coarse pass with pull-in and a fine pass
  input  logic [5:0]  code_max,
  input  logic [2:0]  skip_log,        // coarse skip is 2^skip_log, fine skip half of it
  input  logic [2:0]  window_log,      // coarse window is 2^window_log, fine window half of it
  input  logic [2:0]  window_log_next, // and its value after this edge
  input  logic [2:0]  pull_offset,
  input  logic        late,
  output logic [5:0]  code,
  output logic [5:0]  code_next,       // code and busy after this edge
  output logic        busy_next,
  output logic        busy,
  output logic        done,            // one-cycle pulse
  output logic        one_sided,       // the coarse window saw a single decision
  output logic        side_high,       // and that decision drove the code up
  output logic        tail_one_sided,  // the last 16 averaged decisions were equal
  output logic [12:0] mean             // 6.7 fixed point
);

  typedef enum logic [2:0] {IDLE, COARSE_SKIP, COARSE_AVG, PULL, FINE_SKIP, FINE_AVG} phase_t;

  localparam int PULL_LIMIT = 1023;
  localparam int TAIL_RUN   = 16;

  phase_t      phase;
  logic [9:0]  count;
  logic [12:0] sum;
  logic [5:0]  low, high;
  logic [2:0]  fine_log;
  logic [9:0]  coarse_skip_last, fine_skip_last, coarse_window_last, fine_window_last;
  logic [12:0] sum_low, sum_high;   // sum plus low and plus high, held in both averaging phases
  logic [12:0] round_low, round_high;   // their coarse means plus a half, for the rounding
  logic        first_late, mixed, pull_late, late_before;
  logic [4:0]  tail_run;
  logic [121:0] next [2], picked;

  // The coarse mean of a sum plus half its last unit, as the rounding adds it
  function automatic logic [12:0] half_added(logic [12:0] total, logic [2:0] log_length);
    logic [12:0] mean = total << (3'd7 - log_length);
    return mean + 13'd64;
  endfunction

  // PASS LENGTHS
  assign fine_log      = (window_log == 3'd0) ? 3'd0 : window_log - 3'd1;

  // The last count of each stage, as a table of the 3-bit fields, so that no subtraction
  // sits in front of the comparisons.
  function automatic logic [9:0] stage_last(logic [2:0] log_length, logic half, logic [7:0] less);
    logic [7:0] length = 8'd1 << log_length;
    return 10'((half ? length >> 1 : length) - less);
  endfunction

  always_comb begin
    coarse_skip_last   = stage_last(skip_log, 1'b0, 8'd2);
    fine_skip_last     = stage_last(skip_log, 1'b1, 8'd1);
    coarse_window_last = stage_last(window_log, 1'b0, 8'd1);
    fine_window_last   = stage_last(fine_log, 1'b0, 8'd1);
  end

  assign busy = phase != IDLE;

  // NEXT STATES FOR EITHER DECISION
  // late arrives half a cycle after the rising edge, so both outcomes are
  // prepared from registers and the sample only selects.
  for (genvar side = 0; side < 2; side++) begin : g_side
    localparam bit late_side = side[0];

    logic [5:0]  toggle, centre, pull_down, pull_up;
    logic [12:0] sum_next, coarse_mean, fine_mean;
    logic [6:0]  rounded;
    logic [4:0]  tail_next;
    phase_t phase_n;
    logic [9:0] count_n;
    logic [12:0] sum_n;
    logic [5:0] low_n;
    logic [5:0] high_n;
    logic [5:0] code_n;
    logic done_n;
    logic one_sided_n;
    logic side_high_n;
    logic tail_one_sided_n;
    logic [4:0] tail_run_n;
    logic late_before_n;
    logic [12:0] mean_n;
    logic first_late_n;
    logic mixed_n;
    logic pull_late_n;
    logic [12:0] sum_low_n, sum_high_n, round_low_n, round_high_n;

    // TOGGLE TOWARD THE CORRECTING END
    // late means the DCO is slow, and a lower code raises its frequency.
    assign toggle   = late_side ? low : high;
    assign sum_next = late_side ? sum_low : sum_high;

    // COARSE RESULT AND FINE LIMITS
    assign coarse_mean = sum_next << (3'd7 - window_log);
    assign fine_mean   = sum_next << (3'd7 - fine_log);
    assign rounded     = 7'((late_side ? round_low : round_high) >> 7);

    always_comb begin
      centre = (rounded > 7'(code_max)) ? code_max : rounded[5:0];
      pull_down = (centre > 6'(pull_offset)) ? centre - 6'(pull_offset) : 6'd0;
      pull_up   = (7'(centre) + 7'(pull_offset) > 7'(code_max)) ? code_max
                                                                : centre + 6'(pull_offset);
    end

    // RUN OF EQUAL DECISIONS IN THE WINDOW
    always_comb
      if (count == '0 || late_side != late_before) tail_next = 5'd1;
      else if (tail_run != 5'(TAIL_RUN))      tail_next = tail_run + 5'd1;
      else                                    tail_next = tail_run;

    always_comb begin
      phase_n = phase;
      count_n = count;
      sum_n = sum;
      low_n = low;
      high_n = high;
      code_n = code;
      done_n = done;
      one_sided_n = one_sided;
      side_high_n = side_high;
      tail_one_sided_n = tail_one_sided;
      tail_run_n = tail_run;
      late_before_n = late_before;
      mean_n = mean;
      first_late_n = first_late;
      mixed_n = mixed;
      pull_late_n = pull_late;

      done_n         = 1'b0;
      late_before_n  = late_side;
      if (abort) begin
        phase_n  = IDLE;
      end else if (start) begin
        phase_n      = COARSE_SKIP;
        count_n      = '0;
        sum_n        = '0;
        low_n        = '0;
        high_n       = code_max;
        code_n       = late_side ? 6'd0 : code_max;
        one_sided_n  = 1'b0;
        tail_one_sided_n  = 1'b0;
      end else
        case (phase)
          COARSE_SKIP: begin
            code_n   = toggle;
            count_n  = count + 10'd1;
            if (count == coarse_skip_last || skip_log == 3'd0) begin
              phase_n  = COARSE_AVG;
              count_n  = '0;
            end
          end

          COARSE_AVG: begin
            code_n      = toggle;
            sum_n       = sum_next;
            count_n     = count + 10'd1;
            tail_run_n  = tail_next;
            if (count == '0) begin
              first_late_n  = late_side;
              mixed_n       = 1'b0;
            end else if (late_side != first_late)
              mixed_n  = 1'b1;
            if (count == coarse_window_last) begin
              count_n           = '0;
              mean_n            = coarse_mean;
              tail_one_sided_n  = tail_next == 5'(TAIL_RUN);
              if (!(mixed || (count != '0 && late_side != first_late))) begin
                phase_n      = IDLE;
                done_n       = 1'b1;
                one_sided_n  = 1'b1;
                side_high_n  = !late_side;
              end else if (!fine_en) begin
                phase_n  = IDLE;
                done_n   = 1'b1;
              end else begin
                // Pull the phase in around the rounded mean before the fine pass.
                phase_n      = PULL;
                low_n        = (centre == 6'd0) ? 6'd0 : centre - 6'd1;
                high_n       = (centre == code_max) ? code_max : centre + 6'd1;
                pull_late_n  = late_side;
                code_n       = late_side ? pull_down : pull_up;
              end
            end
          end

          PULL: begin
            count_n  = count + 10'd1;
            if (late_side != pull_late || count == 10'(PULL_LIMIT)) begin
              if (skip_log == 3'd0) phase_n  = FINE_AVG;
              else                   phase_n  = FINE_SKIP;
              count_n  = '0;
              sum_n    = '0;
              code_n   = toggle;
            end
          end

          FINE_SKIP: begin
            code_n   = toggle;
            count_n  = count + 10'd1;
            if (count == fine_skip_last) begin
              phase_n  = FINE_AVG;
              count_n  = '0;
            end
          end

          FINE_AVG: begin
            code_n      = toggle;
            sum_n       = sum_next;
            count_n     = count + 10'd1;
            tail_run_n  = tail_next;
            if (count == fine_window_last) begin
              phase_n  = IDLE;
              done_n   = 1'b1;
              mean_n   = fine_mean;
              tail_one_sided_n  = tail_next == 5'(TAIL_RUN);
            end
          end

          default: phase_n = IDLE;
            endcase
    end

    // low and high change outside the averaging phases only, where sum is cleared or unused.
    assign sum_low_n  = sum_n + 13'(start ? 6'd0 : low);
    assign sum_high_n = sum_n + 13'(start ? code_max : high);
    assign round_low_n  = half_added(sum_low_n, window_log_next);
    assign round_high_n = half_added(sum_high_n, window_log_next);

    assign next[side] = {round_low_n, round_high_n, sum_low_n, sum_high_n, phase_n, count_n, sum_n, low_n, high_n, code_n, done_n, one_sided_n, side_high_n, tail_one_sided_n, tail_run_n, late_before_n, mean_n, first_late_n, mixed_n, pull_late_n};
  end

  kauri_pick #(.WIDTH(122)) u_pick (
    .select (late),
    .zero   (next[0]),
    .one    (next[1]),
    .q      (picked)
  );

  // Fields of the picked next state that the code flops use
  assign busy_next = phase_t'(picked[69:67]) != IDLE;
  assign code_next = picked[31:26];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase          <= IDLE;
      count          <= '0;
      sum            <= '0;
      low            <= '0;
      high           <= '0;
      code           <= '0;
      done           <= 1'b0;
      one_sided      <= 1'b0;
      side_high      <= 1'b0;
      tail_one_sided <= 1'b0;
      tail_run       <= '0;
      late_before    <= 1'b0;
      mean           <= '0;
      first_late     <= 1'b0;
      mixed          <= 1'b0;
      pull_late      <= 1'b0;
      sum_low        <= '0;
      sum_high       <= '0;
      round_low      <= half_added('0, 3'(WINDOW_LOG_INIT));
      round_high     <= half_added('0, 3'(WINDOW_LOG_INIT));
    end else
      {round_low, round_high, sum_low, sum_high, phase, count, sum, low, high, code, done, one_sided, side_high, tail_one_sided, tail_run, late_before, mean, first_late, mixed, pull_late} <= picked;

`ifndef SYNTHESIS
  // The code flops take busy and code from fixed slices of the picked vector.
  logic [5:0] code_expected;
  logic       busy_expected, expected_valid;

  always @(posedge clk or negedge rst_n)
    if (rst_n !== 1'b1) expected_valid <= 1'b0;
    else begin
      assert (!expected_valid || (code == code_expected && busy == busy_expected))
        else $error("picked code or busy slice does not match the registers");
      code_expected  <= code_next;
      busy_expected  <= busy_next;
      expected_valid <= 1'b1;
    end

  always @(posedge clk)
    if (rst_n && busy) begin
      assert (code <= code_max) else $error("gear code %0d above %0d", code, code_max);
      assert (low <= high) else $error("gear limits crossed (%0d, %0d)", low, high);
      if (phase == COARSE_AVG || phase == FINE_AVG)
        assert (sum_low == sum + 13'(low) && sum_high == sum + 13'(high))
          else $error("held sums %0d and %0d for sum %0d", sum_low, sum_high, sum);
      assert (round_low == half_added(sum_low, window_log) && round_high == half_added(sum_high, window_log))
        else $error("held rounding sums %0d and %0d", round_low, round_high);
    end
`endif

endmodule
