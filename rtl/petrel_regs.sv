module petrel_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        tick,
  input  logic [3:0]  address,
  input  logic        write,
  input  logic [15:0] wdata,
  output logic [15:0] rdata,

  output logic [1:0]  pattern,
  output logic [1:0]  mode,
  output logic        start,
  output logic        load_trim,
  output logic        load_delay,
  output logic        load_slip,
  output logic        clear_errors,

  input  logic        busy,
  input  logic        done,
  input  logic [2:0]  step,
  input  logic [5:0]  failures,
  input  logic [5:0]  trim_a,
  input  logic [5:0]  trim_b,
  input  logic [5:0]  dly,
  input  logic [5:0]  duty,
  input  logic [3:0]  slip,
  input  logic [15:0] errors,
  input  logic [2:0]  n,
  input  logic        ready,
  input  logic        stopped
);

  localparam logic [3:0] CONTROL = 4'd0;
  localparam logic [3:0] TRAIN = 4'd1;
  localparam logic [3:0] FAILURES = 4'd2;
  localparam logic [3:0] TRIM = 4'd3;
  localparam logic [3:0] DELAY = 4'd4;
  localparam logic [3:0] SLIP = 4'd5;
  localparam logic [3:0] ERRORS = 4'd6;
  localparam logic [3:0] STATUS = 4'd7;

  localparam logic [1:0] IDLE_PATTERN = 2'd3;

  logic strobe;

  assign strobe = tick && write;

  // pattern, and the idle request as its fourth value
  // mode keeps the last pattern other than idle, which the words up to the
  // flush frame still carry after an idle request.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pattern <= IDLE_PATTERN;
      mode <= 2'd0;
    end else if (strobe && address == CONTROL) begin
      pattern <= wdata[1:0];
      if (wdata[1:0] != IDLE_PATTERN)
        mode <= wdata[1:0];
    end
  end

  // write pulses, one enabled cycle long
  always_comb begin
    start = strobe && address == TRAIN && wdata[0];
    load_trim = strobe && address == TRIM;
    load_delay = strobe && address == DELAY;
    load_slip = strobe && address == SLIP;
    clear_errors = strobe && address == ERRORS;
  end

  // read
  always_comb begin
    case (address)
      CONTROL: rdata = {14'd0, pattern};
      TRAIN: rdata = {9'd0, step, 2'd0, done, busy};
      FAILURES: rdata = {10'd0, failures};
      TRIM: rdata = {2'd0, trim_b, 2'd0, trim_a};
      DELAY: rdata = {2'd0, duty, 2'd0, dly};
      SLIP: rdata = {12'd0, slip};
      ERRORS: rdata = errors;
      STATUS: rdata = {10'd0, stopped, ready, 1'b0, n};
      default: rdata = 16'd0;
    endcase
  end

endmodule
