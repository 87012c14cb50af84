module petrel_rx #(
  parameter logic [15:0] TRAINING_WORD = 16'h0F35,
  parameter int FILL_EDGES = 9
) (
  input  logic        rst_n,

  input  logic        clk_1g5,
  input  logic [7:0]  q,
  output logic        div_rst,

  input  logic        clk,
  input  logic [2:0]  n,
  input  logic        dec,
  output logic [5:0]  trim_a,
  output logic [5:0]  trim_b,
  output logic        cal,
  output logic [5:0]  dly,
  output logic [5:0]  duty,
  output logic        chop,

  output logic [15:0] word,
  output logic        valid,

  input  logic [3:0]  address,
  input  logic        write,
  input  logic [15:0] wdata,
  output logic [15:0] rdata
);

  localparam logic [1:0] PRBS = 2'd1;
  localparam logic [1:0] IDLE = 2'd3;

  logic        phase;
  logic [23:0] history;
  logic [2:0]  alive_count;
  logic        stop_meta;
  logic        stop_sync;
  logic [30:0] raw;
  logic [30:0] raw_read;
  logic        stop;

  logic [1:0]  pattern;
  logic [1:0]  mode;
  logic        start;
  logic        load_trim;
  logic        load_delay;
  logic        load_slip;
  logic        clear_errors;
  logic        busy;
  logic        done;
  logic [2:0]  step;
  logic [5:0]  failures;
  logic [3:0]  slip;
  logic [4:0]  word_errors;
  logic        checked;
  logic [15:0] error_count;
  logic        stopped;
  logic        stopped_event;
  logic        restarted;
  logic [2:0]  n_held;
  logic        n_taken;
  logic        dec_meta;
  logic        dec_sync;

  // deserialiser on the divider's clock
  // Every second edge of clk_1g5 is a write edge. The slot takes the newest
  // demux word straight from q with the three before it, 31 bits that hold the
  // word at any slip, so that no register stage lies between q and the FIFO.
  // div_rst clears this side while the strobe is stopped.
  always_ff @(posedge clk_1g5 or posedge div_rst) begin
    if (div_rst) begin
      phase <= 1'b0;
      history <= '0;
      alive_count <= '0;
      stop_meta <= 1'b0;
      stop_sync <= 1'b0;
    end else begin
      phase <= ~phase;
      history <= {q, history[23:8]};
      alive_count <= alive_count + 3'd1;
      stop_meta <= stop;
      stop_sync <= stop_meta;
    end
  end

  assign raw = {q, history[23:1]};

  // retimer
  petrel_retimer #(.WIDTH(31), .FILL_EDGES(FILL_EDGES)) retimer (
    .rst_n(rst_n), .n(n), .wake(div_rst),
    .wclk(clk_1g5), .wtick(~phase), .wdata(raw), .wstop(stop_sync),
    .rclk(clk), .rdata(raw_read), .rvalid(valid)
  );

  // slip
  assign word = 16'(raw_read >> (4'd15 - slip));

  // idle detection and wake
  petrel_idle idle (
    .clk(clk), .rst_n(rst_n), .alive(alive_count[2]), .request(pattern == IDLE),
    .div_rst(div_rst), .stop(stop), .stopped(stopped_event), .restarted(restarted)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      stopped <= 1'b1;
    else if (stopped_event)
      stopped <= 1'b1;
    else if (restarted)
      stopped <= 1'b0;
  end

  // prbs check
  petrel_checker prbs_check (
    .clk(clk), .rst_n(rst_n), .word(word), .valid(valid), .errors(word_errors),
    .checked(checked)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      error_count <= '0;
    else if (clear_errors)
      error_count <= '0;
    else if (mode == PRBS && !busy && error_count <= 16'hFFFF - 16'd16)
      error_count <= error_count + 16'(word_errors);
  end

  // duty detector decision, asynchronous
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dec_meta <= 1'b0;
      dec_sync <= 1'b0;
    end else begin
      dec_meta <= dec;
      dec_sync <= dec_meta;
    end
  end

  // n as the retimer holds it
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      n_held <= 3'd0;
      n_taken <= 1'b0;
    end else if (!n_taken) begin
      n_held <= n;
      n_taken <= 1'b1;
    end
  end

  // trainer
  petrel_trainer #(.TRAINING_WORD(TRAINING_WORD)) trainer (
    .clk(clk), .rst_n(rst_n),
    .start(start), .load_trim(load_trim), .load_delay(load_delay), .load_slip(load_slip),
    .value(wdata),
    .word(word), .valid(valid), .errors(word_errors), .checked(checked), .dec(dec_sync),
    .stopped(stopped_event), .restarted(restarted),
    .trim_a(trim_a), .trim_b(trim_b), .dly(dly), .duty(duty), .slip(slip),
    .cal(cal), .chop(chop), .busy(busy), .done(done), .step(step), .failures(failures)
  );

  // registers
  petrel_regs regs (
    .clk(clk), .rst_n(rst_n), .tick(1'b1),
    .address(address), .write(write), .wdata(wdata), .rdata(rdata),
    .pattern(pattern), .mode(mode), .start(start), .load_trim(load_trim),
    .load_delay(load_delay), .load_slip(load_slip), .clear_errors(clear_errors),
    .busy(busy), .done(done), .step(step), .failures(failures),
    .trim_a(trim_a), .trim_b(trim_b), .dly(dly), .duty(duty), .slip(slip),
    .errors(error_count), .n(n_held), .ready(1'b0), .stopped(stopped)
  );

endmodule
