module petrel_frames (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       request,
  output logic [2:0] position,
  output logic [1:0] kind,
  output logic [1:0] next_kind,
  output logic       take
);

  localparam logic [1:0] QUIET = 2'd0;
  localparam logic [1:0] FILL = 2'd1;
  localparam logic [1:0] BURST = 2'd2;
  localparam logic [1:0] FLUSH = 2'd3;

  logic [1:0] quiet_frames;
  logic       taken;

  // idle request
  // Taken on the word at frame position 4 of a fill or burst frame, and the
  // flush frame follows at the next frame boundary.
  assign take = request && position == 3'd4 && (kind == FILL || kind == BURST);

  // next frame, decided at the last word of a frame
  always_comb begin
    next_kind = kind;
    if (position == 3'd7) begin
      case (kind)
        QUIET: next_kind = (!request && quiet_frames != 2'd0) ? FILL : QUIET;
        FILL, BURST: next_kind = taken ? FLUSH : BURST;
        default: next_kind = QUIET;
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      position <= 3'd0;
      kind <= QUIET;
      quiet_frames <= 2'd2;
      taken <= 1'b0;
    end else if (enable) begin
      position <= position + 3'd1;
      kind <= next_kind;
      if (take)
        taken <= 1'b1;
      else if (position == 3'd7)
        taken <= 1'b0;
      if (position == 3'd7) begin
        if (kind == FLUSH)
          quiet_frames <= 2'd0;
        else if (kind == QUIET && quiet_frames != 2'd2)
          quiet_frames <= quiet_frames + 2'd1;
      end
    end
  end

endmodule
