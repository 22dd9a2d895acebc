// Falling-edge capture of the detector decision and the divider toggle.
module kauri_sampler (
  input  logic clk,
  input  logic rst_n,
  input  logic late,
  input  logic div_tog,
  output logic late_q,
  output logic tog_equal          // two equal div_tog samples in a row
);

  logic tog_q;

  // The detector latch has held its decision since the rising edge, so the
  // falling edge gives it half a cycle to resolve. Everything after these flops
  // is a select, because the codes have only the other half cycle to settle.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      late_q    <= 1'b0;
      tog_q     <= 1'b0;
      tog_equal <= 1'b1;
    end else begin
      late_q    <= late;
      tog_q     <= div_tog;
      tog_equal <= div_tog == tog_q;
    end

endmodule
