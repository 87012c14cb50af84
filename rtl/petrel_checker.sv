module petrel_checker (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] word,
  input  logic        valid,
  output logic [4:0]  errors
);

  logic [6:0]  history;
  logic        primed;
  logic [22:0] bits;
  logic [15:0] wrong;

  // self-synchronising prbs7 check, x^7 + x^6 + 1
  // After a gap the first seven bits have no history and are not checked.
  assign bits = {word, history};

  always_comb begin
    errors = 5'd0;
    for (int i = 0; i < 16; i++) begin
      wrong[i] = bits[i + 7] ^ bits[i + 1] ^ bits[i];
      if (valid && wrong[i] && (primed || i >= 7))
        errors = errors + 5'd1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= 7'd0;
      primed <= 1'b0;
    end else begin
      primed <= valid;
      if (valid)
        history <= word[15:9];
    end
  end

endmodule
