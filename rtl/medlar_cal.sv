// Search for the comparator trip code that sets the threshold DAC, at power-up and on request.
module medlar_cal #(
  parameter int WAKE_CYCLES = 30  // analog wake after pd falls, 3 us at 10 MHz
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       hit,
  input  logic       pd,
  input  logic       cal_req,
  output logic [5:0] code,
  output logic       cal_done,
  output logic       cal_fault
);

  localparam int         SETTLE_CYCLES   = 30;  // bias tree, baseline and replica settle after power-up
  localparam int         RESETTLE_CYCLES = 4;   // DAC from the calibrated code to the first park code
  localparam int         LONGEST_WAIT    = (SETTLE_CYCLES > WAKE_CYCLES) ? SETTLE_CYCLES : WAKE_CYCLES;
  localparam int         COUNT_BITS      = $clog2(LONGEST_WAIT);
  localparam logic [5:0] PARK_OFFSET     = 6'd8;
  localparam logic [5:0] MARGIN          = 6'd9;  // 8 to 9 codes under the trip, half a photoelectron at tt
  localparam logic [2:0] LAST_PHASE      = 3'd7;  // decision on the third vote

  typedef enum logic [2:0] {
    SETTLE,
    VOTE,
    APPLY,
    SIGNAL,
    DONE,
    SLEEP,
    WAKE
  } state_t;

  state_t                state;
  logic [COUNT_BITS-1:0] count;  // settle or wake cycles left
  logic [2:0]            phase;  // edges into the bit under test
  logic [2:0]            bit_index;
  logic [5:0]            trip;   // decided bits, the bit under test and below are zero
  logic                  done;   // cal_done before the power-down gate
  logic [5:0]            kept;   // last calibrated code, 0 before the first
  logic                  calibrated;
  logic                  recal;
  logic                  pending;
  logic                  hit_meta;
  logic                  hit_sync;
  logic                  pd_caught;
  logic                  pd_armed;
  logic                  pd_meta;
  logic                  pd_sync;
  logic                  req_last;

  // PD CAPTURE
  // pd sets pd_caught at once, so a pulse between clock edges still reaches the synchroniser,
  // and pd_caught is cleared only once pd_sync has seen it. A pulse that ends while pd_sync is
  // high falls inside the sleep that pd_sync causes. The synthesis front end takes one
  // asynchronous control a flop, so pd_caught has no reset. pd_armed keeps it out until the
  // first edge after reset, which clears it unless pd is high, and a pulse before that edge
  // falls inside the settle wait of the power-up search.
  logic pd_set;
  logic pd_next;

  assign pd_set  = pd && rst_n;
  assign pd_next = pd || (pd_caught && pd_armed && !pd_sync);

  always_ff @(posedge clk or posedge pd_set) begin
    if (pd_set)
      pd_caught <= 1'b1;
    else
      pd_caught <= pd_next;
  end

  // SYNCHRONISERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hit_meta <= 1'b0;
      hit_sync <= 1'b0;
      pd_armed <= 1'b0;
      pd_meta  <= 1'b0;
      pd_sync  <= 1'b0;
    end else begin
      hit_meta <= hit;
      hit_sync <= hit_meta;
      pd_armed <= 1'b1;
      pd_meta  <= pd_next;
      pd_sync  <= pd_meta;
    end
  end

  // REQUEST EDGE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      req_last <= 1'b0;
    else
      req_last <= cal_req;
  end

  logic request;

  assign request = cal_req && !req_last;

  // TRIAL AND PARK CODES
  // The trial sets every bit below the one under test, so a miss (no hit) keeps the bit.
  function automatic logic [5:0] trial_of(input logic [5:0] decided, input logic [2:0] index);
    return decided | ((6'd1 << index) - 6'd1);
  endfunction

  function automatic logic [5:0] park_of(input logic [5:0] trial);
    return (trial >= PARK_OFFSET) ? trial - PARK_OFFSET : 6'd0;
  endfunction

  // VOTE RULE
  // Every search may run among dark pulses, which only add hits. A bit reads hit after three
  // hits, and its first miss decides it. The votes overlap: a trial is set on phases 0, 2 and 4,
  // sampled by hit_meta one edge later, when the DAC is parked again, and read from hit_sync on
  // phases 3, 5 and 7. A bit costs 4, 6 or 8 cycles.
  logic [5:0] trial;
  logic       miss;
  logic       decision;
  logic       bit_over;
  logic [5:0] next_trip;

  assign trial     = trial_of(trip, bit_index);
  assign miss      = !hit_sync;
  assign decision  = phase[0] && (phase != 3'd1);
  assign bit_over  = decision && (miss || phase == LAST_PHASE);
  assign next_trip = trip | ({5'd0, miss} << bit_index);

  // MODE CHANGES
  logic wake_over;
  logic recalibrate;

  assign wake_over   = (state == WAKE) && (count == '0);
  assign recalibrate = calibrated && ((state == DONE && request) || (wake_over && (pending || request)));

  // SEARCH AND MODES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= SETTLE;
      count      <= COUNT_BITS'(SETTLE_CYCLES - 1);
      phase      <= '0;
      bit_index  <= 3'd5;
      trip       <= '0;
      code       <= '0;
      done       <= 1'b0;
      cal_fault  <= 1'b0;
      kept       <= '0;
      calibrated <= 1'b0;
      recal      <= 1'b0;
      pending    <= 1'b0;
    end else if (pd_sync && state != SLEEP) begin
      // Everything for the power-down is set on this edge, because the clock may stop soon
      // after. A search is dropped, and an interrupted recalibration waits for the wake.
      state     <= SLEEP;
      code      <= kept;
      done      <= 1'b0;
      pending   <= pending || request || recal;
      recal     <= 1'b0;
      bit_index <= 3'd5;
      trip      <= '0;
    end else if (recalibrate) begin
      // The request edge already parks the DAC, so it is the first of the settle cycles.
      state     <= SETTLE;
      count     <= COUNT_BITS'(RESETTLE_CYCLES - 2);
      code      <= park_of(trial_of(6'd0, 3'd5));
      done      <= 1'b0;
      recal     <= 1'b1;
      pending   <= 1'b0;
      bit_index <= 3'd5;
      trip      <= '0;
    end else begin
      case (state)
        // Park for the first trial during the wait, so thr has long settled from the
        // step away from code 0 before the first vote.
        SETTLE: begin
          code <= park_of(trial);
          if (count == '0) begin
            phase <= '0;
            state <= VOTE;
          end else begin
            count <= count - 1'b1;
          end
        end

        VOTE: begin
          phase <= phase + 3'd1;
          if (bit_over) begin
            trip <= next_trip;
            phase <= '0;
            if (bit_index == 3'd0) begin
              state <= APPLY;
            end else begin
              bit_index <= bit_index - 3'd1;
              code      <= park_of(trial_of(next_trip, bit_index - 3'd1));
            end
          end else if (phase == 3'd1 || phase == 3'd3) begin
            code <= park_of(trial);
          end else if (!phase[0]) begin
            code <= trial;
          end
        end

        APPLY: begin
          code  <= (trip >= MARGIN) ? trip - MARGIN : 6'd0;
          state <= SIGNAL;
        end

        SIGNAL: begin
          done       <= 1'b1;
          cal_fault  <= (trip == 6'd63) || (trip < MARGIN);
          kept       <= code;
          calibrated <= 1'b1;
          recal      <= 1'b0;
          state      <= DONE;
        end

        SLEEP: begin
          pending <= pending || request;
          if (!pd_sync) begin
            count <= COUNT_BITS'(WAKE_CYCLES - 1);
            state <= WAKE;
          end
        end

        // A wake with no finished calibration behind it is followed by the whole power-up
        // calibration, settle wait included.
        WAKE: begin
          pending <= pending || request;
          if (!wake_over) begin
            count <= count - 1'b1;
          end else if (!calibrated) begin
            count   <= COUNT_BITS'(SETTLE_CYCLES - 1);
            pending <= 1'b0;
            state   <= SETTLE;
          end else begin
            done  <= 1'b1;
            state <= DONE;
          end
        end

        default: ;
      endcase
    end
  end

  // POWER-DOWN GATE
  // cal_done follows pd itself, so the hit pin is blanked from the moment the analog side
  // starts to power down, and stays low through pd_caught and pd_sync until the state machine
  // has taken the power-down, however short the pulse.
  assign cal_done = done && !pd && !pd_caught && !pd_sync;

endmodule
