`timescale 1ps / 1fs

module logic_top;

  logic        rst_n = 1'b1;

  logic        tx_clk = 1'b0;
  logic [15:0] tx_word = 16'd0;
  logic [3:0]  tx_address = 4'd0;
  logic        tx_write = 1'b0;
  logic [15:0] tx_wdata = 16'd0;
  logic        word_clk;
  logic        ready;
  logic [15:0] tx_rdata;
  logic [7:0]  d;
  logic [7:0]  s;

  logic        rx_clk_1g5 = 1'b0;
  logic [7:0]  q = 8'd0;
  logic        clk = 1'b0;
  logic [2:0]  n = 3'd5;
  logic        dec = 1'b0;
  logic [3:0]  rx_address = 4'd0;
  logic        rx_write = 1'b0;
  logic [15:0] rx_wdata = 16'd0;
  logic        div_rst;
  logic [5:0]  trim_a;
  logic [5:0]  trim_b;
  logic        cal;
  logic [5:0]  dly;
  logic [5:0]  duty;
  logic        chop;
  logic [15:0] word;
  logic        valid;
  logic [15:0] rx_rdata;

  petrel_tx tx (
    .rst_n(rst_n), .clk(tx_clk), .word_clk(word_clk), .word(tx_word), .ready(ready),
    .address(tx_address), .write(tx_write), .wdata(tx_wdata), .rdata(tx_rdata),
    .d(d), .s(s)
  );

  petrel_rx rx (
    .rst_n(rst_n), .clk_1g5(rx_clk_1g5), .q(q), .div_rst(div_rst),
    .clk(clk), .n(n), .dec(dec),
    .trim_a(trim_a), .trim_b(trim_b), .cal(cal), .dly(dly), .duty(duty), .chop(chop),
    .word(word), .valid(valid),
    .address(rx_address), .write(rx_write), .wdata(rx_wdata), .rdata(rx_rdata)
  );

endmodule
