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

  logic       late_before, armed, lost_now, qualified;
  logic [5:0] run_length;
  logic [4:0] qualify, at_end;

  // RUN OF EQUAL DECISIONS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      run_length  <= '0;
      late_before <= 1'b0;
    end else begin
      late_before <= late;
      if (!active)                                      run_length <= '0;
      else if (run_length == '0 || late != late_before) run_length <= 6'd1;
      else if (run_length != '1)                        run_length <= run_length + 6'd1;
    end

  // TRACKING BANK AT AN END
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                                   at_end <= '0;
    else if (!active || (trk != '0 && trk != '1)) at_end <= '0;
    else if (at_end != 5'(END_CYCLES))            at_end <= at_end + 5'd1;

  assign lost_now = active && armed && (run_length > 6'(LOST_RUN_MAX) ||
                                        at_end == 5'(END_CYCLES) || slip);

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
      lost_event <= lost_now;
      if (lost_now)
        lost <= 1'b1;
      else if (lost_clear)
        lost <= 1'b0;

      // A tracking episode ends whenever the PI stops, and lost disarms with it.
      if (!active)
        armed <= 1'b0;
      else if (lock)
        armed <= 1'b1;

      // Once asserted, lock holds until the loop is lost or leaves tracking.
      if (!active || !normal || lost_now) begin
        qualify   <= '0;
        qualified <= 1'b0;
      end else if (!qualified && run_length > 6'(LOCK_RUN_MAX))
        qualify <= '0;
      else if (qualify != 5'(LOCK_CYCLES))
        qualify <= qualify + 5'd1;
      else
        qualified <= 1'b1;
    end

endmodule
