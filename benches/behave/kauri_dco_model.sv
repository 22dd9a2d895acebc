`timescale 1fs/1fs
module kauri_dco_model #(
  parameter real F_TYPICAL   = 3.2e9,     // Hz at the reference codes
  parameter real PVT_STEP    = 0.013,     // relative frequency step of one code
  parameter real ACQ_STEP    = 0.00075,
  parameter real TRK_STEP    = 2.6e-5,
  parameter int  PVT_REF     = 8,
  parameter int  ACQ_REF     = 15,
  parameter int  TRK_REF     = 32,
  parameter real START_DELAY = 50e-9,     // s from dco_en to the first cycle
  parameter real SYNC_SETUP  = 50e-12,    // s, retiming flop setup
  parameter real DIV_DELAY   = 150e-12,   // s from a 1.6 GHz edge to div
  parameter real TOG_DELAY   = 40e-12,    // s from div to div_tog
  parameter real EDGE_NOISE  = 0.0,       // s rms, white, on every div edge
  parameter int  SEED        = 1,
  parameter int  LOG         = 0          // 1 writes dco_div_edges.csv
) (
  /* verilator lint_off ASCRANGE */
  input  logic [0:21] in_vec,
  output logic [0:1]  out_vec
  /* verilator lint_on ASCRANGE */
);

  // The input bits are those of the controller's output vector, so the same
  // nodes can be listed for both instances.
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

  logic div = 1'b0, div_tog = 1'b0;

  assign out_vec[0] = div;
  assign out_vec[1] = div_tog;

  // PHASE ACCUMULATOR
  // phi counts DCO cycles since the oscillator started, and the divide-by-two
  // stage in front of the divider has a rising edge at every even cycle.
  real    phi = 0.0, phi_time = 0.0, frequency = F_TYPICAL;
  bit     running = 1'b0;
  longint next_edge = 1;
  int     edge_epoch = 0, start_epoch = 0;
  int     edge_fire, start_fire;
  int     seed = SEED;

  // DIVIDER STATE
  int     sync_count = 0, edge_count = 0, first_edge = 16;
  bit     counting = 1'b0;
  real    release_time = 0.0;
  int     out_epoch = 0, out_serial = 0;
  logic [47:0] div_event, tog_event;
  integer log_file;

  function automatic real now_s();
    return $realtime * 1.0e-15;
  endfunction

  function automatic real code_frequency();
    return F_TYPICAL * $pow(1.0 - PVT_STEP, real'(int'(pvt) - PVT_REF)) *
           $pow(1.0 - ACQ_STEP, real'(int'(acq) - ACQ_REF)) *
           $pow(1.0 - TRK_STEP, real'(int'(trk) - TRK_REF));
  endfunction

  task automatic advance();
    if (running)
      phi = phi + frequency * (now_s() - phi_time);
    phi_time = now_s();
  endtask

  // Stale edges are recognised by their epoch, so a replan never needs to
  // cancel the edge it replaces.
  task automatic plan_edge();
    real wait_s;
    wait_s = (2.0 * real'(next_edge) - phi) / frequency;
    if (wait_s < 0.0)
      wait_s = 0.0;
    edge_epoch++;
    edge_fire <= #(wait_s * 1.0e15) edge_epoch;
  endtask

  task automatic emit(input bit rising);
    real delay_s;
    delay_s = DIV_DELAY;
    if (EDGE_NOISE > 0.0)
      delay_s = delay_s + EDGE_NOISE * real'($dist_normal(seed, 0, 100000)) / 100000.0;
    out_serial++;
    div_event <= #(delay_s * 1.0e15) {16'(out_serial), 31'(out_epoch), rising};
    if (rising) begin
      tog_event <= #((delay_s + TOG_DELAY) * 1.0e15) {16'(out_serial), 31'(out_epoch), !div_tog};
      if (LOG != 0)
        $fdisplay(log_file, "%0.3f", (now_s() + delay_s) * 1.0e12);
    end
  endtask

  task automatic reset_divider();
    sync_count = 0;
    counting   = 1'b0;
    out_epoch++;
    div     = 1'b0;
    div_tog = 1'b0;
  endtask

  initial
    if (LOG != 0) begin
      log_file = $fopen("dco_div_edges.csv", "w");
      $fdisplay(log_file, "div_rise_ps");
    end

  // INPUT CHANGES
  always @(pvt or acq or trk or dco_en or bias_en or div_rst_n or preset) begin
    advance();
    if (!(dco_en && bias_en)) begin
      if (running || start_epoch != 0) begin
        running = 1'b0;
        start_epoch++;
        edge_epoch++;
      end
      reset_divider();
    end else if (!running) begin
      start_epoch++;
      start_fire <= #(START_DELAY * 1.0e15) start_epoch;
    end

    if (!div_rst_n) begin
      reset_divider();
      release_time = -1.0;
    end else if (release_time < 0.0)
      release_time = now_s();

    frequency = code_frequency();
    if (running)
      plan_edge();
  end

  always @(start_fire)
    if (start_fire == start_epoch && dco_en && bias_en && !running) begin
      running   = 1'b1;
      phi       = 0.0;
      phi_time  = now_s();
      next_edge = 1;
      frequency = code_frequency();
      plan_edge();
    end

  // 1.6 GHZ EDGES
  always @(edge_fire)
    if (edge_fire == edge_epoch && running) begin
      phi      = 2.0 * real'(next_edge);
      phi_time = now_s();
      next_edge++;

      // Two retiming flops, then the counter runs from the next edge. The
      // first divided edge comes 16 - div_preset edges later.
      if (div_rst_n && release_time >= 0.0 && now_s() - release_time >= SYNC_SETUP) begin
        if (sync_count < 2) begin
          sync_count++;
          if (sync_count == 2) begin
            counting   = 1'b1;
            edge_count = 0;
            first_edge = (preset == 4'd0) ? 16 : 16 - int'(preset);
          end
        end else if (counting) begin
          edge_count++;
          if (edge_count >= first_edge && (edge_count - first_edge) % 8 == 0)
            emit((edge_count - first_edge) % 16 == 0);
        end
      end

      plan_edge();
    end

  // DIVIDER OUTPUTS
  always @(div_event)
    if (div_event[31:1] == 31'(out_epoch))
      div = div_event[0];

  always @(tog_event)
    if (tog_event[31:1] == 31'(out_epoch))
      div_tog = tog_event[0];

endmodule
