// Lock qualification and loss-of-lock detection in the tracking gear.
module kauri_lockdet (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       active,          // PI running on valid decisions
  input  logic       normal,          // and at its normal gains
  input  logic       late,
  input  logic [5:0] trk,
  input  logic       slip,
  input  logic       lost_clear,
  output logic       lock,
  output logic       lost,            // sticky until cleared
  output logic       lost_event       // one-cycle pulse
);

  localparam int LOCK_CYCLES  = 16;
  localparam int LOCK_RUN_MAX = 8;
  localparam int LOST_RUN_MAX = 32;
  localparam int END_CYCLES   = 16;

  logic       late_before, armed, qualified;
  logic [5:0] run_length;
  logic [4:0] qualify, at_end;
  logic [5:0] run_next [2];
  logic       lost_next [2], event_next [2], qualified_next [2];
  logic [4:0] qualify_next [2];
  logic [5:0] run_picked;
  logic [7:0] slip_picked;

  // NEXT STATES FOR EITHER DECISION
  // late and slip arrive half a cycle after the rising edge, so both outcomes are
  // prepared from registers and the samples only select.
  for (genvar side = 0; side < 2; side++) begin : g_side
    logic lost_now;

    always_comb
      if (!active)                                               run_next[side] = '0;
      else if (run_length == '0 || 1'(side) != late_before)      run_next[side] = 6'd1;
      else if (run_length != '1)                                 run_next[side] = run_length + 6'd1;
      else                                                       run_next[side] = run_length;

    assign lost_now = active && armed && (run_length > 6'(LOST_RUN_MAX) ||
                                          at_end == 5'(END_CYCLES) || 1'(side));

    always_comb begin
      event_next[side]     = lost_now;
      lost_next[side]      = lost_now ? 1'b1 : lost_clear ? 1'b0 : lost;
      qualify_next[side]   = qualify;
      qualified_next[side] = qualified;
      if (!active || !normal || lost_now) begin
        qualify_next[side]   = '0;
        qualified_next[side] = 1'b0;
      end else if (!qualified && run_length > 6'(LOCK_RUN_MAX))
        qualify_next[side] = '0;
      else if (qualify != 5'(LOCK_CYCLES))
        qualify_next[side] = qualify + 5'd1;
      else
        qualified_next[side] = 1'b1;
    end
  end

  kauri_pick #(.WIDTH(6)) u_run_pick (
    .select (late),
    .zero   (run_next[0]),
    .one    (run_next[1]),
    .q      (run_picked)
  );

  kauri_pick #(.WIDTH(8)) u_slip_pick (
    .select (slip),
    .zero   ({event_next[0], lost_next[0], qualify_next[0], qualified_next[0]}),
    .one    ({event_next[1], lost_next[1], qualify_next[1], qualified_next[1]}),
    .q      (slip_picked)
  );

  // RUN OF EQUAL DECISIONS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      run_length  <= '0;
      late_before <= 1'b0;
    end else begin
      late_before <= late;
      run_length  <= run_picked;
    end

  // TRACKING BANK AT AN END
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                                   at_end <= '0;
    else if (!active || (trk != '0 && trk != '1)) at_end <= '0;
    else if (at_end != 5'(END_CYCLES))            at_end <= at_end + 5'd1;

  // LOCK AND LOST
  // The flag is gated with the state so that it falls in the same cycle as
  // the tracking state ends, not one cycle later.
  assign lock = qualified && normal;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      qualify    <= '0;
      qualified  <= 1'b0;
      armed      <= 1'b0;
      lost       <= 1'b0;
      lost_event <= 1'b0;
    end else begin
      {lost_event, lost, qualify, qualified} <= slip_picked;

      // A tracking episode ends whenever the PI stops, and lost disarms with it.
      if (!active)
        armed <= 1'b0;
      else if (lock)
        armed <= 1'b1;
    end

endmodule
