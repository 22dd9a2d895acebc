// APB3 register block of the loop controller.
module kauri_regs #(
  parameter bit ENABLE_INIT     = 1'b1,
  parameter bit SKIP_CAL_INIT   = 1'b0,
  parameter bit OPEN_LOOP_INIT  = 1'b0,
  parameter bit SD_EN_INIT      = 1'b1,
  parameter bit AUTORECAL_INIT  = 1'b0,
  parameter int KP_INIT         = 2,
  parameter int KI_SHIFT_INIT   = 8,
  parameter int KP_WAKE_INIT    = 4,
  parameter int K_WAKE_INIT     = 2,
  parameter int SKIP_LOG_INIT   = 5,
  parameter int WINDOW_LOG_INIT = 7,
  parameter int T_START_INIT    = 10,
  parameter int BIAS_WAIT_INIT  = 7,
  parameter int TIMEOUT_INIT    = 3,
  parameter int PVT_INIT        = 8,
  parameter int ACQ_INIT        = 15,
  parameter int TRK_INIT        = 32,
  parameter int DIV_PRESET_INIT = 0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        bus_rst_n,      // rst_n before the synchroniser

  // APB3
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,

  // CTRL
  output logic        enable,
  output logic        recal,          // one-cycle pulse
  output logic        skip_cal,
  output logic        open_loop,
  output logic        sd_en,
  output logic        autorecal,

  // TRK_GAIN
  output logic [3:0]  kp,             // 1/8 LSB
  output logic [3:0]  kp_next,        // kp after this edge
  output logic [3:0]  ki_shift,
  output logic [3:0]  ki_shift_next,
  output logic [3:0]  kp_wake,        // LSB
  output logic [3:0]  kp_wake_next,
  output logic [2:0]  k_wake,

  // GEAR
  output logic [2:0]  skip_log,
  output logic [2:0]  window_log,
  output logic [2:0]  window_log_next,
  output logic [3:0]  t_start,
  output logic [2:0]  bias_wait,      // 32 cycles a unit
  output logic [2:0]  timeout_log,

  // CODE_SET and DIV
  output logic [3:0]  pvt_set,
  output logic [4:0]  acq_set,
  output logic [5:0]  trk_set,
  output logic [3:0]  div_preset,

  // CODES and STATUS
  input  logic [3:0]  pvt,
  input  logic [4:0]  acq,
  input  logic [5:0]  trk,
  input  logic [3:0]  state,
  input  logic        lock,
  input  logic        lost,
  input  logic        cal_fail,
  input  logic        slip,           // pulse
  input  logic        timeout,
  input  logic        saturated,
  input  logic        cal_valid,
  output logic        lost_clear
);

  // ADDRESS MAP
  localparam logic [5:0] ADDR_CTRL     = 6'h00;
  localparam logic [5:0] ADDR_TRK_GAIN = 6'h04;
  localparam logic [5:0] ADDR_GEAR     = 6'h08;
  localparam logic [5:0] ADDR_CODE_SET = 6'h0C;
  localparam logic [5:0] ADDR_DIV      = 6'h10;
  localparam logic [5:0] ADDR_CODES    = 6'h14;
  localparam logic [5:0] ADDR_STATUS   = 6'h18;

  logic        write, slip_seen, slip_next, setup_seen;
  logic [5:0]  write_addr;
  logic [15:0] write_data;

  // WRITE DECODE
  // APB3 holds paddr, pwrite and pwdata from the setup phase through the access phase, so a
  // write is taken in its setup phase and committed at the end of its access phase from the
  // held copy. The filter's Ki scale and the gear's rounding then see the written fields from
  // a register, a cycle before they change. The decode leaves reset with the bus rather than
  // through the synchroniser, so a write whose setup phase falls in the registers' last reset
  // cycle still commits, as it does from the access phase alone.
  always_ff @(posedge clk or negedge bus_rst_n)
    if (!bus_rst_n) begin
      setup_seen <= 1'b0;
      write      <= 1'b0;
      write_addr <= '0;
      write_data <= '0;
    end else begin
      setup_seen <= psel && !penable;
      write      <= psel && !penable && pwrite;
      if (psel && !penable) begin
        write_addr <= paddr;
        write_data <= pwdata;
      end
    end

  assign pready          = 1'b1;
  assign kp_next         = (write && write_addr == ADDR_TRK_GAIN) ? write_data[3:0] : kp;
  assign ki_shift_next   = (write && write_addr == ADDR_TRK_GAIN) ? write_data[7:4] : ki_shift;
  assign window_log_next = (write && write_addr == ADDR_GEAR) ? write_data[5:3] : window_log;
  assign kp_wake_next    = (write && write_addr == ADDR_TRK_GAIN) ? write_data[11:8] : kp_wake;

  // WRITABLE FIELDS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable      <= ENABLE_INIT;
      recal       <= 1'b0;
      skip_cal    <= SKIP_CAL_INIT;
      open_loop   <= OPEN_LOOP_INIT;
      sd_en       <= SD_EN_INIT;
      autorecal   <= AUTORECAL_INIT;
      kp          <= 4'(KP_INIT);
      ki_shift    <= 4'(KI_SHIFT_INIT);
      kp_wake     <= 4'(KP_WAKE_INIT);
      k_wake      <= 3'(K_WAKE_INIT);
      skip_log    <= 3'(SKIP_LOG_INIT);
      window_log  <= 3'(WINDOW_LOG_INIT);
      t_start     <= 4'(T_START_INIT);
      bias_wait   <= 3'(BIAS_WAIT_INIT);
      timeout_log <= 3'(TIMEOUT_INIT);
      pvt_set     <= 4'(PVT_INIT);
      acq_set     <= 5'(ACQ_INIT);
      trk_set     <= 6'(TRK_INIT);
      div_preset  <= 4'(DIV_PRESET_INIT);
    end else begin
      recal <= 1'b0;
      if (write)
        case (write_addr)
          ADDR_CTRL: begin
            enable    <= write_data[0];
            recal     <= write_data[1];
            skip_cal  <= write_data[2];
            open_loop <= write_data[3];
            sd_en     <= write_data[4];
            autorecal <= write_data[5];
          end
          ADDR_TRK_GAIN: begin
            kp       <= write_data[3:0];
            ki_shift <= write_data[7:4];
            kp_wake  <= write_data[11:8];
            k_wake   <= write_data[14:12];
          end
          ADDR_GEAR: begin
            skip_log    <= write_data[2:0];
            window_log  <= write_data[5:3];
            t_start     <= write_data[9:6];
            bias_wait   <= write_data[12:10];
            timeout_log <= write_data[15:13];
          end
          ADDR_CODE_SET: begin
            pvt_set <= write_data[3:0];
            acq_set <= write_data[8:4];
            trk_set <= write_data[14:9];
          end
          ADDR_DIV: div_preset <= write_data[3:0];
          default: ;
        endcase
    end

  // STICKY SLIP FLAG
  // slip comes from a falling-edge sample, so it only selects.
  kauri_pick u_slip_pick (
    .select (slip),
    .zero   (slip_seen && !(write && write_addr == ADDR_STATUS && write_data[7])),
    .one    (1'b1),
    .q      (slip_next)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) slip_seen <= 1'b0;
    else        slip_seen <= slip_next;

  assign lost_clear = write && write_addr == ADDR_STATUS && write_data[5];

  // READ MUX
  always_comb begin
    prdata = '0;
    if (psel)
      case (paddr)
        ADDR_CTRL:     prdata = {10'b0, autorecal, sd_en, open_loop, skip_cal, 1'b0, enable};
        ADDR_TRK_GAIN: prdata = {1'b0, k_wake, kp_wake, ki_shift, kp};
        ADDR_GEAR:     prdata = {timeout_log, bias_wait, t_start, window_log, skip_log};
        ADDR_CODE_SET: prdata = {1'b0, trk_set, acq_set, pvt_set};
        ADDR_DIV:      prdata = {12'b0, div_preset};
        ADDR_CODES:    prdata = {1'b0, trk, acq, pvt};
        ADDR_STATUS:   prdata = {5'b0, cal_valid, saturated, timeout, slip_seen, cal_fail,
                                 lost, lock, state};
        default:       prdata = '0;
      endcase
  end

`ifndef SYNTHESIS
  // The checks wait for a known reset, which the synchroniser only gives at the first clock edge.
  always @(posedge clk)
    if (rst_n === 1'b1 && setup_seen)
      assert (psel && penable && paddr == write_addr && pwrite == write && (!pwrite || pwdata == write_data))
        else $error("APB access phase differs from its setup phase");
`endif

endmodule
