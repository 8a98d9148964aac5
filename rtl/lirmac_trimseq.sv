// Trim sequencer: a majority-voted binary search of the comparator's trim code in test mode.
module lirmac_trimseq #(
  parameter int BIT_VOTES   = 31,  // strobes a trial bit
  parameter int CHECK_VOTES = 93,  // strobes a boundary check
  parameter int ROUNDS      = 3    // corrections after the search
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       dout,
  output logic       test,
  output logic [4:0] trim,
  output logic [4:0] code,
  output logic       done,
  output logic       saturated
);
  localparam int BIT_NEED   = BIT_VOTES / 2 + 1;
  localparam int CHECK_NEED = CHECK_VOTES / 2 + 1;
  localparam int COUNT_W    = $clog2(CHECK_NEED + 1);
  localparam int ROUND_W    = $clog2(ROUNDS + 1);

  typedef enum logic [2:0] {IDLE, SEARCH, CHECK_LOW, CHECK_HIGH, FINISHED} state_t;

  state_t             state, state_next;
  logic [4:0]         code_next, trim_next;
  logic [2:0]         bit_index, bit_next;
  logic [COUNT_W-1:0] ones, zeros;
  logic [ROUND_W-1:0] corrections;
  logic               saturated_next;

  // VOTE
  // DOUT is registered on entry, so a decision is counted one clock after it
  // is read, and the first one read after TRIM moves belongs to the old code
  // and is skipped. DOUT is looked at only while a vote is open, so an
  // unknown DOUT at rest reaches no output.
  logic               dout_q, skip, starting;
  logic               open, below, voted;
  logic [COUNT_W-1:0] need;

  assign starting = ((state == IDLE) || (state == FINISHED)) && start;
  assign open = !skip && ((state == SEARCH) || (state == CHECK_LOW) || (state == CHECK_HIGH));

  always_comb begin
    need  = (state == SEARCH) ? COUNT_W'(BIT_NEED) : COUNT_W'(CHECK_NEED);
    below = 1'b0;
    voted = 1'b0;
    if (open) begin
      if (dout_q) begin
        below = 1'b1;
        voted = (ones + 1'b1 == need);
      end else begin
        voted = (zeros + 1'b1 == need);
      end
    end
  end

  // SEARCH AND CHECKS
  // A check at the code expects the trip point below zero, a check at the
  // code plus one expects it above. A check that disagrees moves the code by
  // one step and is repeated, up to ROUNDS times. Checks take three times a
  // bit's strobes because with 31 and one round about 2 % of dies ended over
  // one step from zero at 1.5 steps of noise.
  logic [4:0] kept;
  logic       last_round;

  always_comb begin
    kept = code;
    kept[bit_index] = below;
    last_round = (corrections == ROUND_W'(ROUNDS - 1));

    state_next     = state;
    code_next      = code;
    trim_next      = trim;
    bit_next       = bit_index;
    saturated_next = saturated;

    case (state)
      IDLE, FINISHED:
        if (starting) begin
          state_next     = SEARCH;
          code_next      = 5'd16;
          trim_next      = 5'd16;
          bit_next       = 3'd4;
          saturated_next = 1'b0;
        end

      SEARCH:
        if (voted) begin
          if (bit_index != 3'd0) begin
            code_next = kept | (5'd1 << (bit_index - 3'd1));
            bit_next  = bit_index - 3'd1;
          end else begin
            code_next  = kept;
            state_next = CHECK_LOW;
          end
          trim_next = code_next;
        end

      CHECK_LOW:
        if (voted) begin
          if (below && code == 5'd31) begin
            saturated_next = 1'b1;
            state_next     = FINISHED;
          end else if (below) begin
            trim_next  = code + 5'd1;
            state_next = CHECK_HIGH;
          end else if (code == 5'd0) begin
            saturated_next = 1'b1;
            state_next     = FINISHED;
          end else begin
            code_next = code - 5'd1;
            trim_next = code - 5'd1;
            if (last_round) state_next = FINISHED;
          end
        end

      CHECK_HIGH:
        if (voted) begin
          if (!below) begin
            trim_next  = code;
            state_next = FINISHED;
          end else begin
            code_next = code + 5'd1;
            trim_next = code + 5'd2;
            if (code == 5'd30) begin
              trim_next      = 5'd31;
              saturated_next = 1'b1;
              state_next     = FINISHED;
            end else if (last_round) begin
              trim_next  = code + 5'd1;
              state_next = FINISHED;
            end
          end
        end

      default: state_next = IDLE;
    endcase
  end

  // REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      dout_q      <= 1'b0;
      skip        <= 1'b1;
      code        <= 5'd16;
      trim        <= 5'd16;
      bit_index   <= 3'd4;
      ones        <= '0;
      zeros       <= '0;
      corrections <= '0;
      test        <= 1'b0;
      done        <= 1'b0;
      saturated   <= 1'b0;
    end else begin
      state     <= state_next;
      dout_q    <= dout;
      skip      <= starting || (trim_next != trim);
      code      <= code_next;
      trim      <= trim_next;
      bit_index <= bit_next;
      saturated <= saturated_next;
      test      <= (state_next == SEARCH) || (state_next == CHECK_LOW) || (state_next == CHECK_HIGH);
      done      <= (state_next == FINISHED);

      if (!open || voted) begin
        ones  <= '0;
        zeros <= '0;
      end else begin
        ones  <= ones + COUNT_W'(below);
        zeros <= zeros + COUNT_W'(!below);
      end

      if (starting)
        corrections <= '0;
      else if (voted && (state == CHECK_LOW || state == CHECK_HIGH) && code_next != code)
        corrections <= corrections + 1'b1;
    end
  end
endmodule
