`timescale 1ps / 1fs

module retimer_tb;

  localparam real PERIOD = 4000.0 / 3.0;
  localparam real PATH = 1.6;
  localparam real HOLD_PATH = 1.15;
  localparam int FILL = 8;
  localparam int FRAME = 8;
  localparam int FIRST_WORDS = 64;
  localparam int SECOND_WORDS = 16;

  localparam int FIRST_DATA = FILL;
  localparam int FIRST_FLUSH = FIRST_DATA + FIRST_WORDS;
  localparam int FIRST_END = FIRST_FLUSH + FRAME;
  localparam int SECOND_START = FIRST_END + 2 * FRAME;
  localparam int SECOND_DATA = SECOND_START + FILL;
  localparam int SECOND_FLUSH = SECOND_DATA + SECOND_WORDS;
  localparam int SECOND_END = SECOND_FLUSH + FRAME;
  localparam int TX_CYCLES = SECOND_END + FRAME;
  localparam int RX_CYCLES = SECOND_END + 3 * FRAME;
  localparam int WAKE_EDGE = FIRST_END + FRAME - 2;
  localparam int MESSAGES = 4;

  // flop timing of the hold-side cases, in ps
  // The fastest clock-to-output (DFFHQNx1, RVT, FF) is paired with the longest hold and setup
  // (SS), which gives the widest hold window these cells can have. The read multiplexer is
  // taken as zero delay for the same reason.
  localparam real CLOCK_TO_OUTPUT = 32.0;
  localparam real FLOP_HOLD = 17.0;
  localparam real FLOP_SETUP = 56.0;

  localparam int IDLE = 0;
  localparam int FILLER = 1;
  localparam int DATA = 2;
  localparam int FLUSH = 3;

  logic        rst_n = 1'b1;
  logic [2:0]  n = 3'd5;
  logic        wake = 1'b0;
  logic        tclk = 1'b0;
  logic        wclk = 1'b0;
  logic        rclk = 1'b0;
  logic [15:0] wdata = 16'h0000;
  logic        wstop = 1'b0;
  logic [15:0] rdata_main, rdata_early;
  logic        rvalid_main, rvalid_early;

  bit  early = 1'b0;
  real path = PATH;
  real sweep_path = PATH;
  int  case_errors;
  int  messages;

  // flop timing, all zero unless a case sets it
  real clock_to_output = 0.0;
  real hold = 0.0;
  real setup = 0.0;
  real written_at [8];
  real read_at [8];

  // devices under test
  // The second copy raises its write enable one edge early, the fault of a
  // write counter that counts from the first strobe edge. The bench must see it.
  petrel_retimer #(.FILL_EDGES(FILL)) dut (
    .rst_n(rst_n), .n(n), .wake(wake),
    .wclk(wclk), .wtick(1'b1), .wdata(wdata), .wstop(wstop),
    .rclk(rclk), .rdata(rdata_main), .rvalid(rvalid_main)
  );

  petrel_retimer #(.FILL_EDGES(FILL - 1)) dut_early (
    .rst_n(rst_n), .n(n), .wake(wake),
    .wclk(wclk), .wtick(1'b1), .wdata(wdata), .wstop(wstop),
    .rclk(rclk), .rdata(rdata_early), .rvalid(rvalid_early)
  );

  wire [15:0] rdata = early ? rdata_early : rdata_main;
  wire        rvalid = early ? rvalid_early : rvalid_main;
  wire [15:0] slot0 = early ? dut_early.slot_data[0] : dut.slot_data[0];
  wire [2:0]  write_pointer = early ? dut_early.write_pointer : dut.write_pointer;
  wire        write_enable = early ? dut_early.write : dut.write;
  wire [2:0]  read_pointer = early ? dut_early.read_pointer : dut.read_pointer;

  // cycle enumeration
  // Every clock counts its rising edges from 0 after reset, and edge c of each
  // clock is edge c of the one mesochronous word clock as seen where it is
  // used. Transmitter edge c is at t0 + c*T and receiver edge c at
  // t0 + (c + s)*T, so a positive skew s is a late receiver clock. The write
  // clock is the transmitter clock delayed by d and runs only during a burst.
  // The word launched at transmitter edge c is at the write port for one cycle
  // from t0 + (c + d - 0.5)*T, is written at t0 + (c + d)*T, and must be
  // captured by the read register at receiver edge c + n, so a consumer
  // register sees it at receiver edge c + n + 1.

  // burst schedule
  function automatic int kind_of(input int c);
    if (c < FIRST_DATA) return FILLER;
    if (c < FIRST_FLUSH) return DATA;
    if (c < FIRST_END) return FLUSH;
    if (c < SECOND_START) return IDLE;
    if (c < SECOND_DATA) return FILLER;
    if (c < SECOND_FLUSH) return DATA;
    if (c < SECOND_END) return FLUSH;
    return IDLE;
  endfunction

  function automatic int word_index(input int c);
    if (c >= FIRST_DATA && c < FIRST_FLUSH) return c - FIRST_DATA;
    if (c >= SECOND_DATA && c < SECOND_FLUSH) return FIRST_WORDS + c - SECOND_DATA;
    return -1;
  endfunction

  function automatic logic [15:0] word_value(input int c);
    case (kind_of(c))
      DATA: return 16'hA000 | 16'(word_index(c));
      FILLER: return 16'hF000 | 16'(c);
      FLUSH: return 16'hE000 | 16'(c);
      default: return 16'h0000;
    endcase
  endfunction

  task automatic wait_until(input real t);
    if (t > $realtime)
      #(t - $realtime);
  endtask

  task automatic fail(input string text);
    case_errors++;
    if (messages < MESSAGES)
      $display("    %s", text);
    messages++;
  endtask

  // flop timing at the crossing
  // A slot's output changes clock_to_output after its write edge. The read register captures
  // an undefined value when that change falls within setup before or hold after its own edge.
  task automatic check_write(input int slot);
    written_at[slot] = $realtime;
    if (hold > 0.0 && $realtime + clock_to_output < read_at[slot] + hold)
      fail($sformatf("hold: slot %0d rewritten %.1f ps after its read", slot,
                     $realtime - read_at[slot]));
  endtask

  task automatic check_read(input int slot);
    read_at[slot] = $realtime;
    if (setup > 0.0 && written_at[slot] + clock_to_output > $realtime - setup)
      fail($sformatf("setup: slot %0d read %.1f ps after its write", slot,
                     $realtime - written_at[slot]));
  endtask

  // one case
  task automatic run_case(input int n_value, input int skew_eighths,
                          input real path_cycles, input bit early_enable,
                          output int errors);
    real t0;
    real skew;

    skew = skew_eighths / 8.0;
    path = path_cycles;
    early = early_enable;
    case_errors = 0;
    messages = 0;

    // reset with every clock stopped
    tclk = 1'b0;
    wclk = 1'b0;
    rclk = 1'b0;
    wake = 1'b0;
    wstop = 1'b0;
    wdata = 16'h0000;
    n = 3'(n_value);
    for (int i = 0; i < 8; i++) begin
      written_at[i] = -1.0e9;
      read_at[i] = -1.0e9;
    end
    #(PERIOD);
    rst_n = 1'b0;
    #(PERIOD);
    rst_n = 1'b1;
    t0 = $realtime + 3.0 * PERIOD;

    fork
      begin : transmitter
        // wstop marks the flush words at the write port, in place of the
        // idle controller that will drive it in the receiver
        for (int c = 0; c < TX_CYCLES; c++) begin
          wait_until(t0 + c * PERIOD);
          tclk = 1'b1;
          wdata <= #((path - 0.5) * PERIOD) word_value(c);
          wstop <= #((path - 0.5) * PERIOD) (kind_of(c) == FLUSH);
          wait_until(t0 + (c + 0.5) * PERIOD);
          tclk = 1'b0;
        end
      end

      begin : strobe
        for (int c = 0; c < SECOND_END; c++) begin
          if (kind_of(c) != IDLE) begin
            wait_until(t0 + (c + path) * PERIOD);
            if (write_enable)
              check_write(write_pointer);
            wclk = 1'b1;
            wait_until(t0 + (c + path + 0.5) * PERIOD);
            wclk = 1'b0;
            if (c == FIRST_DATA || c == SECOND_DATA) begin
              if (slot0 !== word_value(c) || write_pointer !== 3'd1)
                fail($sformatf("word %0d not stored in slot 0 (slot 0 holds %h, write pointer %0d)",
                               word_index(c), slot0, write_pointer));
            end
          end
        end
      end

      begin : receiver
        for (int m = 0; m < RX_CYCLES; m++) begin
          int r;
          int k;
          wait_until(t0 + (m + skew) * PERIOD);
          check_read(read_pointer);
          rclk = 1'b1;
          r = m - 1;
          k = word_index(r - n_value);
          if (m > 0) begin
            if (k >= 0 && (rvalid !== 1'b1 || rdata !== word_value(r - n_value)))
              fail($sformatf("read cycle %0d: word %0d expected, got %h valid %b",
                             r, k, rdata, rvalid));
            else if (k < 0 && rvalid !== 1'b0)
              fail($sformatf("read cycle %0d: no word expected, got %h valid %b",
                             r, rdata, rvalid));
          end

          // n must hold from reset, so a later change is ignored
          if (m == 3)
            n <= 3'd2;

          // wake while the write clock is stopped
          if (m == WAKE_EDGE)
            wake <= 1'b1;
          if (m == WAKE_EDGE + 2)
            wake <= 1'b0;

          wait_until(t0 + (m + skew + 0.5) * PERIOD);
          rclk = 1'b0;
        end
      end
    join

    errors = case_errors;
  endtask

  task automatic set_timing(input real output_delay, input real hold_time, input real setup_time);
    clock_to_output = output_delay;
    hold = hold_time;
    setup = setup_time;
  endtask

  task automatic expect_pass(input string name, input int n_value, input int skew_eighths,
                             input real path_cycles, inout int passed, inout int failed);
    int errors;

    run_case(n_value, skew_eighths, path_cycles, 1'b0, errors);
    if (errors == 0) begin
      passed++;
      $display("  %s (n = %0d, skew = %+0d/8, d = %.2f): passed", name, n_value, skew_eighths,
               path_cycles);
    end else begin
      failed++;
      $display("  miss: %s (n = %0d, skew = %+0d/8, d = %.2f) failed with %0d errors", name,
               n_value, skew_eighths, path_cycles, errors);
    end
  endtask

  task automatic expect_miss(input string name, input int n_value, input int skew_eighths,
                             input real path_cycles, input bit early_enable,
                             inout int passed, inout int failed);
    int errors;

    run_case(n_value, skew_eighths, path_cycles, early_enable, errors);
    if (errors > 0) begin
      passed++;
      $display("  %s (n = %0d, skew = %+0d/8, d = %.2f): detected, %0d errors", name,
               n_value, skew_eighths, path_cycles, errors);
    end else begin
      failed++;
      $display("  miss: %s (n = %0d, skew = %+0d/8, d = %.2f) not detected", name,
               n_value, skew_eighths, path_cycles);
    end
  endtask

  task automatic sweep(input real path_cycles, output int sweep_passed, output int sweep_failed);
    int errors;

    sweep_passed = 0;
    sweep_failed = 0;
    for (int n_value = 5; n_value <= 7; n_value++) begin
      for (int skew = -16; skew <= 16; skew++) begin
        run_case(n_value, skew, path_cycles, 1'b0, errors);
        if (errors == 0) begin
          sweep_passed++;
        end else begin
          sweep_failed++;
          $display("  miss: n = %0d, skew = %+0d/8 word cycle, %0d errors", n_value, skew, errors);
        end
      end
    end
  endtask

  // sweep
  initial begin
    int passed;
    int failed;
    int sweep_passed;
    int sweep_failed;

    passed = 0;
    failed = 0;

    if ($value$plusargs("d=%f", sweep_path))
      $display("path latency taken from the command line");
    $display("latency sweep, d = %.3f word cycles, %0d words per case", sweep_path,
             FIRST_WORDS + SECOND_WORDS);
    sweep(sweep_path, sweep_passed, sweep_failed);
    $display("latency sweep: %0d cases, %0d passed, %0d failed", sweep_passed + sweep_failed,
             sweep_passed, sweep_failed);
    passed += sweep_passed;
    failed += sweep_failed;

    // bench sensitivity
    // Each case below breaks the timing or the write enable on purpose and
    // passes only when the checks above report errors.
    $display("bench sensitivity");
    expect_miss("overwrite before read", 7, 16, 0.9, 1'b0, passed, failed);
    expect_miss("read before write", 5, -16, 3.1, 1'b0, passed, failed);
    expect_miss("write enable one edge early", 6, 0, PATH, 1'b1, passed, failed);

    // hold side at the shortest path latency
    // The flops above give a negative hold window (17 - 32 ps), so every case must pass. The two
    // hold times below put h at 0.141 and 0.164 word cycle, either side of the 0.15 word cycle
    // of margin that n = 7 and s = +2 leave at d = 1.15.
    set_timing(CLOCK_TO_OUTPUT, FLOP_HOLD, FLOP_SETUP);
    sweep(HOLD_PATH, sweep_passed, sweep_failed);
    $display("hold side, d = %.2f: %0d cases, %0d passed, %0d failed", HOLD_PATH,
             sweep_passed + sweep_failed, sweep_passed, sweep_failed);
    passed += sweep_passed;
    failed += sweep_failed;

    set_timing(CLOCK_TO_OUTPUT, 220.0, FLOP_SETUP);
    expect_pass("hold window 0.141 word cycle", 7, 16, HOLD_PATH, passed, failed);
    set_timing(CLOCK_TO_OUTPUT, 250.0, FLOP_SETUP);
    expect_miss("hold window 0.164 word cycle", 7, 16, HOLD_PATH, 1'b0, passed, failed);
    expect_pass("hold window 0.164 word cycle, one eighth earlier", 7, 15, HOLD_PATH, passed,
                failed);
    set_timing(0.0, 0.0, 0.0);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
