`timescale 1ps/1ps
module kauri_phase_model #(
  parameter real T_REF    = 10.0e-9,
  parameter real N_DIV    = 32.0,
  parameter real PVT_STEP = 0.013,
  parameter real ACQ_STEP = 0.00075,
  parameter real TRK_STEP = 2.6e-5
) (
  input  logic       clk,
  input  logic [3:0] pvt,
  input  logic [4:0] acq,
  input  logic [5:0] trk,
  input  logic       dco_en,
  input  logic       div_rst_n,
  output logic       late,
  output logic       div_tog
);

  // theta is the divider edge time minus the reference edge time. The codes
  // set at a rising edge hold for the cycle that follows it. The variables
  // below are set by the testbench.
  real f_typical = 3.2e9;    // DCO frequency at pvt 8, acq 15, trk 32
  real drift     = 0.0;      // relative frequency change, for standby cases
  real residual  = 0.4e-9;   // phase error of the first divider edge after release
  real noise_rms = 0.3e-12;  // detector input noise, as in the jitter budget
  int  seed      = 1;
  real theta     = 0.0;
  bit  running   = 1'b0;
  bit  skip_toggle = 1'b0;
  bit  taken     = 1'b1;       // the analog top's release flop, high as if before a release from reset

  initial begin
    late    = 1'b1;
    div_tog = 1'b0;
  end

  function automatic real dco_frequency(input int p, input int a, input int t);
    return f_typical * (1.0 + drift) * ((1.0 - PVT_STEP) ** (p - 8)) *
           ((1.0 - ACQ_STEP) ** (a - 15)) * ((1.0 - TRK_STEP) ** (t - 32));
  endfunction

  // Frequency at mid codes that puts the target at a fractional PVT code.
  function automatic real typical_for(input real pvt_target);
    return N_DIV / T_REF / ((1.0 - PVT_STEP) ** (pvt_target - 8.0));
  endfunction

  // The release flop holds div_rst_n from the edge before, and a low
  // div_rst_n clears it at once.
  always @(posedge clk) begin
    #1;
    if (!(dco_en && div_rst_n && taken)) begin
      running = 1'b0;
      late    = 1'b1;
      div_tog = 1'b0;
    end else if (!running) begin
      // No divider edge at the release edge itself.
      running     = 1'b1;
      skip_toggle = 1'b0;
      theta       = residual;
      late        = 1'b1;
    end else begin
      late = theta + noise_rms * $dist_normal(seed, 0, 1000) / 1000.0 > 0.0;
      if (!skip_toggle)
        div_tog = !div_tog;
      skip_toggle = 1'b0;

      // A divider edge that moves past half a period belongs to the next
      // reference edge, so div_tog misses or gains a toggle.
      theta = theta + N_DIV / dco_frequency(pvt, acq, trk) - T_REF;
      if (theta > T_REF / 2.0) begin
        theta       = theta - T_REF;
        skip_toggle = 1'b1;
      end else if (theta < -T_REF / 2.0) begin
        theta       = theta + T_REF;
        skip_toggle = 1'b1;
      end
    end
    taken = div_rst_n;
  end

endmodule
