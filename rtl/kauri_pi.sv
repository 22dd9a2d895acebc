// Proportional-integral tracking filter with a sigma-delta on the tracking bank.
module kauri_pi #(
  parameter int TRK_INIT     = 32,
  parameter int TRK_FRAC     = 0,       // reset fraction of I, 1/4096 LSB
  parameter int KP_INIT      = 2,
  parameter int KI_SHIFT_INIT = 8,
  parameter int KP_WAKE_INIT = 4
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,             // update trk this cycle
  input  logic        integrate,       // and let I follow Ki
  input  logic        load,            // preset I and trk
  input  logic [17:0] load_value,      // 6.12 fixed point
  input  logic        sd_en,
  input  logic        late,
  input  logic [6:0]  kp_now,          // 1/8 LSB
  input  logic        kp_exact,        // kp_now equals kp
  input  logic [6:0]  kp_cur,          // the schedule's Kp, as kp_now outside tracking
  input  logic [3:0]  kp_wake,         // LSB
  input  logic [5:0]  kp_ops,          // how kp_cur moves at this edge, for late 0 and 1
  input  logic [3:0]  kp,              // 1/8 LSB, normal gain
  input  logic [3:0]  kp_next,         // and its value after this edge
  input  logic [3:0]  ki_shift,
  input  logic [3:0]  ki_shift_next,
  output logic [5:0]  trk,
  output logic [5:0]  trk_next,        // trk after this edge
  output logic        saturated
);

  localparam logic [17:0] INTEG_MAX = 18'(63) << 12;
  localparam logic [9:0]  Y_MAX     = 10'(63) << 3;

  // kp_ops values, shared with kauri_seq
  localparam logic [2:0] KP_HOLD   = 3'd0;
  localparam logic [2:0] KP_TOP    = 3'd1;
  localparam logic [2:0] KP_HALF   = 3'd2;
  localparam logic [2:0] KP_FLOOR  = 3'd3;
  localparam logic [2:0] KP_DOUBLE = 3'd4;

  logic [2:0]  residue;
  logic [19:0] step;
  logic [17:0] integ;                  // 6.12 fixed point
  logic [15:0] product [16], halved [16], top [16], floor [16];  // kp_cur, kp_cur / 2, kp_top and kp times each kp's reciprocal
  logic [19:0] scaled, scaled_next [2];  // the step while kp_now is not kp
  logic [175:0] held, held_next [2];   // kp_cur times the reciprocals that are no power of two
  logic [195:0] product_picked;
  logic [19:0] exact;                  // and while it is
  logic [27:0] next [2], picked;      // {integ, trk, residue, saturated}

  function automatic int reciprocal(int gain);
    case (gain)
      0, 1:    return 256;
      2:       return 128;
      3:       return 85;
      4:       return 64;
      5:       return 51;
      6:       return 43;
      7:       return 37;
      8:       return 32;
      9:       return 28;
      10:      return 26;
      11:      return 23;
      12:      return 21;
      13:      return 20;
      14:      return 18;
      default: return 17;
    endcase
  endfunction

  // A 4-bit value times a constant, as a table rather than an adder tree
  function automatic logic [15:0] times_table(logic [3:0] value, int factor);
    logic [15:0] entry [16];
    for (int candidate = 0; candidate < 16; candidate++)
      entry[candidate] = 16'(candidate * factor);
    return entry[value];
  endfunction

  // The exact step for each k, 2^(12-k) and 1 beyond k = 12
  function automatic logic [19:0] exact_table(logic [3:0] shift_log);
    logic [19:0] entry [16];
    for (int candidate = 0; candidate < 16; candidate++)
      entry[candidate] = (candidate > 12) ? 20'd1 : 20'd1 << (12 - candidate);
    return entry[shift_log];
  endfunction

  // Slots of the held products, for the gains whose reciprocal is no power of two
  function automatic int held_slot(int gain);
    int slot = 0;
    for (int other = 0; other < gain; other++)
      if ((reciprocal(other) & (reciprocal(other) - 1)) != 0) slot++;
    return slot;
  endfunction

  function automatic logic [175:0] held_reset();
    logic [175:0] value = '0;
    for (int gain = 0; gain < 16; gain++)
      if ((reciprocal(gain) & (reciprocal(gain) - 1)) != 0)
        value[16 * held_slot(gain) +: 16] = 16'(((KP_WAKE_INIT << 3) % 128) * reciprocal(gain));
    return value;
  endfunction

  localparam logic [175:0] HELD_RESET = held_reset();

  // INTEGRATOR STEP
  // Ki is scaled with the current Kp during the halving schedule, so the step
  // is 2^(12-k) * kp_now / kp through a reciprocal table, and the exact step is
  // used once kp_now is back at kp. A multiplier there does not settle in a
  // cycle at the slow corner, so kp_cur times the reciprocal of every kp is held
  // and moves with kp_cur by a shift or one subtraction, and the scaled step is
  // held for the kp after this edge. A write to kp then only selects.
  // The schedule integrates with k at most 8, because I must take up the tracking pass's
  // error of up to half an LSB before the normal gains, and a smaller Ki leaves that error
  // to runs that set lost after lock.
  // The scaled step is shifted on its way into its register, so the integrator's add
  // only selects between it and the exact step.
  function automatic logic [3:0] scaled_shift(logic [3:0] shift_log);
    return (shift_log > 4'd8) ? 4'd4 : 4'd12 - shift_log;
  endfunction

  function automatic logic [19:0] scale(logic [15:0] value, logic [3:0] shift_log);
    return 20'((28'(value) << scaled_shift(shift_log)) >> 8);
  endfunction

  function automatic logic [15:0] moved(logic [2:0] op, logic [15:0] held, logic [15:0] halved, logic [15:0] top,
                                        logic [15:0] floor);
    case (op)
      KP_TOP:    return top;
      KP_HALF:   return halved;
      KP_FLOOR:  return floor;
      KP_DOUBLE: return held << 1;
      default:   return held;
    endcase
  endfunction

  for (genvar gain = 0; gain < 16; gain++) begin : g_product
    localparam int R    = reciprocal(gain);
    localparam int SLOT = held_slot(gain);

    // kp_top is the larger of kp_wake and kp, so its product is the larger of theirs, which keeps
    // the comparison beside the products instead of in front of them.
    assign floor[gain] = times_table(kp, R);
    assign top[gain]   = (7'(kp_wake) << 3 > 7'(kp)) ? times_table(kp_wake, R * 8) : floor[gain];

    if ((R & (R - 1)) == 0) begin : g_shift
      assign product[gain] = 16'(kp_cur) * 16'(R);
      assign halved[gain]  = 16'(kp_cur >> 1) * 16'(R);
    end else begin : g_held
      // kp_cur >> 1 drops its low bit, so the product loses R times that bit before halving.
      assign product[gain] = held[16 * SLOT +: 16];
      assign halved[gain]  = (product[gain] - (kp_cur[0] ? 16'(R) : 16'd0)) >> 1;

      for (genvar side = 0; side < 2; side++) begin : g_side
        assign held_next[side][16 * SLOT +: 16] =
          moved(kp_ops[3 * side +: 3], product[gain], halved[gain], top[gain], floor[gain]);
      end
    end
  end

  // NEXT PRODUCTS FOR EITHER DECISION
  // kp_ops gives the schedule's move for each decision, so every candidate is prepared, shifted
  // where it feeds the step, and late only selects.
  for (genvar side = 0; side < 2; side++) begin : g_scaled
    assign scaled_next[side] = scale(moved(kp_ops[3 * side +: 3], product[kp_next], halved[kp_next], top[kp_next],
                                           floor[kp_next]), ki_shift_next);
  end

  kauri_pick #(.WIDTH(196)) u_product_pick (
    .select (late),
    .zero   ({held_next[0], scaled_next[0]}),
    .one    ({held_next[1], scaled_next[1]}),
    .q      (product_picked)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      held   <= HELD_RESET;
      scaled <= scale(16'(((KP_WAKE_INIT << 3) % 128) * reciprocal(KP_INIT)), 4'(KI_SHIFT_INIT));
    end else
      {held, scaled} <= product_picked;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) exact <= exact_table(4'(KI_SHIFT_INIT));
    else        exact <= exact_table(ki_shift_next);

  assign step = kp_exact ? exact : scaled;

  // NEXT STATES FOR EITHER DECISION
  // late arrives half a cycle after the rising edge, so both outcomes are
  // prepared from registers and the sample only selects.
  for (genvar side = 0; side < 2; side++) begin : g_side
    logic signed [20:0] integ_sum;
    logic [17:0]        integ_sum_limited;
    logic               integ_saturated, y_saturated;
    logic signed [11:0] y_sum, y_plus;
    logic [9:0]         sd_sum;
    logic [2:0]         addend;

    always_comb begin
      integ_sum  = side ? $signed({3'b0, integ}) - $signed({1'b0, step})
                        : $signed({3'b0, integ}) + $signed({1'b0, step});
      integ_saturated = 1'b0;
      if (integ_sum < 0) begin
        integ_sum_limited = '0;
        integ_saturated  = 1'b1;
      end else if (integ_sum > $signed({3'b0, INTEG_MAX})) begin
        integ_sum_limited = INTEG_MAX;
        integ_saturated  = 1'b1;
      end else
        integ_sum_limited = integ_sum[17:0];
    end

    // PROPORTIONAL PATH AND SIGMA-DELTA, 6.3 FIXED POINT
    // The clipped sum is at most 504, so adding the residue never passes 63.875.
    // Without the sigma-delta, y is rounded toward the correction. Rounding to nearest
    // drops a Kp under half an LSB whenever I sits near a whole code.
    // The residue is added beside the proportional sum rather than after its clip,
    // which keeps one adder off the path to trk.
    assign addend = sd_en ? residue : (side ? 3'd0 : 3'd7);

    always_comb begin
      y_sum  = side ? $signed({3'b0, integ[17:9]}) - $signed({5'b0, kp_now})
                    : $signed({3'b0, integ[17:9]}) + $signed({5'b0, kp_now});
      y_plus = side ? $signed({3'b0, integ[17:9]}) - $signed({5'b0, kp_now}) + $signed({9'b0, addend})
                    : $signed({3'b0, integ[17:9]}) + $signed({5'b0, kp_now}) + $signed({9'b0, addend});
      y_saturated = 1'b1;
      if (y_sum < 0)                           sd_sum = 10'(addend);
      else if (y_sum > $signed({2'b0, Y_MAX})) sd_sum = Y_MAX + 10'(addend);
      else begin
        sd_sum      = y_plus[9:0];
        y_saturated = 1'b0;
      end
    end

    always_comb
      if (load)
        next[side] = {load_value, load_value[17:12], 3'd0, 1'b0};
      else if (run)
        next[side] = {integrate ? integ_sum_limited : integ,
                      (sd_sum[9:3] > 7'd63) ? 6'd63 : sd_sum[8:3],
                      (sd_en && !y_saturated) ? sd_sum[2:0] : residue,
                      y_saturated || (integrate && integ_saturated)};
      else
        next[side] = {integ, trk, residue, saturated};
  end

  kauri_pick #(.WIDTH(28)) u_pick (
    .select (late),
    .zero   (next[0]),
    .one    (next[1]),
    .q      (picked)
  );

  assign trk_next = picked[9:4];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      integ     <= (18'(TRK_INIT) << 12) + 18'(TRK_FRAC);
      trk       <= 6'(TRK_INIT);
      residue   <= '0;
      saturated <= 1'b0;
    end else
      {integ, trk, residue, saturated} <= picked;

`ifndef SYNTHESIS
  logic [5:0] trk_before;
  logic [6:0] kp_used, kp_used_before;
  logic       ran;

  // The step bound covers the proportional swing of the two updates involved.
  // The checks wait for a known reset, which the synchroniser only gives at the first clock edge.
  always @(posedge clk or negedge rst_n)
    if (rst_n !== 1'b1) begin
      trk_before     <= '0;
      kp_used        <= '0;
      kp_used_before <= '0;
      ran            <= 1'b0;
    end else begin
      trk_before     <= trk;
      kp_used        <= kp_now;
      kp_used_before <= kp_used;
      ran            <= run && !load;
      assert (integ <= INTEG_MAX) else $error("I above 63: %h", integ);
      assert (product[kp] == 16'(kp_cur) * 16'(reciprocal(32'(kp))) &&
              scaled == scale(16'(kp_cur) * 16'(reciprocal(32'(kp))), ki_shift))
        else $error("Ki scale %0d and step %0d for kp_cur %0d and kp %0d", product[kp], scaled, kp_cur, kp);
      if (ran) begin
        assert (!(trk_before == 6'd63 && trk == 6'd0) && !(trk_before == 6'd0 && trk == 6'd63))
          else $error("trk wrapped from %0d to %0d", trk_before, trk);
        assert (8'(trk > trk_before ? 6'(trk - trk_before) : 6'(trk_before - trk))
                <= 8'((8'(kp_used) + 8'(kp_used_before)) >> 3) + 8'd2)
          else $error("trk jumped from %0d to %0d", trk_before, trk);
      end
    end
`endif

endmodule
