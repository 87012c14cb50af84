`timescale 1ns / 1ps

module trainer_tb;

  localparam int MAPS = 4096;
  localparam int SWEEP_LIMIT = 2048;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [15:0] word;
  logic [4:0]  errors;
  logic [5:0]  trim_a, trim_b, dly, duty;
  logic [3:0]  slip;
  logic        cal, chop, busy, done;
  logic [2:0]  step;
  logic [5:0]  failures;

  logic [63:0] maps [MAPS];
  logic [63:0] passing;
  string       path;
  int          count;
  int          cycles;

  // short settle and measure keep the run small, the window logic does not see them
  petrel_trainer #(.SETTLE(2), .MEASURE(2), .SWEEP_LIMIT(SWEEP_LIMIT)) dut (
    .clk(clk), .rst_n(rst_n), .start(start), .load_trim(1'b0), .load_delay(1'b0),
    .load_slip(1'b0), .value(16'd0), .word(word), .valid(1'b1), .errors(errors), .checked(1'b1), .dec(1'b0),
    .stopped(1'b0), .restarted(1'b0), .trim_a(trim_a), .trim_b(trim_b), .dly(dly), .duty(duty),
    .slip(slip), .cal(cal), .chop(chop), .busy(busy), .done(done), .step(step),
    .failures(failures)
  );

  always #1 clk = !clk;

  // both trims end after one step, the sweep fails the codes the map clears
  assign word = trim_a == 6'd0 ? 16'hFFFF : 16'h0000;
  assign errors = step == 3'd2 && !passing[dly] ? 5'd1 : 5'd0;

  initial begin
    if (!$value$plusargs("maps=%s", path) || !$value$plusargs("count=%d", count)) begin
      $display("usage: +maps=FILE +count=N");
      $finish;
    end
    $readmemh(path, maps);
    for (int index = 0; index < count; index++) begin
      passing = maps[index];
      rst_n = 1'b0;
      repeat (2) @(posedge clk);
      rst_n = 1'b1;
      @(negedge clk);
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      cycles = 0;
      while (step != 3'd3 && cycles < 4 * SWEEP_LIMIT) begin
        @(negedge clk);
        cycles++;
      end
      $display("map %0d dly %0d deskew %0d step %0d", index, dly, failures[2], step);
    end
    $display("maps = %0d", count);
    $finish;
  end

endmodule
