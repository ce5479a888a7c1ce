// Self-checking testbench of medlar_cal against a delayed comparator with hysteresis.
`timescale 1ns / 1ps

module medlar_cal_tb;

  localparam int NEVER         = 64;   // trip code of a comparator that never fires
  localparam int HYSTERESIS    = 3;    // codes, about 0.2 A1
  localparam int SETTLE_CYCLES = 30;
  localparam int VOTES         = 12;
  localparam int CAL_CYCLES    = 80;
  localparam int MARGIN        = 9;
  localparam int FIRST_TRIAL   = SETTLE_CYCLES + 1;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       hit;
  logic [5:0] code;
  logic       cal_done;
  logic       cal_fault;

  real        period = 100.0;
  real        answer_delay = 90.0;     // DAC settling plus comparator delay

  int         trip = NEVER;
  logic [5:0] seen_code = '0;          // code as seen by the comparator
  logic       held = 1'b0;
  logic       flip = 1'b0;
  logic [VOTES-1:0] flip_votes = '0;
  bit         decoy = 1'b0;            // invert hit away from the sample edge
  logic       decoy_flip = 1'b0;

  int         cases = 0;
  int         failures = 0;
  int         unknown_outputs = 0;
  bit         monitor_on = 1'b0;
  int         edges = 0;
  int         seed = 7;                // fixed, so every run flips the same votes
  int         measured_cycles = -1;

  medlar_cal dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .hit      (hit),
    .pd       (1'b0),
    .cal_req  (1'b0),
    .code     (code),
    .cal_done (cal_done),
    .cal_fault(cal_fault)
  );

  always begin
    #(period / 2.0) clk = ~clk;
  end

  // COMPARATOR MODEL
  // Transport delay, so every code reaches the comparator exactly answer_delay after the edge.
  always @(code) seen_code <= #(answer_delay) code;

  always @(seen_code or trip) begin
    if (int'(seen_code) >= trip)
      held = 1'b1;
    else if (int'(seen_code) < trip - HYSTERESIS)
      held = 1'b0;
  end

  assign hit = held ^ flip ^ decoy_flip;

  // EDGE COUNT AND INJECTED ERRORS
  // The first synchroniser flop must sample the trial answer exactly one edge after the
  // trial edge. A flipped vote is wrong at that edge, a decoy is wrong at every other edge.
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      edges      <= 0;
      flip       <= 1'b0;
      decoy_flip <= 1'b0;
    end else begin
      edges <= edges + 1;
      for (int vote = 0; vote < VOTES; vote++) begin
        if (edges + 1 == FIRST_TRIAL + 4 * vote && flip_votes[vote])
          flip <= 1'b1;
        if (edges + 1 == FIRST_TRIAL + 4 * vote + 1) begin
          flip       <= 1'b0;
          decoy_flip <= decoy;
        end
        if (edges + 1 == FIRST_TRIAL + 4 * vote + 3)
          decoy_flip <= 1'b0;
      end
    end
  end

  // UNKNOWN OUTPUTS
  always @(code or cal_done or cal_fault or posedge clk or negedge clk) begin
    #0.01;
    if (monitor_on && (^{code, cal_done, cal_fault} === 1'bx)) begin
      unknown_outputs++;
      if (unknown_outputs <= 5)
        $display("unknown output at %0.2f ns: code=%b done=%b fault=%b",
                 $realtime, code, cal_done, cal_fault);
    end
  end

  // REFERENCE MODEL
  function automatic int park_of(input int trial);
    return (trial >= 8) ? trial - 8 : 0;
  endfunction

  logic [5:0] schedule[0:CAL_CYCLES];  // expected code after each edge from reset release

  // Runs the search against the comparator model and fills the schedule.
  function automatic int search(input int trip_code);
    int   decided = 0;
    int   vote = 0;
    logic state = 1'b0;

    for (int edge_index = 1; edge_index <= CAL_CYCLES; edge_index++)
      schedule[edge_index] = park_of(31);

    for (int index = 5; index >= 0; index--) begin
      int trial  = decided | ((1 << index) - 1);
      int votes  = (index >= 3) ? 1 : 3;
      int misses = 0;
      for (int repeat_index = 0; repeat_index < votes; repeat_index++) begin
        int park_edge = SETTLE_CYCLES + 4 * vote;
        for (int step = 0; step < 4; step++) begin
          schedule[park_edge + step] = (step == 0) ? park_of(trial) : trial;
        end
        if (park_of(trial) >= trip_code)
          state = 1'b1;
        else if (park_of(trial) < trip_code - HYSTERESIS)
          state = 1'b0;
        if (trial >= trip_code)
          state = 1'b1;
        else if (trial < trip_code - HYSTERESIS)
          state = 1'b0;
        misses += !state;
        vote++;
      end
      if (2 * misses > votes)
        decided |= 1 << index;
    end

    schedule[CAL_CYCLES - 2] = schedule[CAL_CYCLES - 3];
    return decided;
  endfunction

  // Expected {cal_fault, code} for a trip code.
  function automatic logic [6:0] reference(input int trip_code);
    int found = search(trip_code);
    int final_code = (found >= MARGIN) ? found - MARGIN : 0;
    return {(found == 63) || (found < MARGIN), 6'(final_code)};
  endfunction

  // CASE RUNNER
  task automatic fail(input string what);
    failures++;
    if (failures <= 20)
      $display("FAIL trip=%0d period=%0.0f delay=%0.0f flips=%b decoy=%b: %s",
               trip, period, answer_delay, flip_votes, decoy, what);
  endtask

  task automatic run_case(input int trip_code, input logic [VOTES-1:0] flips);
    logic [6:0] expected;
    int   ok = 1;

    cases++;
    @(negedge clk);
    #(period / 8.0);
    rst_n = 1'b0;
    #1;
    if (code !== 6'd0 || cal_done !== 1'b0 || cal_fault !== 1'b0) begin
      fail("outputs not cleared by reset");
      ok = 0;
    end
    trip       = trip_code;
    flip_votes = flips;
    held       = 1'b0;
    repeat (3) @(posedge clk);
    #(period / 3.0);
    rst_n = 1'b1;

    expected = reference(trip_code);
    schedule[CAL_CYCLES - 1] = expected[5:0];
    schedule[CAL_CYCLES]     = expected[5:0];
    for (int edge_index = 1; edge_index <= CAL_CYCLES; edge_index++) begin
      @(posedge clk);
      #1;
      if (code !== schedule[edge_index]) begin
        if (ok)
          fail($sformatf("edge %0d: code %0d, expected %0d", edge_index, code,
                         schedule[edge_index]));
        ok = 0;
      end
      if (cal_done !== (edge_index == CAL_CYCLES)) begin
        if (ok)
          fail($sformatf("edge %0d: cal_done=%b", edge_index, cal_done));
        ok = 0;
      end
      if (cal_done === 1'b1 && measured_cycles < 0)
        measured_cycles = edge_index;
    end

    if ({cal_fault, code} !== expected) begin
      if (ok)
        fail($sformatf("result code=%0d fault=%b, expected code=%0d fault=%b", code,
                       cal_fault, expected[5:0], expected[6]));
      ok = 0;
    end

    // Hold after cal_done while the comparator keeps changing.
    for (int cycle = 0; cycle < 20; cycle++) begin
      trip = (cycle * 37) % 65;
      @(posedge clk);
      #1;
      if ({cal_fault, code} !== expected || cal_done !== 1'b1) begin
        if (ok)
          fail($sformatf("outputs moved after cal_done at cycle %0d", cycle));
        ok = 0;
      end
    end
  endtask

  function automatic logic [VOTES-1:0] one_flip_per_majority_bit();
    logic [VOTES-1:0] flips = '0;
    for (int bit_group = 0; bit_group < 3; bit_group++)
      flips[3 + 3 * bit_group + ($unsigned($random(seed)) % 3)] = 1'b1;
    return flips;
  endfunction

  // Pulls reset low between clock edges during a search, or after it.
  task automatic reset_during_search(input int cycles_before);
    cases++;
    @(negedge clk);
    rst_n = 1'b0;
    trip = 33;
    repeat (2) @(posedge clk);
    #(period / 3.0);
    rst_n = 1'b1;
    repeat (cycles_before) @(posedge clk);
    #(period * 0.37);
    rst_n = 1'b0;
    #1;
    if (code !== 6'd0 || cal_done !== 1'b0 || cal_fault !== 1'b0)
      fail($sformatf("asynchronous reset after %0d cycles left code=%b done=%b fault=%b",
                     cycles_before, code, cal_done, cal_fault));
    repeat (2) @(posedge clk);
    #1;
    if (code !== 6'd0 || cal_done !== 1'b0 || cal_fault !== 1'b0)
      fail("outputs moved while reset was held");
  endtask

  // SEQUENCE
  initial begin
    rst_n = 1'b1;
    #(period / 4.0);
    rst_n = 1'b0;
    #0.5;
    monitor_on = 1'b1;

    // Every trip code and a comparator stuck low, clean votes at 10 MHz.
    for (int trip_code = 0; trip_code <= NEVER; trip_code++)
      run_case(trip_code, '0);

    // One wrong vote in each majority bit must be outvoted.
    for (int trip_code = 0; trip_code <= NEVER; trip_code++)
      run_case(trip_code, one_flip_per_majority_bit());

    // Answer valid only at the sample edge.
    decoy = 1'b1;
    for (int trip_code = 0; trip_code <= NEVER; trip_code++)
      run_case(trip_code, '0);
    decoy = 1'b0;

    // 8.3 MHz, the slowest clock that still finishes in 10 us, with a 110 ns answer.
    period = 120.0;
    answer_delay = 110.0;
    for (int trip_code = 0; trip_code <= NEVER; trip_code += 3)
      run_case(trip_code, '0);
    run_case(63, '0);
    run_case(NEVER, '0);

    period = 100.0;
    answer_delay = 90.0;
    for (int cycles_before = 5; cycles_before < CAL_CYCLES + 15; cycles_before += 13) begin
      reset_during_search(cycles_before);
      run_case(20 + cycles_before % 30, '0);
    end

    $display("cycles from reset release to cal_done = %0d", measured_cycles);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #5ms;
    $display("timeout");
    $fatal(1, "timeout");
  end

endmodule
