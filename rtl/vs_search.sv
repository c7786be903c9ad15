// Power-up search of reach and trim against the eye monitor.
module vs_search #(
  parameter int SAMPLES = 1024,  // samples a count, even
  parameter int HOLD = 1024      // cycles from a setting change to its first count
) (
  input  logic       clk,
  input  logic       pd,
  input  logic       cal,
  input  logic       hit,
  input  logic [3:0] trim_pin,
  input  logic [1:0] reach_pin,
  output logic [3:0] trim,
  output logic [1:0] reach,
  output logic       en,
  output logic [7:0] th,
  output logic       range,
  output logic       sign,
  output logic [1:0] dither,
  output logic       done
);

  localparam int SAMPLE_BITS = $clog2(SAMPLES);
  localparam int COUNT_BITS = $clog2(SAMPLES + 1);
  localparam int HOLD_BITS = $clog2(HOLD + 1);

  localparam logic [SAMPLE_BITS-1:0] SAMPLE_LAST = SAMPLE_BITS'(SAMPLES - 1);
  localparam logic [HOLD_BITS-1:0] HOLD_LAST = HOLD_BITS'(HOLD - 1);
  localparam logic [COUNT_BITS-1:0] PEAK_HITS = COUNT_BITS'(4);
  // 35% of the samples, rounded up, so that count >= P30_HITS is 20 * count >= 7 * SAMPLES
  localparam logic [COUNT_BITS-1:0] P30_HITS = COUNT_BITS'((7 * SAMPLES + 19) / 20);
  localparam logic [7:0] FINE_BELOW = 8'd120;
  localparam logic [7:0] FULL_SCALE = 8'd255;

  typedef enum logic [2:0] {
    HOLDING,
    ISSUE,
    DRAIN,
    DECIDE,
    SCORE,
    NEXT,
    FINISHED
  } state_t;

  typedef enum logic [1:0] {
    PEAK_COARSE,  // 320 mV range
    PEAK_FINE,    // 160 mV range
    P30
  } step_t;

  // Lower is better.
  typedef enum logic [1:0] {
    VALID,
    EMPTY,
    OVERLOADED,
    NONE
  } grade_t;

  // RESET SYNCHRONIZER
  logic clear;
  logic ready;
  logic [1:0] release_sync;

  assign clear = pd | ~cal;

  always_ff @(posedge clk or posedge clear) begin
    if (clear) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};
  end

  assign ready = release_sync[1];

  // SEARCH STATE
  state_t state;
  step_t step;
  logic codes_phase;                   // the sixteen codes at the chosen reach
  logic [HOLD_BITS-1:0] hold_count;
  logic [SAMPLE_BITS-1:0] sample;
  logic drained;
  logic [COUNT_BITS-1:0] count;
  logic issued;
  logic counted;
  logic counted_sign;
  logic [7:0] th_q;
  logic [7:0] probe;                   // the trial bit of the binary search
  logic range_q;
  logic sign_q;
  logic [7:0] peak;
  logic [7:0] p30;
  logic [1:0] test_reach;
  logic [3:0] test_trim;
  grade_t best_grade;
  logic [7:0] best_peak;
  logic [7:0] best_p30;
  logic [1:0] best_reach;
  logic [3:0] best_trim;
  logic [15:0] lfsr;

  // DECISION ON ONE COUNT
  logic pass;
  logic [7:0] found;

  assign pass = count >= ((step == P30) ? P30_HITS : PEAK_HITS);
  assign found = pass ? th_q : th_q & ~probe;

  // SCORE AGAINST THE BEST
  grade_t grade;
  logic [15:0] new_product;
  logic [15:0] best_product;
  logic [3:0] test_distance;
  logic [3:0] best_distance;
  logic better;

  always_comb begin
    if (range_q && peak == FULL_SCALE) grade = OVERLOADED;
    else if (peak == 8'd0) grade = EMPTY;
    else grade = VALID;
  end

  // p30 / peak against best_p30 / best_peak
  assign new_product = {8'd0, p30} * {8'd0, best_peak};
  assign best_product = {8'd0, best_p30} * {8'd0, peak};

  assign test_distance = test_trim[3] ? test_trim - 4'd8 : 4'd8 - test_trim;
  assign best_distance = best_trim[3] ? best_trim - 4'd8 : 4'd8 - best_trim;

  // Ties keep the lower reach, then the code nearer 8, then the lower code.
  always_comb begin
    if (grade != best_grade) better = grade < best_grade;
    else if (new_product != best_product) better = new_product > best_product;
    else if (test_reach != best_reach) better = test_reach < best_reach;
    else if (test_distance != best_distance) better = test_distance < best_distance;
    else better = test_trim < best_trim;
  end

  // SEQUENCER
  // The monitor registers th, range and sign at edge k, its comparator samples the data with
  // them at edge k+1, and hit is read at edge k+2. Each read is therefore paired with the
  // sign driven two edges before it (issued, then counted). A new threshold is driven one
  // edge ahead of its first sample and each count drains two edges after its last, so the
  // two decisions read at and just after a threshold change, which belong to the old one,
  // are never counted.
  always_ff @(posedge clk or negedge ready) begin
    if (!ready) begin
      state <= HOLDING;
      step <= PEAK_COARSE;
      codes_phase <= 1'b0;
      hold_count <= '0;
      sample <= '0;
      drained <= 1'b0;
      count <= '0;
      issued <= 1'b0;
      counted <= 1'b0;
      counted_sign <= 1'b0;
      th_q <= 8'd0;
      probe <= 8'd0;
      range_q <= 1'b0;
      sign_q <= 1'b0;
      peak <= 8'd0;
      p30 <= 8'd0;
      test_reach <= 2'd0;
      test_trim <= 4'd8;
      best_grade <= NONE;
      best_peak <= 8'd0;
      best_p30 <= 8'd0;
      best_reach <= 2'd0;
      best_trim <= 4'd8;
      lfsr <= 16'hACE1;
      done <= 1'b0;
    end else begin
      lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};

      // decision pipeline
      issued <= 1'b0;
      counted <= issued;
      counted_sign <= sign_q;
      if (counted && (hit ^ counted_sign)) count <= count + COUNT_BITS'(1);

      case (state)
        HOLDING: begin
          hold_count <= hold_count + HOLD_BITS'(1);
          if (hold_count == HOLD_LAST) begin
            step <= PEAK_COARSE;
            range_q <= 1'b1;
            th_q <= 8'h80;
            probe <= 8'h80;
            count <= '0;
            state <= ISSUE;
          end
        end

        ISSUE: begin
          issued <= 1'b1;
          sign_q <= sample[0];
          sample <= sample + SAMPLE_BITS'(1);
          if (sample == SAMPLE_LAST) begin
            drained <= 1'b0;
            state <= DRAIN;
          end
        end

        DRAIN: begin
          drained <= 1'b1;
          if (drained) state <= DECIDE;
        end

        DECIDE: begin
          sample <= '0;
          count <= '0;
          if (!probe[0]) begin
            th_q <= found | (probe >> 1);
            probe <= probe >> 1;
            state <= ISSUE;
          end else if (step == P30) begin
            p30 <= found;
            state <= SCORE;
          end else begin
            peak <= found;
            th_q <= 8'h80;
            probe <= 8'h80;
            state <= ISSUE;
            if (step == PEAK_COARSE && found < FINE_BELOW) begin
              step <= PEAK_FINE;
              range_q <= 1'b0;
            end else begin
              step <= P30;
            end
          end
        end

        SCORE: begin
          if (better) begin
            best_grade <= grade;
            best_peak <= peak;
            best_p30 <= p30;
            best_reach <= test_reach;
            best_trim <= test_trim;
          end
          state <= NEXT;
        end

        NEXT: begin
          hold_count <= '0;
          state <= HOLDING;
          if (!codes_phase) begin
            if (test_reach == 2'd3) begin
              codes_phase <= 1'b1;
              test_reach <= best_reach;
              test_trim <= 4'd0;
              best_grade <= NONE;
            end else begin
              test_reach <= test_reach + 2'd1;
            end
          end else if (test_trim == 4'd15) begin
            done <= 1'b1;
            state <= FINISHED;
          end else begin
            test_trim <= test_trim + 4'd1;
          end
        end

        default: ;
      endcase
    end
  end

  // OUTPUTS
  // Gates on the asynchronous inputs, because the ring stops whenever en is low.
  assign en = cal & ~done & ~pd;
  assign trim = pd ? 4'd0 : !cal ? trim_pin : done ? best_trim : test_trim;
  assign reach = pd ? 2'd0 : !cal ? reach_pin : done ? best_reach : test_reach;
  assign th = en ? th_q : 8'd0;
  assign range = en & range_q;
  assign sign = en & sign_q;
  assign dither = en ? lfsr[1:0] : 2'd0;

endmodule
