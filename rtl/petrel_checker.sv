module petrel_checker (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] word,
  input  logic        valid,
  output logic [4:0]  errors,
  output logic        checked
);

  logic [6:0]  history;
  logic        primed;
  logic [22:0] bits;
  logic [15:0] wrong;
  logic [1:0]  pairs [8];
  logic [2:0]  quads [4];
  logic [3:0]  octets [2];

  // self-synchronising prbs7 check, x^7 + x^6 + 1
  // After a gap the first seven bits have no history and are not checked.
  assign bits = {word, history};

  always_comb begin
    for (int i = 0; i < 16; i++)
      wrong[i] = valid && (bits[i + 7] ^ bits[i + 1] ^ bits[i]) && (primed || i >= 7);
  end

  // error count as a tree
  always_comb begin
    for (int i = 0; i < 8; i++)
      pairs[i] = 2'(wrong[2 * i]) + 2'(wrong[2 * i + 1]);
    for (int i = 0; i < 4; i++)
      quads[i] = 3'(pairs[2 * i]) + 3'(pairs[2 * i + 1]);
    for (int i = 0; i < 2; i++)
      octets[i] = 4'(quads[2 * i]) + 4'(quads[2 * i + 1]);
  end

  // registered, so the slip shifter and the count take one word cycle and the
  // counts that use errors the next; checked marks the word they belong to
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= 7'd0;
      primed <= 1'b0;
      errors <= 5'd0;
      checked <= 1'b0;
    end else begin
      primed <= valid;
      if (valid)
        history <= word[15:9];
      errors <= 5'(octets[0]) + 5'(octets[1]);
      checked <= valid;
    end
  end

endmodule
