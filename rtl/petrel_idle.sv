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
  localparam int HOLD_CYCLES = 16;

  logic                  alive_meta;
  logic                  alive_sync;
  logic                  alive_last;
  logic                  toggled;
  logic                  running;
  logic [COUNT_BITS-1:0] count;
  logic                  take;
  logic [3:0]            held;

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
  // The receiver runs the transmitter's frame plan on its local word count,
  // so it takes a request on exactly the word where the transmitter takes the
  // same request, and ignores it in a quiet or flush frame as the transmitter
  // does.
  petrel_frames plan (
    .clk(clk), .rst_n(rst_n), .enable(1'b1), .request(request),
    .position(), .kind(), .next_kind(), .take(take)
  );

  // stop for the write side
  // Held for two whole frames once begun, whatever the request does. The write
  // side halts at the first flush word, which it writes up to 8 word cycles
  // after the take, and a stop released before then lets it write the flush
  // frame.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stop <= 1'b0;
      held <= '0;
    end else if (take) begin
      stop <= 1'b1;
      held <= '0;
    end else if (stop) begin
      held <= held + 4'd1;
      if (held == 4'(HOLD_CYCLES - 1))
        stop <= 1'b0;
    end
  end

endmodule
