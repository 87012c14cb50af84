`timescale 1ps / 1fs

module reset_tb;

  localparam int OUTPUTS = 15;
  localparam int CYCLES = 400;

  logic        rst_n = 1'b1;
  logic        tx_clk = 1'b0;
  logic        rx_clk_1g5 = 1'b0;
  logic        clk = 1'b0;
  logic [15:0] tx_word = 16'h1234;
  logic [3:0]  address = 4'd0;
  logic [7:0]  q = 8'h00;
  logic        dec = 1'b0;

  logic        word_clk, ready, div_rst, cal, chop, valid;
  logic [15:0] tx_rdata, rx_rdata, word;
  logic [7:0]  d, s;
  logic [5:0]  trim_a, trim_b, dly, duty;

  logic [OUTPUTS-1:0] unknown = '0;
  int samples = 0;

  petrel_tx tx (
    .rst_n(rst_n), .clk(tx_clk), .word_clk(word_clk), .word(tx_word), .ready(ready),
    .address(address), .write(1'b0), .wdata(16'd0), .rdata(tx_rdata), .d(d), .s(s)
  );

  petrel_rx rx (
    .rst_n(rst_n), .clk_1g5(rx_clk_1g5), .q(q), .div_rst(div_rst),
    .clk(clk), .n(3'd6), .dec(dec),
    .trim_a(trim_a), .trim_b(trim_b), .cal(cal), .dly(dly), .duty(duty), .chop(chop),
    .word(word), .valid(valid),
    .address(address), .write(1'b0), .wdata(16'd0), .rdata(rx_rdata)
  );

  // one flag an output, set when any bit is unknown at a sample
  task automatic sample();
    logic [OUTPUTS-1:0] now;
    now = {(^word_clk) === 1'bx, (^ready) === 1'bx, (^tx_rdata) === 1'bx, (^d) === 1'bx,
           (^s) === 1'bx, (^div_rst) === 1'bx, (^trim_a) === 1'bx, (^trim_b) === 1'bx,
           (^cal) === 1'bx, (^dly) === 1'bx, (^duty) === 1'bx, (^chop) === 1'bx,
           (^word) === 1'bx, (^valid) === 1'bx, (^rx_rdata) === 1'bx};
    unknown |= now;
    samples++;
  endtask

  initial begin
    string names [OUTPUTS] = '{"word_clk", "ready", "tx rdata", "d", "s", "div_rst", "trim_a",
                               "trim_b", "cal", "dly", "duty", "chop", "word", "valid",
                               "rx rdata"};

    // reset with every clock stopped, every register address read
    #1000;
    rst_n = 1'b0;
    for (int i = 0; i < 16; i++) begin
      address = 4'(i);
      #100;
      sample();
    end
    #1000;
    rst_n = 1'b1;
    for (int i = 0; i < 16; i++) begin
      address = 4'(i);
      #100;
      sample();
    end

    // clocks running after reset, the receiver's strobe clock with q changing
    fork
      repeat (2 * CYCLES) begin
        #(1000.0 / 3.0) tx_clk = ~tx_clk;
      end
      repeat (2 * CYCLES) begin
        #(2000.0 / 3.0) clk = ~clk;
      end
      repeat (2 * CYCLES) begin
        #(1000.0 / 3.0 + 17.0) rx_clk_1g5 = ~rx_clk_1g5;
        if (rx_clk_1g5)
          q = q * 8'd37 + 8'd11;
        dec = ~dec;
      end
      repeat (CYCLES) begin
        #(1000.0 / 3.0);
        address = address + 4'd1;
        #1.0;
        sample();
      end
    join

    for (int i = 0; i < OUTPUTS; i++)
      if (unknown[OUTPUTS - 1 - i])
        $display("unknown output: %s", names[i]);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
