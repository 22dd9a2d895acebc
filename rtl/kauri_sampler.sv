// Falling-edge capture of the detector decision and the divider toggle.
module kauri_sampler (
  input  logic clk,
  input  logic rst_n,
  input  logic late,
  input  logic div_tog,
  output logic late_q,
  output logic tog_equal          // two equal div_tog samples in a row
);

  logic tog_q, tog_prev;

  // The detector latch has held its decision since the rising edge, so the
  // falling edge gives it half a cycle to resolve and the codes a half cycle
  // to settle before the next rising edge.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      late_q   <= 1'b0;
      tog_q    <= 1'b0;
      tog_prev <= 1'b0;
    end else begin
      late_q   <= late;
      tog_q    <= div_tog;
      tog_prev <= tog_q;
    end

  assign tog_equal = tog_q == tog_prev;

endmodule
