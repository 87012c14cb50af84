module petrel_tx #(
  parameter logic [15:0] TRAINING_WORD = 16'h0F35
) (
  input  logic        rst_n,
  input  logic        clk,
  output logic        word_clk,

  input  logic [15:0] word,
  output logic        ready,

  input  logic [3:0]  address,
  input  logic        write,
  input  logic [15:0] wdata,
  output logic [15:0] rdata,

  output logic [7:0]  d,
  output logic [7:0]  s
);

  localparam logic [1:0] DATA = 2'd0;
  localparam logic [1:0] PRBS = 2'd1;
  localparam logic [1:0] TRAINING = 2'd2;
  localparam logic [1:0] IDLE = 2'd3;

  localparam logic [1:0] QUIET = 2'd0;
  localparam logic [1:0] FILL = 2'd1;
  localparam logic [1:0] BURST = 2'd2;
  localparam logic [1:0] FLUSH = 2'd3;

  localparam logic [7:0] STROBE = 8'b0101_0101;
  localparam logic [7:0] STROBE_FIRST = 8'b0100_0000;
  localparam logic [7:0] STROBE_LAST = 8'b0001_0101;

  logic        half;
  logic        word_edge;
  logic [1:0]  pattern;
  logic [1:0]  mode;
  logic [2:0]  position;
  logic [1:0]  kind;
  logic [1:0]  next_kind;
  logic        request;
  logic        sending;
  logic [15:0] source;
  logic [7:0]  high;
  logic [7:0]  strobe_high;
  logic [7:0]  strobe_next;
  logic [6:0]  prbs_state;
  logic [15:0] prbs_bits;
  logic [6:0]  prbs_next;
  logic        taking;
  logic [15:0] register_data;

  // word clock
  // The word clock rises on the clk edges that take a word, so every
  // word-rate register below is a clk register enabled on those edges.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      half <= 1'b0;
    else
      half <= ~half;
  end

  assign word_edge = ~half;
  assign word_clk = half;

  // registers
  petrel_regs regs (
    .clk(clk), .rst_n(rst_n), .tick(word_edge),
    .address(address), .write(write), .wdata(wdata), .rdata(register_data),
    .pattern(pattern), .mode(mode), .start(), .load_trim(), .load_delay(), .load_slip(),
    .clear_errors(),
    .busy(1'b0), .done(1'b0), .step(3'd0), .failures(6'd0),
    .trim_a(6'd0), .trim_b(6'd0), .dly(6'd0), .duty(6'd0), .slip(4'd0),
    .errors(16'd0), .n(3'd0), .ready(taking), .stopped(kind == QUIET)
  );

  assign request = pattern == IDLE;

  // prbs7, x^7 + x^6 + 1, sixteen bits a word
  always_comb begin
    prbs_next = prbs_state;
    for (int i = 0; i < 16; i++) begin
      prbs_bits[i] = prbs_next[6] ^ prbs_next[5];
      prbs_next = {prbs_next[5:0], prbs_bits[i]};
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      prbs_state <= 7'h7F;
    else if (word_edge && sending && mode == PRBS)
      prbs_state <= prbs_next;
  end

  // word source
  assign sending = kind == BURST;
  assign taking = sending && mode == DATA;

  // system outputs
  // word_clk reaches the system through the divide register, later than clk reaches
  // the registers here, so an output that changed on a word edge would race the
  // system's capture at that edge. These change on the edges between words instead,
  // and the system reads them at the next rising edge of word_clk.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ready <= 1'b0;
      rdata <= 16'd0;
    end else if (!word_edge) begin
      ready <= taking;
      rdata <= register_data;
    end
  end

  always_comb begin
    case (mode)
      DATA: source = word;
      PRBS: source = prbs_bits;
      TRAINING: source = TRAINING_WORD;
      default: source = 16'd0;
    endcase
    if (!sending)
      source = 16'd0;
  end

  // frame plan
  // The receiver runs the same plan on its local word count and takes the
  // same request on the same enumerated word, so both ends agree on the last
  // frame.
  petrel_frames plan (
    .clk(clk), .rst_n(rst_n), .enable(word_edge), .request(request),
    .position(position), .kind(kind), .next_kind(next_kind), .take()
  );

  // strobe two bits ahead of the data
  // A burst of strobe starts two bits before the fill frame and ends two bits
  // before the end of the flush frame. The receiver's write tick, counted in
  // strobe edges, then comes two UI sooner after each word. This holds while
  // the trained delay makes each strobe edge sample a bit at least two places
  // after its own.
  always_comb begin
    strobe_next = kind == QUIET ? 8'd0 : STROBE;
    if (position == 3'd7 && kind == QUIET && next_kind == FILL)
      strobe_next = STROBE_FIRST;
    else if (position == 3'd7 && kind == FLUSH)
      strobe_next = STROBE_LAST;
  end

  // serialiser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      d <= 8'd0;
      s <= 8'd0;
      high <= 8'd0;
      strobe_high <= 8'd0;
    end else if (word_edge) begin
      d <= source[7:0];
      high <= source[15:8];
      s <= kind == QUIET ? 8'd0 : STROBE;
      strobe_high <= strobe_next;
    end else begin
      d <= high;
      s <= strobe_high;
    end
  end

endmodule
