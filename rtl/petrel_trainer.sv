module petrel_trainer #(
  parameter logic [15:0] TRAINING_WORD = 16'h0F35,
  parameter int SETTLE = 12,
  parameter int MEASURE = 8,
  parameter int DUTY_SETTLE = 16,
  parameter int TRIM_LIMIT = 1024,
  parameter int SWEEP_LIMIT = 2048,
  parameter int DUTY_LIMIT = 2048,
  parameter int WAKE_LIMIT = 4096,
  parameter int FRAME_LIMIT = 512
) (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        start,
  input  logic        load_trim,
  input  logic        load_delay,
  input  logic        load_slip,
  input  logic [15:0] value,

  input  logic [15:0] word,
  input  logic        valid,
  input  logic [4:0]  errors,
  input  logic        checked,
  input  logic        dec,
  input  logic        stopped,
  input  logic        restarted,

  output logic [5:0]  trim_a,
  output logic [5:0]  trim_b,
  output logic [5:0]  dly,
  output logic [5:0]  duty,
  output logic [3:0]  slip,
  output logic        cal,
  output logic        chop,
  output logic        busy,
  output logic        done,
  output logic [2:0]  step,
  output logic [5:0]  failures
);

  localparam logic [2:0] IDLE = 3'd0;
  localparam logic [2:0] TRIM = 3'd1;
  localparam logic [2:0] SWEEP = 3'd2;
  localparam logic [2:0] DUTY = 3'd3;
  localparam logic [2:0] RESWEEP = 3'd4;
  localparam logic [2:0] WAKE = 3'd5;
  localparam logic [2:0] FRAME = 3'd6;
  localparam logic [2:0] DONE = 3'd7;

  localparam int FAIL_TRIM_A = 0;
  localparam int FAIL_TRIM_B = 1;
  localparam int FAIL_DESKEW = 2;
  localparam int FAIL_DUTY = 3;
  localparam int FAIL_WAKE = 4;
  localparam int FAIL_FRAME = 5;

  localparam logic [5:0] TRIM_HIGH = 6'sd31;
  localparam logic [5:0] TRIM_LOW = -6'sd32;
  localparam logic [5:0] MIDDLE = 6'd32;

  logic [12:0] timer;
  logic [4:0]  wait_count;
  logic [3:0]  measure_count;
  logic        measuring;
  logic        first;
  logic        timed_out;

  logic        sign_a, sign_b;
  logic        done_a, done_b;
  logic        vote_a, vote_b;
  logic        held_a, held_b;
  logic        voted;
  logic [3:0]  ones_a, ones_b;

  logic [5:0]  dly_target;
  logic [5:0]  duty_target;
  logic [5:0]  dly_before;
  logic        code_failed;
  logic [5:0]  run_start;
  logic [6:0]  run_length;
  logic [6:0]  longest;
  logic [63:0] pass_map;
  logic [6:0]  scan_code;
  logic        scan_pass;
  logic        wide_enough;

  logic        sign_duty;
  logic [5:0]  duty_first;
  logic        first_down;
  logic [8:0]  threshold_sum;
  logic        vote_duty;
  logic        seen_stop;
  logic        matched;
  logic [6:0]  centre;
  logic [6:0]  average;
  logic [1:0]  phase;
  logic        duty_down;
  logic        duty_changed;
  logic        duty_at_end;

  localparam logic [1:0] WALK_IN = 2'd0;
  localparam logic [1:0] SCAN = 2'd1;
  localparam logic [1:0] CHOOSE = 2'd2;
  localparam logic [1:0] WALK_OUT = 2'd3;

  // slicer votes
  // With slip 0, slicer a's bits sit at the even positions of a word.
  always_comb begin
    ones_a = '0;
    ones_b = '0;
    for (int i = 0; i < 8; i++) begin
      ones_a = ones_a + 4'(word[2 * i]);
      ones_b = ones_b + 4'(word[2 * i + 1]);
    end
  end

  assign vote_a = ones_a > 4'd4;
  assign vote_b = ones_b > 4'd4;

  // votes are registered, so the slip shifter and the count take a word cycle
  // of their own; voted marks a vote from a word taken after the settle wait
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      held_a <= 1'b0;
      held_b <= 1'b0;
      voted <= 1'b0;
    end else begin
      held_a <= vote_a;
      held_b <= vote_b;
      voted <= valid && step == TRIM && wait_count == 5'(SETTLE);
    end
  end

  assign vote_duty = dec ^ chop;
  assign centre = {1'b0, run_start} + ((run_length - 7'd1) >> 1);
  assign scan_pass = !scan_code[6] && pass_map[0];
  assign wide_enough = {run_length, 2'b00} >= {2'b00, longest} + {1'b0, longest, 1'b0};
  // each search ends one code past its sign change, so its threshold lies
  // half a code back: 2c - 1 walking up, 2c + 1 walking down
  assign threshold_sum = {2'b0, duty_first, 1'b0} + (first_down ? 9'd1 : -9'd1)
                       + {2'b0, duty, 1'b0} + (sign_duty ? 9'd1 : -9'd1) + 9'd2;
  assign average = threshold_sum[8:2] > 7'd63 ? 7'd63 : threshold_sum[8:2];

  // a high vote means a spacing above half a period, which a lower code reduces
  assign duty_down = first ? vote_duty : sign_duty;
  assign duty_changed = !first && vote_duty != sign_duty;
  assign duty_at_end = duty_down ? duty == '0 : duty == 6'd63;

  always_comb begin
    case (step)
      TRIM: timed_out = timer == 13'(TRIM_LIMIT);
      SWEEP, RESWEEP: timed_out = timer == 13'(SWEEP_LIMIT);
      DUTY: timed_out = timer == 13'(DUTY_LIMIT);
      WAKE: timed_out = timer == 13'(WAKE_LIMIT);
      FRAME: timed_out = timer == 13'(FRAME_LIMIT);
      default: timed_out = 1'b0;
    endcase
  end

  task automatic begin_resweep();
    step <= RESWEEP;
    timer <= '0;
    dly_before <= dly;
    dly_target <= '0;
    phase <= WALK_IN;
  endtask

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step <= IDLE;
      trim_a <= '0;
      trim_b <= '0;
      dly <= MIDDLE;
      duty <= MIDDLE;
      dly_target <= MIDDLE;
      duty_target <= MIDDLE;
      slip <= '0;
      cal <= 1'b0;
      chop <= 1'b0;
      failures <= '0;
      timer <= '0;
      wait_count <= '0;
      measure_count <= '0;
      measuring <= 1'b0;
      first <= 1'b1;
      sign_a <= 1'b0;
      sign_b <= 1'b0;
      done_a <= 1'b0;
      done_b <= 1'b0;
      dly_before <= MIDDLE;
      phase <= WALK_IN;
      code_failed <= 1'b0;
      run_start <= '0;
      run_length <= '0;
      longest <= '0;
      pass_map <= '0;
      scan_code <= '0;
      sign_duty <= 1'b0;
      duty_first <= MIDDLE;
      first_down <= 1'b0;
      seen_stop <= 1'b0;
      matched <= 1'b0;
    end else begin
      // codes walk to their targets one step a word
      if (dly != dly_target)
        dly <= dly_target > dly ? dly + 6'd1 : dly - 6'd1;
      if (duty != duty_target)
        duty <= duty_target > duty ? duty + 6'd1 : duty - 6'd1;

      if (step != IDLE && step != DONE)
        timer <= timer + 13'd1;

      case (step)
        IDLE, DONE: begin
          if (start) begin
            step <= TRIM;
            failures <= '0;
            timer <= '0;
            wait_count <= '0;
            first <= 1'b1;
            done_a <= 1'b0;
            done_b <= 1'b0;
            cal <= 1'b1;
            chop <= 1'b0;
            slip <= '0;
          end
        end

        // offset trim, sign-change search of both slicers at once
        TRIM: begin
          if (timed_out) begin
            failures[FAIL_TRIM_A] <= failures[FAIL_TRIM_A] | !done_a;
            failures[FAIL_TRIM_B] <= failures[FAIL_TRIM_B] | !done_b;
            done_a <= 1'b1;
            done_b <= 1'b1;
          end else if (done_a && done_b) begin
            step <= SWEEP;
            cal <= 1'b0;
            timer <= '0;
            dly_before <= dly;
            dly_target <= '0;
            phase <= WALK_IN;
            wait_count <= '0;
          end else if (wait_count != 5'(SETTLE)) begin
            wait_count <= wait_count + 5'd1;
          end else if (voted) begin
            wait_count <= '0;
            first <= 1'b0;
            if (!done_a) begin
              if (first)
                sign_a <= held_a;
              if (!first && held_a != sign_a)
                done_a <= 1'b1;
              else if ((first ? held_a : sign_a) ? trim_a == TRIM_HIGH : trim_a == TRIM_LOW) begin
                done_a <= 1'b1;
                failures[FAIL_TRIM_A] <= 1'b1;
              end else
                trim_a <= (first ? held_a : sign_a) ? trim_a + 6'd1 : trim_a - 6'd1;
            end
            if (!done_b) begin
              if (first)
                sign_b <= held_b;
              if (!first && held_b != sign_b)
                done_b <= 1'b1;
              else if ((first ? held_b : sign_b) ? trim_b == TRIM_HIGH : trim_b == TRIM_LOW) begin
                done_b <= 1'b1;
                failures[FAIL_TRIM_B] <= 1'b1;
              end else
                trim_b <= (first ? held_b : sign_b) ? trim_b + 6'd1 : trim_b - 6'd1;
            end
          end
        end

        // delay sweep from code 0 to 63
        SWEEP, RESWEEP: begin
          if (timed_out) begin
            failures[FAIL_DESKEW] <= 1'b1;
            dly_target <= dly_before;
            phase <= WALK_OUT;
          end else begin
            case (phase)
              WALK_IN: begin
                if (dly == '0) begin
                  phase <= SCAN;
                  wait_count <= '0;
                  measuring <= 1'b0;
                  run_length <= '0;
                  longest <= '0;
                end
              end

              SCAN: begin
                if (dly != dly_target) begin
                  wait_count <= '0;
                end else if (!measuring) begin
                  if (wait_count != 5'(SETTLE))
                    wait_count <= wait_count + 5'd1;
                  else begin
                    measuring <= 1'b1;
                    measure_count <= '0;
                    code_failed <= 1'b0;
                  end
                end else if (checked) begin
                  if (errors != '0)
                    code_failed <= 1'b1;
                  measure_count <= measure_count + 4'd1;
                  if (measure_count == 4'(MEASURE - 1)) begin
                    measuring <= 1'b0;
                    wait_count <= '0;
                    pass_map <= {!code_failed && errors == '0, pass_map[63:1]};
                    if (!code_failed && errors == '0) begin
                      if (run_length == '0)
                        run_start <= dly;
                      run_length <= run_length + 7'd1;
                    end else begin
                      if (run_length != '0 && run_start != '0 && run_length > longest)
                        longest <= run_length;
                      run_length <= '0;
                    end
                    if (dly != 6'd63)
                      dly_target <= dly + 6'd1;
                    else begin
                      phase <= CHOOSE;
                      run_length <= '0;
                      scan_code <= '0;
                    end
                  end
                end
              end

              // second pass over the map, a code a cycle
              // The sweep shifts each code's result in from the top, so code 0 leaves
              // first. The first interior run with 4 length >= 3 longest is taken, and a
              // run still open at code 64 touches code 63.
              CHOOSE: begin
                scan_code <= scan_code + 7'd1;
                pass_map <= pass_map >> 1;
                if (scan_pass) begin
                  if (run_length == '0)
                    run_start <= scan_code[5:0];
                  run_length <= run_length + 7'd1;
                end else begin
                  run_length <= '0;
                  if (!scan_code[6] && run_length != '0 && run_start != '0 && wide_enough) begin
                    phase <= WALK_OUT;
                    dly_target <= centre[5:0];
                  end else if (scan_code[6]) begin
                    phase <= WALK_OUT;
                    failures[FAIL_DESKEW] <= 1'b1;
                    dly_target <= dly_before;
                  end
                end
              end

              default: begin
                if (dly == dly_target) begin
                  timer <= '0;
                  wait_count <= '0;
                  first <= 1'b1;
                  chop <= 1'b0;
                  seen_stop <= 1'b0;
                  step <= step == SWEEP ? DUTY : WAKE;
                end
              end
            endcase
          end
        end

        // duty trim, sign-change search with chop low and then high
        DUTY: begin
          if (timed_out) begin
            failures[FAIL_DUTY] <= 1'b1;
            chop <= 1'b0;
            begin_resweep();
          end else if (duty != duty_target) begin
            wait_count <= '0;
          end else if (wait_count != 5'(DUTY_SETTLE)) begin
            wait_count <= wait_count + 5'd1;
          end else begin
            wait_count <= '0;
            first <= 1'b0;
            if (first)
              sign_duty <= vote_duty;
            if (duty_changed || duty_at_end) begin
              if (!duty_changed)
                failures[FAIL_DUTY] <= 1'b1;
              if (!chop) begin
                chop <= 1'b1;
                first <= 1'b1;
                duty_first <= duty;
                first_down <= sign_duty;
              end else begin
                chop <= 1'b0;
                duty_target <= average[5:0];
                begin_resweep();
              end
            end else
              duty_target <= duty_down ? duty - 6'd1 : duty + 6'd1;
          end
        end

        // the system stops the strobe for two frames and restarts it
        WAKE: begin
          if (stopped)
            seen_stop <= 1'b1;
          if (timed_out || (seen_stop && restarted)) begin
            if (timed_out)
              failures[FAIL_WAKE] <= 1'b1;
            step <= FRAME;
            timer <= '0;
            wait_count <= '0;
            slip <= '0;
            matched <= 1'b0;
          end
        end

        // word framing by bit slip
        FRAME: begin
          if (timed_out) begin
            failures[FAIL_FRAME] <= 1'b1;
            step <= DONE;
          end else if (valid) begin
            if (wait_count != 5'd2) begin
              wait_count <= wait_count + 5'd1;
            end else if (word == TRAINING_WORD) begin
              matched <= 1'b1;
              if (matched)
                step <= DONE;
            end else begin
              matched <= 1'b0;
              wait_count <= '0;
              if (slip == 4'd15) begin
                failures[FAIL_FRAME] <= 1'b1;
                step <= DONE;
              end else
                slip <= slip + 4'd1;
            end
          end
        end

        default: step <= IDLE;
      endcase

      // overrides from the registers
      // A delay override sets the targets only, and the codes walk there one
      // step a word cycle, because a jump of many codes down drops strobe
      // pulses and moves the divider's phase until the next wake.
      if (load_trim) begin
        trim_a <= value[5:0];
        trim_b <= value[13:8];
      end
      if (load_delay) begin
        dly_target <= value[5:0];
        duty_target <= value[13:8];
      end
      if (load_slip)
        slip <= value[3:0];
    end
  end

  assign busy = step != IDLE && step != DONE;
  assign done = step == DONE;

endmodule
