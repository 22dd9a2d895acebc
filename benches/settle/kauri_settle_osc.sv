// Phase-accumulator DCO with the divider's front end, up to the first TSPC stage.
`timescale 1fs/1fs
module kauri_settle_osc #(
  parameter real F0_HZ   = 3.7e9,       // every bank code at 0
  parameter real W_PVT0  = 0.0,
  parameter real W_PVT1  = 0.0,
  parameter real W_PVT2  = 0.0,
  parameter real W_PVT3  = 0.0,
  parameter real W_ACQ0  = 0.0,
  parameter real W_ACQ1  = 0.0,
  parameter real W_ACQ2  = 0.0,
  parameter real W_ACQ3  = 0.0,
  parameter real W_ACQ4  = 0.0,
  parameter real W_TRK0  = 0.0,
  parameter real W_TRK1  = 0.0,
  parameter real W_TRK2  = 0.0,
  parameter real W_TRK3  = 0.0,
  parameter real W_TRK4  = 0.0,
  parameter real W_TRK5  = 0.0,
  parameter real START_S = 4e-9,        // first DCO cycle
  parameter real FRONT_S = 200e-12,     // DCO rising crossing to q0 at mid-rail
  parameter real LEAD_S  = 120e-12      // co-simulation output delay plus half the bridge ramp
) (
  /* verilator lint_off ASCRANGE */
  input  logic [0:18] in_vec,           // pvt, acq, trk, dco_en, bias_en, div_rst_n, preset0
  output logic [0:1]  out_vec           // q0, rst_n_div
  /* verilator lint_on ASCRANGE */
);

  logic [3:0] pvt;
  logic [4:0] acq;
  logic [5:0] trk;
  logic       dco_en, bias_en, div_rst_n, preset;

  assign pvt       = {in_vec[3], in_vec[2], in_vec[1], in_vec[0]};
  assign acq       = {in_vec[8], in_vec[7], in_vec[6], in_vec[5], in_vec[4]};
  assign trk       = {in_vec[14], in_vec[13], in_vec[12], in_vec[11], in_vec[10], in_vec[9]};
  assign dco_en    = in_vec[15];
  assign bias_en   = in_vec[16];
  assign div_rst_n = in_vec[17];
  assign preset    = in_vec[18];

  logic q0 = 1'b0, rst_n_div = 1'b0;
  assign out_vec[0] = q0;
  assign out_vec[1] = rst_n_div;

  // ACCUMULATOR
  // phi counts DCO cycles from the start. div2_cml gives a rising 1.6 GHz
  // edge at every even cycle.
  real    phi = 0.0, phi_time = 0.0, frequency = F0_HZ, ahead_s;
  bit     running = 1'b0, started = 1'b0;
  longint next_edge = 1;
  int     edge_epoch = 0, edge_fire;

  // FRONT-END STATE
  int   sync_count = 0;
  bit   released = 1'b0;
  logic q0_state = 1'b0;
  logic q0_event, rst_event;
  integer log_file;

  function automatic real now_s();
    return $realtime * 1.0e-15;
  endfunction

  function automatic real code_frequency();
    real load;
    load = W_PVT0 * pvt[0] + W_PVT1 * pvt[1] + W_PVT2 * pvt[2] + W_PVT3 * pvt[3] +
           W_ACQ0 * acq[0] + W_ACQ1 * acq[1] + W_ACQ2 * acq[2] + W_ACQ3 * acq[3] + W_ACQ4 * acq[4] +
           W_TRK0 * trk[0] + W_TRK1 * trk[1] + W_TRK2 * trk[2] + W_TRK3 * trk[3] + W_TRK4 * trk[4] +
           W_TRK5 * trk[5];
    return F0_HZ / $sqrt(1.0 + load);
  endfunction

  task automatic advance();
    if (running)
      phi = phi + frequency * (now_s() - phi_time);
    phi_time = now_s();
  endtask

  // A replan leaves the old edge in flight, and its stale epoch drops it.
  task automatic plan_edge();
    real wait_s;
    wait_s = (2.0 * real'(next_edge) - phi) / frequency;
    if (wait_s < 0.0)
      wait_s = 0.0;
    edge_epoch++;
    edge_fire <= #(wait_s * 1.0e15) edge_epoch;
  endtask

  initial begin
    log_file = $fopen("settle_edges.csv", "w");
    $fdisplay(log_file, "event,dco_cycle,time_ps");
    #(START_S * 1.0e15);
    advance();
    started   = 1'b1;
    running   = dco_en && bias_en;
    phi       = 0.0;
    phi_time  = now_s();
    frequency = code_frequency();
    $fdisplay(log_file, "start,0,%0.4f", now_s() * 1.0e12);
    if (running)
      plan_edge();
    else
      $fdisplay(log_file, "disabled,0,%0.4f", now_s() * 1.0e12);
  end

  // CODE CHANGES
  // The settle run never turns the oscillator off, so a drop of an enable is
  // only logged, and the bench fails on it.
  always @(pvt or acq or trk or dco_en or bias_en or div_rst_n) begin
    advance();
    if (started && running && !(dco_en && bias_en && div_rst_n))
      $fdisplay(log_file, "disabled,%0d,%0.4f", longint'(phi), now_s() * 1.0e12);
    frequency = code_frequency();
    if (running)
      plan_edge();
  end

  // 1.6 GHZ EDGES
  // The front end runs one edge ahead, so that its outputs can leave early by
  // the co-simulation's delay. A code change within that edge moves the
  // emitted edge by 16 fs per tracking LSB, and never the edge that clocks
  // div, which comes just before a reference edge and long after the change.
  always @(edge_fire)
    if (edge_fire == edge_epoch && running) begin
      phi      = 2.0 * real'(next_edge);
      phi_time = now_s();
      ahead_s  = 2.0 / frequency + FRONT_S;

      // div_sync releases on the second edge with div_rst_n high, and the
      // stages count from the edge after it.
      if (!released) begin
        if (div_rst_n)
          sync_count++;
        if (sync_count == 2) begin
          released = 1'b1;
          q0_state = preset;
          rst_event <= #((ahead_s - LEAD_S) * 1.0e15) 1'b1;
        end
      end else begin
        q0_state = !q0_state;
        q0_event <= #((ahead_s - LEAD_S) * 1.0e15) q0_state;
        if (q0_state)
          $fdisplay(log_file, "q0,%0d,%0.4f", 2 * next_edge + 2, (now_s() + ahead_s) * 1.0e12);
      end

      next_edge++;
      plan_edge();
    end

  always @(q0_event)  q0 = q0_event;
  always @(rst_event) rst_n_div = rst_event;

endmodule
