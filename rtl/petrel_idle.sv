module petrel_idle #(
  parameter int QUIET_CYCLES = 5,
  parameter int CLEAR_CYCLES = 2
) (
  input  logic clk,
  input  logic rst_n,
  input  logic alive,
  input  logic request,
  output logic div_rst,
  output logic stop,
  output logic stopped,
  output logic restarted
);

  localparam int COUNT_BITS = $clog2(QUIET_CYCLES + CLEAR_CYCLES + 4);

  logic                  alive_meta;
  logic                  alive_sync;
  logic                  alive_last;
  logic                  toggled;
  logic                  running;
  logic [COUNT_BITS-1:0] count;
  logic [2:0]            position;

  // strobe activity
  // alive is a counter bit of the strobe clock domain that toggles every two
  // words while the strobe runs. It is cleared with the divider, so its first
  // cycles after a clear are ignored.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      alive_meta <= 1'b0;
      alive_sync <= 1'b0;
    end else begin
      alive_meta <= alive;
      alive_sync <= alive_meta;
    end
  end

  assign toggled = alive_sync != alive_last;

  // stop detection and clearing
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      alive_last <= 1'b0;
      running <= 1'b0;
      div_rst <= 1'b1;
      count <= '0;
      stopped <= 1'b0;
      restarted <= 1'b0;
    end else begin
      stopped <= 1'b0;
      restarted <= 1'b0;
      if (div_rst) begin
        alive_last <= alive_sync;
        if (count == COUNT_BITS'(CLEAR_CYCLES)) begin
          div_rst <= 1'b0;
          count <= '0;
        end else begin
          count <= count + 1'b1;
        end
      end else if (!running) begin
        alive_last <= alive_sync;
        if (count != COUNT_BITS'(3))
          count <= count + 1'b1;
        else if (toggled) begin
          running <= 1'b1;
          restarted <= 1'b1;
        end
      end else begin
        alive_last <= alive_sync;
        if (toggled)
          count <= '0;
        else if (count == COUNT_BITS'(QUIET_CYCLES - 1)) begin
          running <= 1'b0;
          div_rst <= 1'b1;
          stopped <= 1'b1;
          count <= '0;
        end else
          count <= count + 1'b1;
      end
    end
  end

  // idle request
  // Taken on the word at frame position 4 of the local count, like the
  // transmitter, and passed to the write side as stop. The write side halts at
  // the next frame boundary it writes, which is the first flush word for every
  // skew in the latency window.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      position <= 3'd0;
      stop <= 1'b0;
    end else begin
      position <= position + 3'd1;
      if (!request)
        stop <= 1'b0;
      else if (position == 3'd4)
        stop <= 1'b1;
    end
  end

endmodule
