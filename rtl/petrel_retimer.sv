module petrel_retimer #(
  parameter int WIDTH = 16,
  parameter int FILL_EDGES = 8
) (
  input  logic             rst_n,
  input  logic [2:0]       n,
  input  logic             wake,
  input  logic             wclk,
  input  logic             wtick,
  input  logic [WIDTH-1:0] wdata,
  input  logic             wstop,
  input  logic             rclk,
  output logic [WIDTH-1:0] rdata,
  output logic             rvalid
);

  localparam int DEPTH = 8;
  localparam int LEAD_BITS = FILL_EDGES > 0 ? $clog2(FILL_EDGES + 1) : 1;

  logic [WIDTH-1:0]     slot_data [DEPTH];
  logic [DEPTH-1:0]     slot_flag;
  logic [DEPTH-1:0]     seen_flag;
  logic [2:0]           write_pointer;
  logic [LEAD_BITS-1:0] lead;
  logic                 stopped;
  logic                 write;
  logic                 halt;
  logic                 write_clear_n;
  logic [2:0]           frame;
  logic [2:0]           n_held;
  logic                 started;
  logic [2:0]           read_pointer;

  // write side
  // Wake clears the write side asynchronously because its clock is stopped
  // during idle. It must come from a flop and end before the next strobe edge.
  // wclk edges with wtick low are not write edges, so that a faster clock can
  // serve as wclk. wstop halts writing only on a frame boundary.
  assign write_clear_n = rst_n & ~wake;
  assign halt = wstop && write_pointer == 3'd0;
  assign write = wtick && (lead == LEAD_BITS'(FILL_EDGES)) && !stopped && !halt;

  always_ff @(posedge wclk or negedge write_clear_n) begin
    if (!write_clear_n) begin
      lead <= '0;
      stopped <= 1'b0;
      write_pointer <= 3'd0;
    end else if (wtick) begin
      if (lead != LEAD_BITS'(FILL_EDGES))
        lead <= lead + 1'b1;
      else if (halt)
        stopped <= 1'b1;
      if (write)
        write_pointer <= write_pointer + 3'd1;
    end
  end

  // slots
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < DEPTH; i++)
        slot_data[i] <= '0;
      slot_flag <= '0;
    end else if (write) begin
      slot_data[write_pointer] <= wdata;
      slot_flag[write_pointer] <= ~slot_flag[write_pointer];
    end
  end

  // read side
  // The read pointer is the local frame count minus n, which is -n mod 8 at
  // reset and needs no reload at wake because the local clock never stops.
  // n is taken at the first read-clock edge after reset and held from then on.
  assign read_pointer = frame - (started ? n_held : n);

  always_ff @(posedge rclk or negedge rst_n) begin
    if (!rst_n) begin
      frame <= 3'd0;
      started <= 1'b0;
      n_held <= 3'd0;
      seen_flag <= '0;
      rdata <= '0;
      rvalid <= 1'b0;
    end else begin
      frame <= frame + 3'd1;
      if (!started) begin
        started <= 1'b1;
        n_held <= n;
      end
      rdata <= slot_data[read_pointer];
      rvalid <= slot_flag[read_pointer] != seen_flag[read_pointer];
      seen_flag[read_pointer] <= slot_flag[read_pointer];
    end
  end

endmodule
