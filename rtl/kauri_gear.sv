// Toggling band-search pass over one bank, coarse and then fine.
module kauri_gear (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        abort,
  input  logic        fine_en,         // follow the coarse pass with pull-in and a fine pass
  input  logic [5:0]  code_max,
  input  logic [2:0]  skip_log,        // coarse skip is 2^skip_log, fine skip half of it
  input  logic [2:0]  window_log,      // coarse window is 2^window_log, fine window half of it
  input  logic [2:0]  pull_offset,
  input  logic        late,
  output logic [5:0]  code,
  output logic        busy,
  output logic        done,            // one-cycle pulse
  output logic        one_sided,       // the coarse window saw a single decision
  output logic        side_high,       // and that decision drove the code up
  output logic        tail_one_sided,  // the last 16 averaged decisions were equal
  output logic [12:0] mean             // 6.7 fixed point
);

  typedef enum logic [2:0] {IDLE, COARSE_SKIP, COARSE_AVG, PULL, FINE_SKIP, FINE_AVG} phase_t;

  localparam int PULL_LIMIT = 1023;
  localparam int TAIL_RUN   = 16;

  phase_t      phase;
  logic [9:0]  count;
  logic [12:0] sum, sum_next;
  logic [5:0]  low, high, toggle;
  logic [5:0]  centre, pull_down, pull_up;
  logic [2:0]  fine_log;
  logic [7:0]  coarse_skip, fine_skip, coarse_window, fine_window;
  logic [6:0]  rounded;
  logic [12:0] coarse_mean;
  logic        first_late, mixed, pull_late, late_before;
  logic [4:0]  tail_run, tail_next;

  // PASS LENGTHS
  assign fine_log      = (window_log == 3'd0) ? 3'd0 : window_log - 3'd1;
  assign coarse_skip   = 8'd1 << skip_log;
  assign fine_skip     = coarse_skip >> 1;
  assign coarse_window = 8'd1 << window_log;
  assign fine_window   = 8'd1 << fine_log;

  // TOGGLE TOWARD THE CORRECTING END
  // late means the DCO is slow, and a lower code raises its frequency.
  assign toggle   = late ? low : high;
  assign sum_next = sum + 13'(toggle);

  // COARSE RESULT AND FINE LIMITS
  assign coarse_mean = sum_next << (3'd7 - window_log);
  assign rounded     = 7'((coarse_mean + 13'd64) >> 7);

  always_comb begin
    centre = (rounded > 7'(code_max)) ? code_max : rounded[5:0];
    pull_down = (centre > 6'(pull_offset)) ? centre - 6'(pull_offset) : 6'd0;
    pull_up   = (7'(centre) + 7'(pull_offset) > 7'(code_max)) ? code_max
                                                              : centre + 6'(pull_offset);
  end

  // RUN OF EQUAL DECISIONS IN THE WINDOW
  always_comb
    if (count == '0 || late != late_before) tail_next = 5'd1;
    else if (tail_run != 5'(TAIL_RUN))      tail_next = tail_run + 5'd1;
    else                                    tail_next = tail_run;

  assign busy = phase != IDLE;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase          <= IDLE;
      count          <= '0;
      sum            <= '0;
      low            <= '0;
      high           <= '0;
      code           <= '0;
      done           <= 1'b0;
      one_sided      <= 1'b0;
      side_high      <= 1'b0;
      tail_one_sided <= 1'b0;
      tail_run       <= '0;
      late_before    <= 1'b0;
      mean           <= '0;
      first_late     <= 1'b0;
      mixed          <= 1'b0;
      pull_late      <= 1'b0;
    end else begin
      done        <= 1'b0;
      late_before <= late;
      if (abort) begin
        phase <= IDLE;
      end else if (start) begin
        phase     <= COARSE_SKIP;
        count     <= '0;
        sum       <= '0;
        low       <= '0;
        high      <= code_max;
        code      <= late ? 6'd0 : code_max;
        one_sided <= 1'b0;
        tail_one_sided <= 1'b0;
      end else
        case (phase)
          COARSE_SKIP: begin
            code  <= toggle;
            count <= count + 10'd1;
            if (count == 10'(coarse_skip - 8'd2) || coarse_skip == 8'd1) begin
              phase <= COARSE_AVG;
              count <= '0;
            end
          end

          COARSE_AVG: begin
            code     <= toggle;
            sum      <= sum_next;
            count    <= count + 10'd1;
            tail_run <= tail_next;
            if (count == '0) begin
              first_late <= late;
              mixed      <= 1'b0;
            end else if (late != first_late)
              mixed <= 1'b1;
            if (count == 10'(coarse_window - 8'd1)) begin
              count          <= '0;
              mean           <= coarse_mean;
              tail_one_sided <= tail_next == 5'(TAIL_RUN);
              if (!(mixed || (count != '0 && late != first_late))) begin
                phase     <= IDLE;
                done      <= 1'b1;
                one_sided <= 1'b1;
                side_high <= !late;
              end else if (!fine_en) begin
                phase <= IDLE;
                done  <= 1'b1;
              end else begin
                // Pull the phase in around the rounded mean before the fine pass.
                phase     <= PULL;
                low       <= (centre == 6'd0) ? 6'd0 : centre - 6'd1;
                high      <= (centre == code_max) ? code_max : centre + 6'd1;
                pull_late <= late;
                code      <= late ? pull_down : pull_up;
              end
            end
          end

          PULL: begin
            count <= count + 10'd1;
            if (late != pull_late || count == 10'(PULL_LIMIT)) begin
              if (fine_skip == 8'd0) phase <= FINE_AVG;
              else                   phase <= FINE_SKIP;
              count <= '0;
              sum   <= '0;
              code  <= toggle;
            end
          end

          FINE_SKIP: begin
            code  <= toggle;
            count <= count + 10'd1;
            if (count == 10'(fine_skip - 8'd1)) begin
              phase <= FINE_AVG;
              count <= '0;
            end
          end

          FINE_AVG: begin
            code     <= toggle;
            sum      <= sum_next;
            count    <= count + 10'd1;
            tail_run <= tail_next;
            if (count == 10'(fine_window - 8'd1)) begin
              phase <= IDLE;
              done  <= 1'b1;
              mean  <= sum_next << (3'd7 - fine_log);
              tail_one_sided <= tail_next == 5'(TAIL_RUN);
            end
          end

          default: phase <= IDLE;
        endcase
    end

`ifndef SYNTHESIS
  always @(posedge clk)
    if (rst_n && busy) begin
      assert (code <= code_max) else $error("gear code %0d above %0d", code, code_max);
      assert (low <= high) else $error("gear limits crossed (%0d, %0d)", low, high);
    end
`endif

endmodule
