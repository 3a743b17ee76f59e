module lo_cal (
  input  logic        clk_ref,   // 4 MHz reference
  input  logic        rst_n,     // asserted asynchronously, released synchronously to clk_ref
  input  logic        lo,        // LO output; clocks only the 3-bit Gray counter
  input  logic        start,     // a rising edge starts a calibration once start has been low after reset
  input  logic [12:0] target,    // round(f_target * 2048 / 4 MHz); held during a calibration
  output logic [9:0]  code,
  output logic        busy,
  output logic        done,
  output logic        at_limit,
  output logic        lo_dead);

  // waits from the design note "Ramp current settles slowly after a code change",
  // section "Waits for the calibration logic"; the benches take them from here
  localparam int POWER_UP_WAIT = 400;    // reference cycles (100 us) after the first LO edges
  localparam int CODE_WAIT = 32;         // reference cycles (8 us) after each code change
  localparam int WINDOW = 2048;          // reference cycles counted in one window
  // The LO starts within 5 us of enable, and a late start adds 10 us; 256 reference
  // cycles (64 us) is four times that sum before the LO is called dead.
  localparam int LO_TIMEOUT = 256;

  localparam logic [9:0] MIDDLE_CODE = 10'd512;

  // the waits load an 11-bit timer
  if (CODE_WAIT < 1 || CODE_WAIT > 2048 || POWER_UP_WAIT < 1 || POWER_UP_WAIT > 2048)
    $error("lo_cal: CODE_WAIT and POWER_UP_WAIT must lie in 1 to 2048");

  typedef enum logic [2:0] {
    IDLE,
    WAIT_LO,
    SETTLE,
    COUNT,
    DECIDE
  } state_t;

  typedef enum logic [1:0] {
    SEARCH,
    COUNT_LOWER,
    COUNT_UPPER
  } phase_t;

  // reset synchroniser
  logic reset_meta_n, reset_sync_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      reset_meta_n <= 1'b0;
      reset_sync_n <= 1'b0;
    end else begin
      reset_meta_n <= 1'b1;
      reset_sync_n <= reset_meta_n;
    end

  // gray counter on the lo clock
  // From reset the first step changes one bit only, so a release of rst_n close to an
  // LO edge leaves the counter at 000 or 001 and never at a wrong code.
  logic [2:0] lo_gray;
  logic [2:0] lo_gray_binary;
  logic [2:0] lo_gray_next;

  assign lo_gray_binary = {lo_gray[2], ^lo_gray[2:1], ^lo_gray};
  assign lo_gray_next = (lo_gray_binary + 3'd1) ^ ((lo_gray_binary + 3'd1) >> 1);

  always_ff @(posedge lo or negedge rst_n)
    if (!rst_n) lo_gray <= 3'd0;
    else lo_gray <= lo_gray_next;

  // gray counter into clk_ref
  logic [2:0] gray_meta, gray_sync;
  logic [2:0] lo_binary, lo_binary_last;
  logic [2:0] lo_edges;

  always_ff @(posedge clk_ref or negedge reset_sync_n)
    if (!reset_sync_n) begin
      gray_meta <= 3'd0;
      gray_sync <= 3'd0;
      lo_binary_last <= 3'd0;
    end else begin
      gray_meta <= lo_gray;
      gray_sync <= gray_meta;
      lo_binary_last <= lo_binary;
    end

  // at most 3.5 LO edges fall in one reference cycle, so the difference never wraps
  assign lo_binary = {gray_sync[2], ^gray_sync[2:1], ^gray_sync};
  assign lo_edges = lo_binary - lo_binary_last;

  // start edge
  // The synchroniser leaves reset as if start were high, so a start that is high when
  // reset ends has to fall and rise again before it starts a calibration.
  logic start_meta, start_sync, start_last;
  logic start_pulse;

  always_ff @(posedge clk_ref or negedge reset_sync_n)
    if (!reset_sync_n) begin
      start_meta <= 1'b1;
      start_sync <= 1'b1;
      start_last <= 1'b1;
    end else begin
      start_meta <= start;
      start_sync <= start_meta;
      start_last <= start_sync;
    end

  assign start_pulse = start_sync & ~start_last;

  // search
  state_t state;
  phase_t phase;
  logic [10:0] timer;
  logic [12:0] window_count;
  logic [12:0] last_count;
  logic [3:0] bit_index;
  logic [9:0] trial_bit;
  logic [12:0] lower_error, upper_error;
  logic window_high;
  logic lo_stopped;

  always_comb begin
    trial_bit = 10'd1 << bit_index;
    window_high = window_count > target;
    // in the last phase the window before counted c
    lower_error = (last_count > target) ? last_count - target : target - last_count;
    upper_error = window_high ? window_count - target : target - window_count;
    // In DECIDE, lo_edges holds the first reference cycle after the window. A running LO
    // gives an edge in every cycle, since it runs above 4 MHz, and no code runs at twice the
    // frequency of another, so neither test fires on it.
    lo_stopped = lo_edges == 3'd0 || {window_count, 1'b0} < {1'b0, last_count};
  end

  always_ff @(posedge clk_ref or negedge reset_sync_n)
    if (!reset_sync_n) begin
      state <= IDLE;
      phase <= SEARCH;
      timer <= 11'd0;
      window_count <= 13'd0;
      last_count <= 13'd0;
      bit_index <= 4'd9;
      code <= MIDDLE_CODE;
      busy <= 1'b0;
      done <= 1'b0;
      at_limit <= 1'b0;
      lo_dead <= 1'b0;
    end else if (start_pulse) begin
      state <= WAIT_LO;
      phase <= SEARCH;
      timer <= 11'(LO_TIMEOUT - 1);
      last_count <= 13'd0;
      bit_index <= 4'd9;
      code <= MIDDLE_CODE;
      busy <= 1'b1;
      done <= 1'b0;
      at_limit <= 1'b0;
      lo_dead <= 1'b0;
    end else begin
      case (state)
        IDLE: ;

        // wait for LO edges, then for the LO to settle after power-up
        WAIT_LO:
          if (lo_edges != 3'd0) begin
            state <= SETTLE;
            timer <= 11'(POWER_UP_WAIT - 1);
          end else if (timer == 11'd0) begin
            // a dead LO ends the calibration at the untrimmed middle code
            state <= IDLE;
            code <= MIDDLE_CODE;
            busy <= 1'b0;
            done <= 1'b1;
            lo_dead <= 1'b1;
          end else begin
            timer <= timer - 11'd1;
          end

        SETTLE:
          if (timer == 11'd0) begin
            state <= COUNT;
            timer <= 11'(WINDOW - 1);
            window_count <= 13'd0;
          end else begin
            timer <= timer - 11'd1;
          end

        COUNT: begin
          window_count <= window_count + 13'(lo_edges);
          if (timer == 11'd0) state <= DECIDE;
          else timer <= timer - 11'd1;
        end

        // an LO that stopped ends the calibration at the untrimmed middle code: no edge in
        // the cycle after the window, or less than half the count of the window before
        DECIDE:
          if (lo_stopped) begin
            state <= IDLE;
            code <= MIDDLE_CODE;
            busy <= 1'b0;
            done <= 1'b1;
            lo_dead <= 1'b1;
          end else begin
            state <= SETTLE;
            timer <= 11'(CODE_WAIT - 1);
            last_count <= window_count;
            case (phase)
              // keep the trial bit when the count is at or below target
              SEARCH:
                if (bit_index == 4'd0) begin
                  phase <= COUNT_LOWER;
                  if (window_high) code <= code & ~trial_bit;
                end else begin
                  bit_index <= bit_index - 4'd1;
                  code <= (window_high ? (code & ~trial_bit) : code) | (trial_bit >> 1);
                end

              // count c, then c + 1 where there is one
              COUNT_LOWER:
                if (code == 10'd1023) begin
                  state <= IDLE;
                  busy <= 1'b0;
                  done <= 1'b1;
                  at_limit <= 1'b1;
                end else begin
                  phase <= COUNT_UPPER;
                  code <= code + 10'd1;
                end

              // keep the nearer of c and c + 1, c on a tie
              default: begin
                state <= IDLE;
                busy <= 1'b0;
                done <= 1'b1;
                if (upper_error < lower_error) begin
                  at_limit <= code == 10'd1023;
                end else begin
                  code <= code - 10'd1;
                  at_limit <= code == 10'd1;
                end
              end
            endcase
          end

        default: state <= IDLE;
      endcase
    end

endmodule
