// Proportional-integral tracking filter with a sigma-delta on the tracking bank.
module kauri_pi #(
  parameter int TRK_INIT = 32,
  parameter int TRK_FRAC = 0           // reset fraction of I, 1/4096 LSB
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
  input  logic [3:0]  kp,              // 1/8 LSB, normal gain
  input  logic [3:0]  ki_shift,
  output logic [5:0]  trk,
  output logic        saturated
);

  localparam logic [17:0] INTEG_MAX = 18'(63) << 12;
  localparam logic [9:0]  Y_MAX     = 10'(63) << 3;

  logic [2:0]         residue;
  logic [3:0]         shift;
  logic [8:0]         reciprocal;
  logic [15:0]        ratio;
  logic [19:0]        step;
  logic signed [20:0] integ_sum;
  logic [17:0]        integ_next;
  logic signed [11:0] y_sum;
  logic [9:0]         y_clipped, sd_sum;
  logic [5:0]         trk_next;
  logic [17:0]        integ;           // 6.12 fixed point
  logic               y_saturated, integ_saturated;

  // INTEGRATOR STEP
  // Ki is scaled with the current Kp during the halving schedule, so the step
  // is 2^(12-k) * kp_now / kp. The division uses a reciprocal table, and the
  // exact step is used once kp_now is back at kp.
  // The schedule integrates with k at most 8, because I must take up the tracking pass's
  // error of up to half an LSB before the normal gains, and a smaller Ki leaves that error
  // to runs that set lost after lock.
  always_comb
    if (kp_now != 7'(kp) && ki_shift > 4'd8) shift = 4'd4;
    else if (ki_shift > 4'd12)               shift = 4'd0;
    else                                     shift = 4'd12 - ki_shift;

  always_comb
    case (kp)
      4'd0, 4'd1: reciprocal = 9'd256;
      4'd2:       reciprocal = 9'd128;
      4'd3:       reciprocal = 9'd85;
      4'd4:       reciprocal = 9'd64;
      4'd5:       reciprocal = 9'd51;
      4'd6:       reciprocal = 9'd43;
      4'd7:       reciprocal = 9'd37;
      4'd8:       reciprocal = 9'd32;
      4'd9:       reciprocal = 9'd28;
      4'd10:      reciprocal = 9'd26;
      4'd11:      reciprocal = 9'd23;
      4'd12:      reciprocal = 9'd21;
      4'd13:      reciprocal = 9'd20;
      4'd14:      reciprocal = 9'd18;
      default:    reciprocal = 9'd17;
    endcase

  assign ratio  = kp_now * reciprocal;
  assign step   = (kp_now == 7'(kp)) ? 20'd1 << shift : 20'((28'(ratio) << shift) >> 8);

  always_comb begin
    integ_sum  = late ? $signed({3'b0, integ}) - $signed({1'b0, step})
                      : $signed({3'b0, integ}) + $signed({1'b0, step});
    integ_saturated = 1'b0;
    if (integ_sum < 0) begin
      integ_next      = '0;
      integ_saturated = 1'b1;
    end else if (integ_sum > $signed({3'b0, INTEG_MAX})) begin
      integ_next      = INTEG_MAX;
      integ_saturated = 1'b1;
    end else
      integ_next = integ_sum[17:0];
  end

  // PROPORTIONAL PATH, 6.3 FIXED POINT
  always_comb begin
    y_sum = late ? $signed({3'b0, integ[17:9]}) - $signed({5'b0, kp_now})
                 : $signed({3'b0, integ[17:9]}) + $signed({5'b0, kp_now});
    y_saturated = 1'b1;
    if (y_sum < 0)                           y_clipped = '0;
    else if (y_sum > $signed({2'b0, Y_MAX})) y_clipped = Y_MAX;
    else begin
      y_clipped   = y_sum[9:0];
      y_saturated = 1'b0;
    end
  end

  // SIGMA-DELTA ON THE FRACTIONAL BITS
  // y_clipped is at most 504, so y_clipped + residue never passes 63.875.
  // Without the sigma-delta, y is rounded toward the correction. Rounding to nearest
  // drops a Kp under half an LSB whenever I sits near a whole code.
  assign sd_sum   = sd_en ? y_clipped + 10'(residue) : y_clipped + (late ? 10'd0 : 10'd7);
  assign trk_next = (sd_sum[9:3] > 7'd63) ? 6'd63 : sd_sum[8:3];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      integ     <= (18'(TRK_INIT) << 12) + 18'(TRK_FRAC);
      trk       <= 6'(TRK_INIT);
      residue   <= '0;
      saturated <= 1'b0;
    end else if (load) begin
      integ     <= load_value;
      trk       <= load_value[17:12];
      residue   <= '0;
      saturated <= 1'b0;
    end else if (run) begin
      trk       <= trk_next;
      saturated <= y_saturated || (integrate && integ_saturated);
      if (sd_en && !y_saturated)
        residue <= sd_sum[2:0];
      if (integrate)
        integ <= integ_next;
    end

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
