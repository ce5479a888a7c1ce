// Power-up search for the comparator trip code that sets the threshold DAC.
module medlar_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       hit,
  input  logic       pd,
  input  logic       cal_req,
  output logic [5:0] code,
  output logic       cal_done,
  output logic       cal_fault
);

  localparam int         SETTLE_CYCLES = 30;  // bias tree, baseline and replica settle after power-up
  localparam logic [5:0] PARK_OFFSET   = 6'd8;
  localparam logic [5:0] MARGIN        = 6'd9;  // 8 to 9 codes under the trip, half a photoelectron at tt
  localparam logic [2:0] LAST_SINGLE   = 3'd3;  // bits 5 to 3 take one vote each

  typedef enum logic [2:0] {
    SETTLE,
    VOTE,
    APPLY,
    SIGNAL,
    DONE
  } state_t;

  state_t     state;
  logic [4:0] settle_count;
  logic [1:0] phase;          // 0 park, 1 trial, 2 and 3 wait for the synchroniser
  logic [2:0] bit_index;
  logic [1:0] vote_count;
  logic [1:0] misses;
  logic [5:0] trip;           // decided bits, the bit under test and below are zero
  logic       hit_meta;
  logic       hit_sync;

  // SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hit_meta <= 1'b0;
      hit_sync <= 1'b0;
    end else begin
      hit_meta <= hit;
      hit_sync <= hit_meta;
    end
  end

  // TRIAL AND PARK CODES
  // The trial sets every bit below the one under test, so a miss (no hit) keeps the bit.
  function automatic logic [5:0] trial_of(input logic [5:0] decided, input logic [2:0] index);
    return decided | ((6'd1 << index) - 6'd1);
  endfunction

  function automatic logic [5:0] park_of(input logic [5:0] trial);
    return (trial >= PARK_OFFSET) ? trial - PARK_OFFSET : 6'd0;
  endfunction

  logic [5:0] trial;
  logic       miss;
  logic       majority_vote;
  logic       last_vote;
  logic       bit_value;
  logic [5:0] next_trip;

  assign trial         = trial_of(trip, bit_index);
  assign miss          = !hit_sync;
  assign majority_vote = (bit_index < LAST_SINGLE);
  assign last_vote     = !majority_vote || (vote_count == 2'd2);
  assign bit_value     = majority_vote ? ((misses + miss) >= 2) : miss;
  assign next_trip     = trip | ({5'd0, bit_value} << bit_index);

  // SEARCH
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= SETTLE;
      settle_count <= '0;
      phase        <= '0;
      bit_index    <= 3'd5;
      vote_count   <= '0;
      misses       <= '0;
      trip         <= '0;
      code         <= '0;
      cal_done     <= 1'b0;
      cal_fault    <= 1'b0;
    end else begin
      case (state)
        // Park for the first trial during the wait, so thr has long settled from the
        // step away from code 0 before the first vote.
        SETTLE: begin
          code <= park_of(trial);
          if (settle_count == 5'(SETTLE_CYCLES - 1)) begin
            phase <= '0;
            state <= VOTE;
          end else begin
            settle_count <= settle_count + 5'd1;
          end
        end

        VOTE: begin
          phase <= phase + 2'd1;
          if (phase == 2'd0)
            code <= trial;

          // The decision edge is also the park edge of the next vote.
          if (phase == 2'd3) begin
            if (!last_vote) begin
              vote_count <= vote_count + 2'd1;
              misses     <= misses + {1'b0, miss};
              code       <= park_of(trial);
            end else begin
              trip       <= next_trip;
              vote_count <= '0;
              misses     <= '0;
              if (bit_index == 3'd0) begin
                state <= APPLY;
              end else begin
                bit_index <= bit_index - 3'd1;
                code      <= park_of(trial_of(next_trip, bit_index - 3'd1));
              end
            end
          end
        end

        APPLY: begin
          code  <= (trip >= MARGIN) ? trip - MARGIN : 6'd0;
          state <= SIGNAL;
        end

        SIGNAL: begin
          cal_done  <= 1'b1;
          cal_fault <= (trip == 6'd63) || (trip < MARGIN);
          state     <= DONE;
        end

        default: ;
      endcase
    end
  end

endmodule
