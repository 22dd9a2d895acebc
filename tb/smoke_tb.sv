`timescale 1ps/1ps
module smoke_tb;

  localparam real TRK_STEP = 2.6e-5;
  localparam int  LOCK_LIMIT_CYCLES  = 2000;   // cold lock within 20 us
  // The relock figure itself comes from the model. This bound only catches a
  // wake that stalls, because the lock qualification time varies with the
  // detector noise.
  localparam int  RELOCK_LIMIT_CYCLES = 300;
  localparam int  WAKE_DRIFT_LIMIT_CYCLES = 1000;

  logic        rst_n;      // starts unknown so that the first reset is an edge
  logic        clk = 1'b0, sleep = 1'b0;
  wire         late, div_tog;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [5:0]  paddr = '0;
  logic [15:0] pwdata = '0;
  wire  [15:0] prdata;
  wire         pready;
  wire  [3:0]  pvt, div_preset;
  wire  [4:0]  acq;
  wire  [5:0]  trk;
  wire         dco_en, bias_en, div_rst_n, lock, lost, cal_fail, irq;

  int passed = 0, failed = 0;

  kauri_ctrl dut (
    .clk_ref    (clk),
    .rst_n      (rst_n),
    .late       (late),
    .div_tog    (div_tog),
    .sleep      (sleep),
    .psel       (psel),
    .penable    (penable),
    .pwrite     (pwrite),
    .paddr      (paddr),
    .pwdata     (pwdata),
    .prdata     (prdata),
    .pready     (pready),
    .pvt        (pvt),
    .acq        (acq),
    .trk        (trk),
    .dco_en     (dco_en),
    .bias_en    (bias_en),
    .div_rst_n  (div_rst_n),
    .div_preset (div_preset),
    .lock       (lock),
    .lost       (lost),
    .cal_fail   (cal_fail),
    .irq        (irq)
  );

  always #5000 clk = ~clk;

  // START_TRACK INSTANCE
  // Leaves reset straight into the halving schedule, as a loop bench that
  // starts near lock needs.
  logic       track_rst_n = 1'b0;
  wire        track_late, track_tog, track_dco_en, track_bias_en, track_div_rst_n;
  wire        track_lock, track_lost, track_cal_fail, track_irq;
  wire [3:0]  track_pvt, track_preset;
  wire [4:0]  track_acq;
  wire [5:0]  track_trk;
  wire [15:0] track_prdata;
  wire        track_pready;

  kauri_ctrl #(
    .START_TRACK (1'b1),
    .PVT_INIT    (7),
    .ACQ_INIT    (10),
    .TRK_INIT    (36)
  ) dut_track (
    .clk_ref    (clk),
    .rst_n      (track_rst_n),
    .late       (track_late),
    .div_tog    (track_tog),
    .sleep      (1'b0),
    .psel       (1'b0),
    .penable    (1'b0),
    .pwrite     (1'b0),
    .paddr      (6'd0),
    .pwdata     (16'd0),
    .prdata     (track_prdata),
    .pready     (track_pready),
    .pvt        (track_pvt),
    .acq        (track_acq),
    .trk        (track_trk),
    .dco_en     (track_dco_en),
    .bias_en    (track_bias_en),
    .div_rst_n  (track_div_rst_n),
    .div_preset (track_preset),
    .lock       (track_lock),
    .lost       (track_lost),
    .cal_fail   (track_cal_fail),
    .irq        (track_irq)
  );

  kauri_phase_model track_model (
    .clk       (clk),
    .pvt       (track_pvt),
    .acq       (track_acq),
    .trk       (track_trk),
    .dco_en    (track_dco_en),
    .div_rst_n (track_div_rst_n),
    .late      (track_late),
    .div_tog   (track_tog)
  );

  // PHASE MODEL
  kauri_phase_model model (
    .clk       (clk),
    .pvt       (pvt),
    .acq       (acq),
    .trk       (trk),
    .dco_en    (dco_en),
    .div_rst_n (div_rst_n),
    .late      (late),
    .div_tog   (div_tog)
  );

  // CHECKING
  task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("PASS %s %s", name, detail);
    end else begin
      failed++;
      $display("FAIL %s %s", name, detail);
    end
  endtask

  function automatic bit outputs_known();
    logic [52:0] outputs;
    outputs = {prdata, pready, pvt, acq, trk, dco_en, bias_en, div_rst_n, div_preset,
               lock, lost, cal_fail, irq};
    if ($isunknown(outputs))
      $display("unknown output bits at %0t ps: %b", $time, outputs);
    return !$isunknown(outputs);
  endfunction

  task automatic apb_read(input logic [5:0] address, output logic [15:0] data);
    @(negedge clk);
    psel = 1'b1; pwrite = 1'b0; paddr = address;
    @(negedge clk);
    penable = 1'b1;
    #1 data = prdata;
    @(negedge clk);
    psel = 1'b0; penable = 1'b0;
  endtask

  task automatic apb_write(input logic [5:0] address, input logic [15:0] data);
    @(negedge clk);
    psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data;
    @(negedge clk);
    penable = 1'b1;
    @(negedge clk);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic restart(input real typical, input real phase);
    rst_n = 1'b0;
    sleep = 1'b0;
    model.drift     = 0.0;
    model.f_typical = typical;
    model.residual  = phase;
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
  endtask

  // Waits for lock or cal_fail and returns the cycles taken.
  task automatic wait_settled(input int limit, output int cycles);
    cycles = 0;
    while (!lock && !cal_fail && cycles < limit) begin
      @(posedge clk);
      cycles++;
    end
  endtask

  // TESTS
  logic [15:0] value;
  int          cycles;
  bit          lock_seen;

  task automatic test_reset();
    bit known = 1'b1;
    rst_n = 1'b0;
    #1;
    known &= outputs_known();
    repeat (2) @(posedge clk);
    known &= outputs_known();
    @(negedge clk) rst_n = 1'b1;
    repeat (4) begin
      @(posedge clk);
      #1 known &= outputs_known();
    end
    check("reset_outputs_known", known, "");

    apb_read(6'h00, value);
    check("reset_ctrl", value == 16'h0011, $sformatf("CTRL %h", value));
    apb_read(6'h04, value);
    check("reset_trk_gain", value == 16'h2482, $sformatf("TRK_GAIN %h", value));
    apb_read(6'h08, value);
    check("reset_gear", value == 16'h7ebd, $sformatf("GEAR %h", value));
    apb_read(6'h0c, value);
    check("reset_code_set", value == 16'h40f8, $sformatf("CODE_SET %h", value));
  endtask

  // A target past the PVT end slips in the PVT gear before the acquisition
  // gear reaches it, so that case may leave the slip flag set.
  task automatic test_cold_lock(input string name, input real pvt_target, input real phase,
                                input bit slip_allowed = 1'b0);
    restart(model.typical_for(pvt_target), phase);
    wait_settled(3000, cycles);
    apb_read(6'h18, value);
    check(name, lock && !cal_fail && !lost && (slip_allowed || !value[7]) &&
                cycles <= LOCK_LIMIT_CYCLES,
          $sformatf("lock %0b cal_fail %0b slip %0b after %0.2f us, codes %0d/%0d/%0d",
                    lock, cal_fail, value[7], cycles * 0.01, pvt, acq, trk));
  endtask

  task automatic test_cal_fail(input string name, input real pvt_target, input real phase);
    lock_seen = 1'b0;
    restart(model.typical_for(pvt_target), phase);
    cycles = 0;
    while (!cal_fail && cycles < 6000) begin
      @(posedge clk);
      lock_seen |= lock;
      cycles++;
    end
    check(name, cal_fail && !lock_seen,
          $sformatf("cal_fail %0b after %0.2f us, codes %0d/%0d/%0d",
                    cal_fail, cycles * 0.01, pvt, acq, trk));
  endtask

  // Sleeps from lock, moves the frequency by a number of tracking LSBs from
  // the held one and counts from the wake request to lock.
  task automatic test_wake(input string name, input real lsb_off, input real phase,
                           input int limit);
    bit lost_seen = 1'b0;
    @(negedge clk) sleep = 1'b1;
    repeat (100) @(posedge clk);
    model.drift    = model.drift - lsb_off * TRK_STEP;
    model.residual = phase;
    @(negedge clk) sleep = 1'b0;
    cycles = 0;
    while (!lock && cycles < 1000) begin
      @(posedge clk);
      lost_seen |= lost || irq;
      cycles++;
    end
    check(name, lock && !lost_seen && !cal_fail && cycles <= limit,
          $sformatf("lock %0b after %0.2f us, trk %0d", lock, cycles * 0.01, trk));
  endtask

  // A standby request in the PVT gear leaves no valid calibration, so the
  // wake must run the whole calibration again.
  task automatic test_wake_uncalibrated();
    bit gear_after_wake = 1'b0;
    restart(model.typical_for(9.6), 0.5e-9);
    repeat (300) @(posedge clk);
    @(negedge clk) sleep = 1'b1;
    repeat (50) @(posedge clk);
    @(negedge clk) sleep = 1'b0;
    cycles = 0;
    while (!lock && !cal_fail && cycles < 3000) begin
      @(posedge clk);
      gear_after_wake |= dut.u_seq.state == 4'd4;
      cycles++;
    end
    check("wake_uncalibrated_recalibrates", lock && gear_after_wake && !cal_fail,
          $sformatf("lock %0b after %0.2f us, PVT gear rerun %0b", lock, cycles * 0.01,
                    gear_after_wake));
  endtask

  // A frequency step past the tracking range must set lost and irq, and with
  // autorecal the acquisition gear runs again and the loop locks.
  task automatic test_lost_autorecal();
    bit lost_seen = 1'b0;
    restart(model.typical_for(7.5), -0.2e-9);
    apb_write(6'h00, 16'h0031);
    wait_settled(3000, cycles);
    model.drift = -50.0 * TRK_STEP;
    cycles = 0;
    while (!(lost_seen && lock) && cycles < 4000) begin
      @(posedge clk);
      lost_seen |= lost && irq;
      cycles++;
    end
    check("lost_irq_autorecal", lost_seen && lock && !cal_fail,
          $sformatf("lost with irq %0b, relocked %0b after %0.2f us", lost_seen, lock,
                    cycles * 0.01));
    apb_write(6'h18, 16'h0020);
    #1 check("lost_write_one_clear", !lost && !irq, "");
  endtask

  // Presets 0.3 tracking LSB from the target and 10 ps of phase error.
  task automatic test_start_track();
    bit lost_seen = 1'b0, dropped = 1'b0;
    track_model.f_typical = 3.2e9 / (track_model.dco_frequency(7, 10, 36) / track_model.f_typical)
                            * (1.0 - 0.3 * TRK_STEP);
    track_model.residual = 10.0e-12;
    track_model.running  = 1'b0;
    @(negedge clk) track_rst_n = 1'b1;
    check("start_track_outputs", track_dco_en && track_bias_en && track_div_rst_n,
          "dco_en, bias_en and div_rst_n high from reset");
    cycles = 0;
    while (!track_lock && cycles < 1000) begin
      @(posedge clk);
      cycles++;
    end
    repeat (300) begin
      @(posedge clk);
      dropped   |= !track_lock;
      lost_seen |= track_lost;
    end
    check("start_track_lock", cycles <= 200 && !dropped && !lost_seen && !track_cal_fail,
          $sformatf("lock after %0.2f us, held 3 us %0b, trk %0d", cycles * 0.01, !dropped,
                    track_trk));
    @(negedge clk) track_rst_n = 1'b0;
  endtask

  // A standby request during the wake pull-in must hold the base
  // acquisition code, not the offset one, and the next wake must relock.
  task automatic test_sleep_in_pull_in();
    logic [4:0] base;
    base = acq;
    @(negedge clk) sleep = 1'b1;
    repeat (50) @(posedge clk);
    model.residual = 1.0e-9;
    @(negedge clk) sleep = 1'b0;
    while (dut.u_seq.state != 4'd6) @(posedge clk);
    repeat (5) @(posedge clk);
    #1 check("pull_in_offset_applied", acq != base, $sformatf("acq %0d, base %0d", acq, base));
    @(negedge clk) sleep = 1'b1;
    repeat (10) @(posedge clk);
    #1 check("sleep_in_pull_in_holds_base", dut.u_seq.state == 4'd10 && acq == base,
             $sformatf("acq %0d, base %0d", acq, base));
    model.residual = -0.3e-9;
    @(negedge clk) sleep = 1'b0;
    cycles = 0;
    while (!lock && cycles < 1000) begin
      @(posedge clk);
      cycles++;
    end
    check("wake_after_sleep_in_pull_in", lock && dut.u_seq.state == 4'd9 && acq == base,
          $sformatf("lock %0b after %0.2f us", lock, cycles * 0.01));
  endtask

  // A lock timeout of 256 cycles cannot hold a cold calibration.
  task automatic test_lock_timeout();
    restart(model.typical_for(8.3), 0.2e-9);
    apb_write(6'h08, 16'h1ebd);
    wait_settled(3000, cycles);
    apb_read(6'h18, value);
    check("lock_timeout_flag", lock && value[8] && value[4],
          $sformatf("STATUS %h after lock at %0.2f us", value, cycles * 0.01));
  endtask

  initial begin
    test_reset();
    test_start_track();

    test_cold_lock("cold_lock_typical", 6.37, 0.4e-9);
    test_wake("relock_held_frequency_late", 0.0, 1.3e-9, RELOCK_LIMIT_CYCLES);
    test_wake("relock_held_frequency_early", 0.0, -0.6e-9, RELOCK_LIMIT_CYCLES);
    test_wake("wake_2p5_lsb_slow", 2.5, 0.6e-9, WAKE_DRIFT_LIMIT_CYCLES);
    test_wake("wake_2p5_lsb_fast", -2.5, -0.6e-9, WAKE_DRIFT_LIMIT_CYCLES);

    test_sleep_in_pull_in();

    test_cold_lock("cold_lock_near_low_end", 0.2, -0.3e-9);
    test_cold_lock("cold_lock_past_pvt_end_in_acq_reach", -0.2, 0.3e-9, 1'b1);
    test_cold_lock("cold_lock_near_high_end", 14.8, 0.9e-9);

    test_cal_fail("cal_fail_below_range", -3.0, 0.4e-9);
    test_cal_fail("cal_fail_above_range", 18.0, -0.4e-9);
    test_cal_fail("cal_fail_one_step_below", -1.0, -0.4e-9);
    test_cal_fail("cal_fail_one_step_above", 16.0, 0.4e-9);
    test_lock_timeout();

    test_wake_uncalibrated();
    test_lost_autorecal();

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
