// Phase-accumulator DCO with div32, up to q0 for a transistor tail or up to the retiming flop's output stage.
`timescale 1fs/1fs
module kauri_settle_osc #(
  parameter real F0_HZ    = 3.7e9,      // every bank code at 0
  parameter real W_PVT0   = 0.0,
  parameter real W_PVT1   = 0.0,
  parameter real W_PVT2   = 0.0,
  parameter real W_PVT3   = 0.0,
  parameter real W_ACQ0   = 0.0,
  parameter real W_ACQ1   = 0.0,
  parameter real W_ACQ2   = 0.0,
  parameter real W_ACQ3   = 0.0,
  parameter real W_ACQ4   = 0.0,
  parameter real W_TRK0   = 0.0,
  parameter real W_TRK1   = 0.0,
  parameter real W_TRK2   = 0.0,
  parameter real W_TRK3   = 0.0,
  parameter real W_TRK4   = 0.0,
  parameter real W_TRK5   = 0.0,
  parameter real START_S  = 4e-9,       // first DCO cycle
  parameter int  DIVIDED  = 1,          // 1: m and div_tog, 0: q0 and rst_n_div into transistor stages
  parameter real FRONT_S  = 200e-12,    // DCO rising crossing to q0 at mid-rail
  parameter real DELAY_S  = 150e-12,    // co-simulation output delay
  parameter real RAMP_S   = 80e-12,     // q0 and rst_n_div bridge ramp
  parameter real M_FALL_S = 80e-12,     // q0 rising to m falling (div rising), both at mid-rail
  parameter real M_RISE_S = 80e-12,     // q0 rising to m rising (div falling)
  parameter real TOG_S    = 400e-12,    // q0 rising to the div_tog edge that it launches
  parameter real M_FALL_RAMP_S = 40e-12,
  parameter real M_RISE_RAMP_S = 40e-12
) (
  /* verilator lint_off ASCRANGE */
  input  logic [0:21] in_vec,           // pvt, acq, trk, dco_en, bias_en, div_rst_n, preset0..3
  output logic [0:3]  out_vec           // q0, rst_n_div, m (div inverted), div_tog
  /* verilator lint_on ASCRANGE */
);

  logic [3:0] pvt, preset;
  logic [4:0] acq;
  logic [5:0] trk;
  logic       dco_en, bias_en, div_rst_n;

  assign pvt       = {in_vec[3], in_vec[2], in_vec[1], in_vec[0]};
  assign acq       = {in_vec[8], in_vec[7], in_vec[6], in_vec[5], in_vec[4]};
  assign trk       = {in_vec[14], in_vec[13], in_vec[12], in_vec[11], in_vec[10], in_vec[9]};
  assign dco_en    = in_vec[15];
  assign bias_en   = in_vec[16];
  assign div_rst_n = in_vec[17];
  assign preset    = {in_vec[21], in_vec[20], in_vec[19], in_vec[18]};

  logic q0 = 1'b0, rst_n_div = 1'b0, div = 1'b0, div_tog = 1'b0;
  assign out_vec = {q0, rst_n_div, !div, div_tog};

  // ACCUMULATOR
  // phi counts DCO cycles from the start. div2_cml gives a rising 1.6 GHz
  // clk edge at every even cycle, and clk edge k comes at phi = 2k.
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

  // DIVIDER STATE
  // Each planner steps its own copy of the ripple chain (q0 to the ripple
  // output q3) one q0 rising edge at a time, to the next change of div or
  // the next div_tog edge. Both count clk edges.
  bit         release_planned = 1'b0;
  longint     release_clk;
  int         release_epoch = 0, release_fire;
  logic [3:0] div_chain, tog_chain;
  logic       div_next, tog_next;
  longint     div_clk, tog_clk, div_sent_cycle = 0;
  int         div_epoch = 0, div_fire, tog_epoch = 0, tog_fire;
  logic       div_pending = 1'b0, tog_pending = 1'b0;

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

  // Seconds from now to DCO cycle `cycle` plus `delay`, less the early
  // emission. An edge that can no longer be emitted in time is logged.
  function automatic real wait_for(input longint cycle, input real delay, input real lead);
    real wait_s;
    wait_s = (real'(cycle) - phi) / frequency + delay - lead;
    if (wait_s < 0.0) begin
      $fdisplay(log_file, "late_edge,%0d,%0.4f", cycle, now_s() * 1.0e12);
      wait_s = 0.0;
    end
    return wait_s;
  endfunction

  // A replan leaves the old edge in flight, and its stale epoch drops it.
  task automatic plan_edge();
    real wait_s;
    wait_s = (2.0 * real'(next_edge) - phi) / frequency;
    if (wait_s < 0.0)
      wait_s = 0.0;
    edge_epoch++;
    edge_fire <= #(wait_s * 1.0e15) edge_epoch;
  endtask

  // One q0 rising edge of the ripple chain. q0 toggles on every clk edge,
  // the retiming flop takes the ripple output as it was before this edge,
  // and each later stage toggles on a rising edge of the one before it.
  task automatic chain_step(inout logic [3:0] chain, inout longint clk, output logic retimed,
                            output logic ripple_rose);
    clk         = clk + (chain[0] ? 2 : 1);
    chain[0]    = 1'b1;
    retimed     = chain[3];
    ripple_rose = 1'b0;
    chain[1]    = !chain[1];
    if (chain[1]) begin
      chain[2] = !chain[2];
      if (chain[2]) begin
        chain[3]    = !chain[3];
        ripple_rose = chain[3];
      end
    end
  endtask

  task automatic find_div();
    logic rose, retimed;
    do
      chain_step(div_chain, div_clk, retimed, rose);
    while (retimed == div_next);
    div_next    = retimed;
    div_pending = 1'b1;
  endtask

  task automatic find_tog();
    logic rose, retimed;
    do
      chain_step(tog_chain, tog_clk, retimed, rose);
    while (!rose);
    tog_next    = !tog_next;
    tog_pending = 1'b1;
  endtask

  // Every pending divided edge is timed again from the present code.
  task automatic plan_divided();
    if (!running)
      return;
    if (release_planned && !released) begin
      release_epoch++;
      release_fire <= #(wait_for(2 * release_clk, 0.0, 0.0) * 1.0e15) release_epoch;
    end
    if (div_pending) begin
      div_epoch++;
      div_fire <= #(wait_for(2 * div_clk, FRONT_S + (div_next ? M_FALL_S : M_RISE_S),
                             DELAY_S + (div_next ? M_FALL_RAMP_S : M_RISE_RAMP_S) / 2.0) * 1.0e15) div_epoch;
    end
    if (tog_pending) begin
      tog_epoch++;
      tog_fire <= #(wait_for(2 * tog_clk, FRONT_S + TOG_S,
                             DELAY_S + (tog_next ? M_RISE_RAMP_S : M_FALL_RAMP_S) / 2.0) * 1.0e15) tog_epoch;
    end
  endtask

  // div_sync releases on the second clk edge with div_rst_n high.
  task automatic plan_release();
    if (DIVIDED == 0 || release_planned || !running || !div_rst_n)
      return;
    release_planned = 1'b1;
    release_clk     = longint'($floor(phi / 2.0)) + 2;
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
    if (!running)
      $fdisplay(log_file, "disabled,0,%0.4f", now_s() * 1.0e12);
    else if (DIVIDED == 0)
      plan_edge();
    else begin
      plan_release();
      plan_divided();
    end
  end

  // CODE CHANGES
  // The settle run never turns the oscillator off or resets the divider
  // again, so a drop of an enable or of div_rst_n is only logged, and the
  // bench fails on it.
  always @(pvt or acq or trk or dco_en or bias_en or div_rst_n) begin
    advance();
    if (started && running && !(dco_en && bias_en && (div_rst_n || !release_planned && !released)))
      $fdisplay(log_file, "disabled,%0d,%0.4f", longint'(phi), now_s() * 1.0e12);

    // A code change after a divided edge was sent and before the DCO edge
    // that starts it moves that edge, which the deck can no longer do.
    if (started && running && DIVIDED != 0 && real'(div_sent_cycle) > phi)
      $fdisplay(log_file, "late_code,%0d,%0.6f", div_sent_cycle,
                (real'(div_sent_cycle) - phi) * (1.0 / code_frequency() - 1.0 / frequency) * 1.0e12);

    frequency = code_frequency();
    if (running && DIVIDED == 0)
      plan_edge();
    if (running && DIVIDED != 0) begin
      plan_release();
      plan_divided();
    end
  end

  // RELEASE
  // The stages take their presets, and div and the toggle stage are clear.
  always @(release_fire)
    if (release_fire == release_epoch && running && !released) begin
      advance();
      released  = 1'b1;
      div_chain = preset;
      tog_chain = preset;
      div_clk   = release_clk;
      tog_clk   = release_clk;
      div_next  = 1'b0;
      tog_next  = 1'b0;
      $fdisplay(log_file, "release,%0d,%0.4f", 2 * release_clk, now_s() * 1.0e12);
      find_div();
      find_tog();
      plan_divided();
    end

  // DIVIDED EDGES
  always @(div_fire)
    if (div_fire == div_epoch && div_pending) begin
      advance();
      div            = div_next;
      div_pending    = 1'b0;
      div_sent_cycle = 2 * div_clk;
      if (div_next)
        $fdisplay(log_file, "div,%0d,%0.4f", 2 * div_clk,
                  (now_s() + DELAY_S + M_FALL_RAMP_S / 2.0) * 1.0e12);
      find_div();
      plan_divided();
    end

  always @(tog_fire)
    if (tog_fire == tog_epoch && tog_pending) begin
      advance();
      div_tog     = tog_next;
      tog_pending = 1'b0;
      find_tog();
      plan_divided();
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
          q0_state = preset[0];
          rst_event <= #((ahead_s - DELAY_S - RAMP_S / 2.0) * 1.0e15) 1'b1;
        end
      end else begin
        q0_state = !q0_state;
        q0_event <= #((ahead_s - DELAY_S - RAMP_S / 2.0) * 1.0e15) q0_state;
        if (q0_state)
          $fdisplay(log_file, "q0,%0d,%0.4f", 2 * next_edge + 2, (now_s() + ahead_s) * 1.0e12);
      end

      next_edge++;
      plan_edge();
    end

  always @(q0_event)  q0 = q0_event;
  always @(rst_event) rst_n_div = rst_event;

endmodule
