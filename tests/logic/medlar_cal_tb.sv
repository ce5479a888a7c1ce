// Self-checking testbench of medlar_cal against a delayed comparator with hysteresis and dark pulses.
`timescale 1ns / 1ps

module medlar_cal_tb;

  localparam int NEVER         = 64;   // trip code of a comparator that never fires
  localparam int HYSTERESIS    = 3;    // codes, about 0.2 A1
  localparam int SETTLE_CYCLES = 30;
  localparam int VOTES         = 18;   // three a bit at most, bit 5 first
  localparam int CAL_CYCLES    = 80;   // longest power-up search, trips 0 and 1
  localparam int MARGIN        = 9;
  localparam int FIRST_TRIAL   = SETTLE_CYCLES + 1;
  localparam int WAKE_CYCLES   = 30;
  localparam int FIRST_PARK    = 23;
  localparam int PULSE_CODES   = 18;   // one photoelectron, twice the margin
  localparam real PULSE_NS     = 50.0;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       hit;
  logic       pd = 1'b0;
  logic       cal_req = 1'b0;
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
  int         pulses_on = 0;           // dark pulses under way
  logic       dark;
  logic       garbage = 1'b0;          // comparator output while powered down
  bit         clock_on = 1'b1;

  int         cases = 0;
  int         failures = 0;
  int         unknown_outputs = 0;
  bit         monitor_on = 1'b0;
  int         edges = 0;
  int         seed = 7;                // fixed, so every run flips the same votes

  medlar_cal dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .hit      (hit),
    .pd       (pd),
    .cal_req  (cal_req),
    .code     (code),
    .cal_done (cal_done),
    .cal_fault(cal_fault)
  );

  // A stopped clock finishes its high phase and stays low, on the same grid of edges.
  always begin
    #(period / 2.0);
    if (clock_on || clk)
      clk = ~clk;
  end

  // COMPARATOR MODEL
  // Transport delay, so every code reaches the comparator exactly answer_delay after the edge.
  always @(code) seen_code <= #(answer_delay) code;

  // A dark pulse lifts the signal by one photoelectron. Inside the band the comparator keeps
  // the hit after the pulse has gone, until the code drops below the band.
  assign dark = (pulses_on > 0);

  always @(seen_code or trip or dark) begin
    if (int'(seen_code) + (dark ? PULSE_CODES : 0) >= trip)
      held = 1'b1;
    else if (int'(seen_code) + (dark ? PULSE_CODES : 0) < trip - HYSTERESIS)
      held = 1'b0;
  end

  // Garbage starts a cycle after pd rises, so the votes already under way stay clean.
  always @(posedge pd) begin
    #(period);
    while (pd) begin
      garbage = ~garbage;
      #37;
    end
    garbage = 1'b0;
  end

  assign hit = held ^ flip ^ decoy_flip ^ garbage;

  task automatic dark_pulse(input real start_ns);
    fork
      begin
        #(start_ns);
        pulses_on++;
        #(PULSE_NS);
        pulses_on--;
      end
    join_none
  endtask

  // EDGE COUNT AND INJECTED ERRORS
  // The first synchroniser flop must sample the trial answer exactly one edge after the
  // trial edge. A flipped vote is wrong at that edge, a decoy is wrong at every other edge.
  int case_samples[VOTES];             // sample edge of each vote of a run_case, 0 if not taken

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      edges      <= 0;
      flip       <= 1'b0;
      decoy_flip <= 1'b0;
    end else begin
      edges      <= edges + 1;
      flip       <= 1'b0;
      decoy_flip <= decoy;
      for (int vote = 0; vote < VOTES; vote++)
        if (case_samples[vote] == edges + 2) begin
          flip       <= flip_votes[vote];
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

  function automatic logic compare(input logic state, input int level, input int trip_code);
    if (level >= trip_code)
      return 1'b1;
    if (level < trip_code - HYSTERESIS)
      return 1'b0;
    return state;
  endfunction

  logic [5:0] plan[0:CAL_CYCLES];      // expected code after each edge of a search
  int         plan_samples[VOTES];     // edge that samples each vote, 0 if not taken
  logic [6:0] plan_result;             // {cal_fault, code}

  // Runs a search against the comparator model, with its first trial on edge first_trial and
  // the votes in flips read wrong. A bit sets its trial on phases 0, 2 and 4 and parks on 1 and
  // 3; after its last vote the codes run on to the decision edge. Returns the edge that raises
  // cal_done.
  function automatic int plan_search(input int trip_code, input logic [VOTES-1:0] flips,
                                     input int first_trial);
    int   decided = 0;
    int   start = first_trial;
    int   final_code;
    logic state = 1'b0;

    foreach (plan_samples[vote])
      plan_samples[vote] = 0;

    for (int index = 5; index >= 0; index--) begin
      int trial = decided | ((1 << index) - 1);
      int park = park_of(trial);
      int votes = 0;
      int phase = 0;
      bit voting = 1'b1;
      bit read_miss = 1'b0;

      state = compare(state, park, trip_code);
      while (voting || phase <= 2 * votes) begin
        int level = (phase % 2 == 1 && phase < 4) ? park : trial;
        plan[start + phase] = level;
        state = compare(state, level, trip_code);
        if (voting && phase % 2 == 0) begin
          int vote = 3 * (5 - index) + votes;
          read_miss = !(state ^ flips[vote]);
          plan_samples[vote] = start + phase + 1;
          votes++;
          voting = !read_miss && votes < 3;
        end
        phase++;
      end

      if (read_miss)
        decided |= 1 << index;
      plan[start + phase] = (index > 0) ? park_of(decided | ((1 << (index - 1)) - 1)) : trial;
      start += phase + 1;
    end

    final_code      = (decided >= MARGIN) ? decided - MARGIN : 0;
    plan[start]     = final_code;
    plan[start + 1] = final_code;
    plan_result     = {(decided == 63) || (decided < MARGIN), 6'(final_code)};
    return start + 1;
  endfunction

  // Power-up search, counted from reset release.
  function automatic int plan_powerup(input int trip_code, input logic [VOTES-1:0] flips);
    plan[0] = '0;
    for (int edge_index = 1; edge_index < FIRST_TRIAL; edge_index++)
      plan[edge_index] = FIRST_PARK;
    return plan_search(trip_code, flips, FIRST_TRIAL);
  endfunction

  // Recalibration, counted from the request edge.
  function automatic int plan_recalibration(input int trip_code);
    for (int edge_index = 0; edge_index < 4; edge_index++)
      plan[edge_index] = FIRST_PARK;
    return plan_search(trip_code, '0, 4);
  endfunction

  // CASE RUNNER
  // Icarus pads a choice between two string literals to the longer one.
  function automatic string pick(input bit condition, input string when_set, input string when_clear);
    if (condition)
      return when_set;
    return when_clear;
  endfunction

  // +all_failures prints every failure and every failed case, for a run against another
  // version of the logic.
  string case_name = "start";
  int    case_failures = 0;
  int    failed_cases = 0;
  bit    all_failures = 1'b0;

  task automatic fail(input string what);
    failures++;
    case_failures++;
    if (all_failures || failures <= 20)
      $display("FAIL %s, trip=%0d period=%0.0f delay=%0.0f flips=%b decoy=%b: %s", case_name,
               trip, period, answer_delay, flip_votes, decoy, what);
  endtask

  task automatic close_case();
    if (case_failures > 0) begin
      failed_cases++;
      if (all_failures || failed_cases <= 20)
        $display("failed case: %s, %0d failures", case_name, case_failures);
    end
    case_failures = 0;
  endtask

  task automatic begin_case(input string name);
    close_case();
    cases++;
    case_name = name;
  endtask

  int powerup_shortest = 1000;
  int powerup_longest = 0;
  int clean_shortest = 1000;           // searches that leave cal_fault low
  int clean_longest = 0;

  task automatic run_case(input int trip_code, input logic [VOTES-1:0] flips);
    logic [6:0] expected;
    int   length;
    int   ok = 1;

    begin_case($sformatf("power-up search at trip %0d, %0.0f ns clock%s%s", trip_code, period,
                         pick(flips != '0, ", wrong votes", ""), pick(decoy, ", decoys", "")));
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
    length     = plan_powerup(trip_code, flips);
    expected   = plan_result;
    foreach (case_samples[vote])
      case_samples[vote] = plan_samples[vote];
    repeat (3) @(posedge clk);
    #(period / 3.0);
    rst_n = 1'b1;

    for (int edge_index = 1; edge_index <= length; edge_index++) begin
      @(posedge clk);
      #1;
      if (code !== plan[edge_index]) begin
        if (ok)
          fail($sformatf("edge %0d: code %0d, expected %0d", edge_index, code,
                         plan[edge_index]));
        ok = 0;
      end
      if (cal_done !== (edge_index == length)) begin
        if (ok)
          fail($sformatf("edge %0d: cal_done=%b", edge_index, cal_done));
        ok = 0;
      end
    end
    powerup_shortest = (length < powerup_shortest) ? length : powerup_shortest;
    powerup_longest  = (length > powerup_longest) ? length : powerup_longest;
    if (!expected[6]) begin
      clean_shortest = (length < clean_shortest) ? length : clean_shortest;
      clean_longest  = (length > clean_longest) ? length : clean_longest;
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
    foreach (case_samples[vote])
      case_samples[vote] = 0;
  endtask

  // One of the three votes of each of bits 2 to 0, where it is taken.
  function automatic logic [VOTES-1:0] one_flip_per_low_bit();
    logic [VOTES-1:0] flips = '0;
    for (int bit_group = 0; bit_group < 3; bit_group++)
      flips[9 + 3 * bit_group + ($unsigned($random(seed)) % 3)] = 1'b1;
    return flips;
  endfunction

  // Pulls reset low between clock edges during a search, or after it.
  task automatic reset_during_search(input int cycles_before);
    begin_case($sformatf("reset %0d cycles into a power-up search", cycles_before));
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

  // SEARCH PLANS
  // Expected code at each edge of a search against the clean comparator model. The power-up
  // plan counts edges from reset release, the recalibration plan from the request edge.
  logic [5:0] powerup_plan[0:CAL_CYCLES];
  logic [5:0] recal_plan[0:CAL_CYCLES];
  int         powerup_length;
  int         recal_length;
  logic       plan_fault;
  logic [5:0] plan_code;

  task automatic plan_searches(input int trip_code);
    powerup_length = plan_powerup(trip_code, '0);
    plan_code      = plan_result[5:0];
    plan_fault     = plan_result[6];
    foreach (plan[edge_index])
      powerup_plan[edge_index] = plan[edge_index];
    recal_length = plan_recalibration(trip_code);
    foreach (plan[edge_index])
      recal_plan[edge_index] = plan[edge_index];
    if (plan_result !== {plan_fault, plan_code})
      fail($sformatf("recalibration plan ends on %0d, power-up plan on %0d", plan_result[5:0],
                     plan_code));
  endtask

  // MODE REFERENCE
  // Replays the plans edge by edge and follows pd and cal_req as the port table describes. A pd
  // pulse is caught at once and held until the synchroniser has seen it, except before the
  // first edge after reset, and cal_done stays blanked from pd rising until the logic sleeps.
  typedef enum {SEARCHING, CALIBRATED, ASLEEP, WAKING} mode_t;

  mode_t      ref_mode;
  bit         ref_recal;
  int         ref_step;
  int         ref_wake;
  bit         ref_calibrated;
  bit         ref_pending;
  logic [5:0] ref_code;
  logic [5:0] ref_kept;
  logic       ref_done;
  logic       ref_fault;
  logic       ref_pd_caught;
  logic       ref_pd_armed;
  logic       ref_pd_meta;
  logic       ref_pd_sync;
  logic       ref_req_last;
  bit         ref_blank;
  bit         mode_check = 1'b0;

  function automatic void ref_sleep(input bit request);
    ref_pending = ref_pending || request || (ref_mode == SEARCHING && ref_recal);
    ref_mode    = ASLEEP;
    ref_code    = ref_kept;
    ref_done    = 1'b0;
    ref_blank   = 1'b0;
  endfunction

  always @(posedge pd or posedge rst_n) begin
    if (pd && rst_n) begin
      ref_pd_caught = 1'b1;
      ref_blank     = 1'b1;
    end
  end

  function automatic void ref_start(input bit recal);
    ref_mode    = SEARCHING;
    ref_recal   = recal;
    ref_step    = 0;
    ref_pending = 1'b0;
    ref_done    = 1'b0;
    if (recal)
      ref_code = recal_plan[0];
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_mode       = SEARCHING;
      ref_recal      = 1'b0;
      ref_step       = 0;
      ref_wake       = 0;
      ref_calibrated = 1'b0;
      ref_pending    = 1'b0;
      ref_code       = '0;
      ref_kept       = '0;
      ref_done       = 1'b0;
      ref_fault      = 1'b0;
      ref_pd_caught  = 1'b0;
      ref_pd_armed   = 1'b0;
      ref_pd_meta    = 1'b0;
      ref_pd_sync    = 1'b0;
      ref_req_last   = 1'b0;
      ref_blank      = 1'b0;
    end else begin
      bit seen;
      bit request;
      bit caught;
      seen          = ref_pd_sync;
      request       = cal_req && !ref_req_last;
      caught        = pd || (ref_pd_caught && ref_pd_armed && !ref_pd_sync);
      if (!ref_pd_armed && !caught)
        ref_blank = 1'b0;
      ref_pd_caught = caught;
      ref_pd_armed  = 1'b1;
      ref_pd_sync   = ref_pd_meta;
      ref_pd_meta   = caught;
      ref_req_last  = cal_req;

      case (ref_mode)
        SEARCHING: begin
          if (seen) begin
            ref_sleep(request);
          end else begin
            ref_step++;
            ref_code = ref_recal ? recal_plan[ref_step] : powerup_plan[ref_step];
            if (ref_step == (ref_recal ? recal_length : powerup_length)) begin
              ref_mode       = CALIBRATED;
              ref_done       = 1'b1;
              ref_fault      = plan_fault;
              ref_kept       = ref_code;
              ref_calibrated = 1'b1;
            end
          end
        end

        CALIBRATED: begin
          if (seen) begin
            ref_sleep(request);
          end else if (request) begin
            ref_start(1'b1);
          end
        end

        ASLEEP: begin
          ref_pending = ref_pending || request;
          ref_blank   = 1'b0;
          if (!seen) begin
            ref_mode = WAKING;
            ref_wake = 0;
          end
        end

        WAKING: begin
          if (seen) begin
            ref_sleep(request);
          end else begin
            ref_pending = ref_pending || request;
            ref_wake++;
            if (ref_wake == WAKE_CYCLES) begin
              if (!ref_calibrated) begin
                ref_start(1'b0);
              end else if (ref_pending) begin
                ref_start(1'b1);
              end else begin
                ref_mode = CALIBRATED;
                ref_done = 1'b1;
              end
            end
          end
        end
      endcase
    end
  end

  // MODE CHECKS
  task automatic check_outputs(input string when);
    logic expected_done = ref_done && !ref_blank && !pd && rst_n;
    if (code !== ref_code || cal_done !== expected_done || cal_fault !== ref_fault)
      fail($sformatf("%s at %0.1f ns: code=%0d done=%b fault=%b, expected code=%0d done=%b fault=%b",
                     when, $realtime, code, cal_done, cal_fault, ref_code, expected_done,
                     ref_fault));
  endtask

  always @(posedge clk) begin
    #1;
    if (mode_check)
      check_outputs("edge");
  end

  // cal_done must follow pd and rst_n at once, with or without a clock.
  always @(pd or rst_n) begin
    #0.01;
    if (mode_check)
      check_outputs(pick(pd, "pd rise", pick(rst_n, "pd fall or release", "reset")));
  end

  // EVENT DRIVERS
  // Each event starts 1 ns after an edge and returns 1 ns after a later one. Waits go by
  // time on the grid of edges, so they work with the clock stopped too.
  bit    stop_in_power_down = 1'b0;
  int    order_gaps[3] = '{2, 9, 35};
  string event_names[3] = '{"pd", "cal_req", "rst_n"};
  int pd_rises = 0;
  int landings[3][5];                  // event (pd, cal_req, rst_n) by mode it landed in

  function automatic int landing_mode();
    case (ref_mode)
      SEARCHING:  return ref_recal ? 2 : 0;
      CALIBRATED: return 1;
      ASLEEP:     return 3;
      default:    return 4;
    endcase
  endfunction

  task automatic wait_cycles(input int cycles);
    #(period * cycles);
  endtask

  task automatic toggle_pd();
    landings[0][landing_mode()]++;
    #(period / 3.0);
    pd = !pd;
    if (pd) begin
      int rise = ++pd_rises;
      fork
        begin
          #(5.0 * period);
          if (stop_in_power_down && pd && pd_rises == rise)
            clock_on = 1'b0;
        end
      join_none
    end else begin
      clock_on = 1'b1;
    end
    #(period - period / 3.0);
  endtask

  // High for two edges. With the clock stopped neither the logic nor the reference sees it.
  task automatic request_calibration();
    if (clock_on)
      landings[1][landing_mode()]++;
    cal_req = 1'b1;
    fork
      begin
        #(2.0 * period);
        cal_req = 1'b0;
      end
    join_none
    #(period);
  endtask

  task automatic pulse_reset();
    landings[2][landing_mode()]++;
    #(period * 0.37);
    rst_n = 1'b0;
    #(period * 1.5);
    rst_n = 1'b1;
    #(period * 0.13);
  endtask

  task automatic apply_event(input int event_code);
    case (event_code)
      0: toggle_pd();
      1: request_calibration();
      default: pulse_reset();
    endcase
  endtask

  // Edges from now until cal_done is high, at most limit.
  task automatic edges_to_done(output int taken, input int limit);
    taken = 0;
    while (cal_done !== 1'b1 && taken < limit) begin
      @(posedge clk);
      #1;
      taken++;
    end
  endtask

  // Resets, calibrates at power-up if asked, and leaves the time just after an edge.
  task automatic start_mode_case(input int trip_code, input bit calibrate);
    @(negedge clk);
    mode_check = 1'b0;
    rst_n      = 1'b0;
    pd         = 1'b0;
    clock_on   = 1'b1;
    trip       = trip_code;
    flip_votes = '0;
    held       = 1'b0;
    plan_searches(trip_code);
    #1;
    mode_check = 1'b1;
    repeat (2) @(posedge clk);
    #(period / 3.0);
    rst_n = 1'b1;
    @(posedge clk);
    #1;
    if (calibrate) begin
      repeat (CAL_CYCLES + 2) @(posedge clk);
      #1;
    end
  endtask

  // Lets the logic come to rest and checks that it ends calibrated on the planned code.
  // A last power-down then shows that no stale request is left behind.
  task automatic finish_mode_case(input string what);
    int taken;
    cal_req = 1'b0;
    if (pd)
      toggle_pd();
    wait_cycles(3 + WAKE_CYCLES + 2 * CAL_CYCLES + 10);
    if (ref_mode != CALIBRATED || cal_done !== 1'b1 || code !== plan_code)
      fail($sformatf("%s: ended with code=%0d done=%b", what, code, cal_done));
    toggle_pd();
    wait_cycles(10);
    toggle_pd();
    edges_to_done(taken, 3 * CAL_CYCLES);
    if (taken != 3 + WAKE_CYCLES - 1)
      fail($sformatf("%s: cal_done %0d edges after the last pd fall", what, taken + 1));
    mode_check = 1'b0;
  endtask

  // Brings the logic to one of the five modes and applies the three events in the given
  // order, with a gap after each.
  task automatic order_case(input int first, input int second, input int third, input int start,
                            input int gap, input int trip_code);
    string what = $sformatf("order %0d%0d%0d from mode %0d, gap %0d, clock %s", first, second,
                            third, start, gap, pick(stop_in_power_down, "stopped", "running"));
    begin_case(what);
    start_mode_case(trip_code, start != 0);
    case (start)
      0: wait_cycles(10 + gap);
      2: begin
        request_calibration();
        wait_cycles(5 + gap);
      end
      3: begin
        toggle_pd();
        wait_cycles(8 + gap);
      end
      4: begin
        toggle_pd();
        wait_cycles(8);
        toggle_pd();
        wait_cycles(3 + gap % WAKE_CYCLES);
      end
      default: wait_cycles(gap);
    endcase

    apply_event(first);
    wait_cycles(gap);
    apply_event(second);
    wait_cycles(gap);
    apply_event(third);
    wait_cycles(gap);
    finish_mode_case(what);
  endtask

  // DARK PULSE CASES
  // Runs one recalibration with pulses placed against the edges of one vote, and checks
  // the code and how many votes the pulses added.
  task automatic pulse_case(input string what, input int trip_code, input int vote,
                            input real start_ns, input int added_votes);
    int taken;
    begin_case(what);
    start_mode_case(trip_code, 1'b1);
    mode_check = 1'b0;
    request_calibration();
    // Now is 1 ns after the request edge. The first votes of bit 5 set their trials 4, 6 and 8
    // edges after it.
    dark_pulse(period * (4 + 2 * vote) + start_ns - 1.0);
    taken = 0;
    while (cal_done !== 1'b1 && taken < 2 * CAL_CYCLES) begin
      @(posedge clk);
      #1;
      taken++;
    end
    if (code !== plan_code || cal_fault !== plan_fault)
      fail($sformatf("%s: code=%0d fault=%b, expected %0d and %b", what, code, cal_fault,
                     plan_code, plan_fault));
    if (taken != recal_length + 2 * added_votes)
      fail($sformatf("%s: %0d edges from the request, expected %0d", what, taken,
                     recal_length + 2 * added_votes));
    $display("%s: %0d extra votes, code %0d", what, (taken - recal_length) / 2, code);
  endtask

  // Resets the calibrated logic among dark pulses, one on the first sampling edge of every bit.
  // A pulse that lifts a miss to the trip costs that bit one more vote and never decides it.
  task automatic reset_among_pulses_case(input int trip_code);
    logic [VOTES-1:0] lifted = '0;
    int   found = trip_code;           // the search ends on the trip code
    int   length;
    int   taken;
    int   turned = 0;
    begin_case($sformatf("reset among dark pulses at trip %0d", trip_code));
    start_mode_case(trip_code, 1'b1);
    mode_check = 1'b0;

    for (int index = 5; index >= 0; index--) begin
      int trial = (found & ~((2 << index) - 1)) | ((1 << index) - 1);
      if (trial < trip_code && trial + PULSE_CODES >= trip_code) begin
        lifted[3 * (5 - index)] = 1'b1;
        turned++;
      end
    end
    length = plan_powerup(trip_code, lifted);

    wait_cycles(20);
    #(period * 0.37);
    rst_n = 1'b0;
    #(period * 1.5);
    rst_n = 1'b1;

    // Each pulse is centred on its sampling edge.
    fork
      for (int edge_index = 1; edge_index < length; edge_index++) begin
        @(posedge clk);
        for (int index = 0; index < 6; index++)
          if (plan_samples[3 * index] == edge_index + 1)
            dark_pulse(period - PULSE_NS / 2.0);
      end
    join_none

    edges_to_done(taken, 2 * CAL_CYCLES);
    if (code !== plan_code || cal_fault !== plan_fault)
      fail($sformatf("reset among dark pulses at trip %0d: code=%0d fault=%b, expected %0d and %b",
                     trip_code, code, cal_fault, plan_code, plan_fault));
    if (taken != length)
      fail($sformatf("reset among dark pulses at trip %0d: cal_done %0d edges after release, expected %0d",
                     trip_code, taken, length));
    $display("reset among dark pulses at trip %0d: %0d votes lifted, code %0d, cal_done after %0d edges (%0d without pulses)",
             trip_code, turned, code, taken, powerup_length);
    finish_mode_case("reset among dark pulses");
  endtask

  // DARK PULSE MONTE CARLO
  // Votes of searches against the clean answer of the same comparator, by where the trial code
  // sits: in the band, under it within a pulse, or further down. A vote is read on an odd phase
  // from 3 on.
  localparam int RUN_SLOT = 100;       // cycles a run, the longest search with its reset included

  int votes_seen[3];
  int votes_spoiled[3];
  bit counting_votes = 1'b0;
  int pulse_seed;
  bit pulses_running = 1'b0;
  bit generator_busy = 1'b0;

  always @(posedge clk) begin
    if (counting_votes && dut.state == dut.VOTE && dut.phase[0] && dut.phase != 1) begin
      int trial;
      int where;
      trial = dut.trial;
      where = (trial >= trip - HYSTERESIS) ? 0 : (trial + PULSE_CODES >= trip) ? 1 : 2;
      if (trial < trip) begin
        votes_seen[where]++;
        if (dut.hit_sync)
          votes_spoiled[where]++;
      end
    end
  end

  // Recalibrations on requests, or power-up searches after a reset. Trips run from the margin
  // to 62, where cal_fault stays low. Trips of 3 and under would also park at code 0 inside the
  // band, where a latched hit is never released.
  // Each run starts on a slot of its own, and trips and pulses draw from seeds of their own, so
  // another version of the logic meets the same trips and the same pulses at the same times.
  task automatic monte_carlo(input bit after_reset);
    string what = pick(after_reset, "power-up searches after a reset", "recalibrations");
    int    dark_gap_ns = 1000;         // 1e6/s
    int    runs = 1000;
    int    trip_seed = 11;
    int    changed = 0;
    int    by_codes[64];
    int    longer = 0;
    real   expected_changed = 0.0;     // three votes a bit
    real   expected_single = 0.0;      // one vote on bits 5 to 3, a majority of three below
    real   window[3] = '{PULSE_NS + period - answer_delay, PULSE_NS, 0.0};
    real   spoil[3];

    void'($value$plusargs("dark_gap_ns=%d", dark_gap_ns));
    if (after_reset)
      void'($value$plusargs("resets=%d", runs));
    else
      void'($value$plusargs("recals=%d", runs));
    foreach (spoil[where])
      spoil[where] = 1.0 - $exp(-window[where] / dark_gap_ns);
    close_case();
    case_name = {"Monte Carlo of ", what};
    start_mode_case(40, 1'b1);
    mode_check = 1'b0;
    foreach (by_codes[index])
      by_codes[index] = 0;
    foreach (votes_seen[where]) begin
      votes_seen[where]    = 0;
      votes_spoiled[where] = 0;
    end

    pulse_seed     = 23;
    pulses_running = 1'b1;
    generator_busy = 1'b1;
    fork
      begin
        while (pulses_running) begin
          #($dist_exponential(pulse_seed, dark_gap_ns) + 0.5);
          dark_pulse(0.0);
        end
        generator_busy = 1'b0;
      end
    join_none

    counting_votes = 1'b1;
    for (int run = 0; run < runs; run++) begin
      int      trip_code = MARGIN + $unsigned($random(trip_seed)) % (63 - MARGIN);
      int      found = trip_code;
      int      taken = 0;
      realtime slot_end = $realtime + RUN_SLOT * period;
      real     right_three = 1.0;
      real     right_single = 1.0;
      trip = trip_code;
      plan_searches(trip_code);

      // The votes' windows never overlap, so a run keeps its clean code only if every bit whose
      // clean answer is a miss reads it, and the first bit read wrong moves the code.
      for (int index = 5; index >= 0; index--) begin
        int trial = (found & ~((2 << index) - 1)) | ((1 << index) - 1);
        if (trial < trip_code) begin
          int  where = (trial >= trip_code - HYSTERESIS) ? 0 :
                       (trial + PULSE_CODES >= trip_code) ? 1 : 2;
          real p = spoil[where];
          right_three  *= 1.0 - p ** 3;
          right_single *= 1.0 - ((index >= 3) ? p : 3.0 * p ** 2 - 2.0 * p ** 3);
        end
      end
      expected_changed += 1.0 - right_three;
      expected_single  += 1.0 - right_single;

      wait_cycles(3);
      if (after_reset) begin
        #(period * 0.37);
        rst_n = 1'b0;
        #(period * 1.5);
        rst_n = 1'b1;
      end else begin
        request_calibration();
      end
      while (cal_done !== 1'b1 && taken < 2 * CAL_CYCLES) begin
        @(posedge clk);
        #1;
        taken++;
      end
      if (cal_done !== 1'b1)
        fail($sformatf("Monte Carlo run %0d: no cal_done", run));
      if (taken > (after_reset ? powerup_length : recal_length))
        longer++;
      if (code !== plan_code) begin
        changed++;
        by_codes[(int'(plan_code) - int'(code) + 64) % 64]++;
      end
      if ($realtime < slot_end)
        #(slot_end - $realtime);
      else
        fail($sformatf("Monte Carlo run %0d: longer than its slot", run));
    end
    counting_votes = 1'b0;
    pulses_running = 1'b0;
    wait (!generator_busy);

    $display("dark pulse Monte Carlo, %s: %0d runs, %0.3g pulses a second of %0.0f ns, trip seed 11, pulse seed 23",
             what, runs, 1e9 / dark_gap_ns, PULSE_NS);
    $display("  votes on a clean miss read as hit: in the band %0d of %0d (%0.2f %%, %0.2f %% expected in %0.0f ns)",
             votes_spoiled[0], votes_seen[0], 100.0 * votes_spoiled[0] / votes_seen[0],
             100.0 * spoil[0], window[0]);
    $display("  under the band within a pulse %0d of %0d (%0.2f %%, %0.2f %% expected in %0.0f ns), further down %0d of %0d",
             votes_spoiled[1], votes_seen[1], 100.0 * votes_spoiled[1] / votes_seen[1],
             100.0 * spoil[1], window[1], votes_spoiled[2], votes_seen[2]);
    $display("  searches longer than without pulses %0d, on another code %0d",
             longer, changed);
    $display("  expected on another code: %0.2f with three votes a bit, %0.2f with one vote on bits 5 to 3 and a majority below",
             expected_changed, expected_single);
    for (int delta = 1; delta < 64; delta++)
      if (by_codes[delta] > 0)
        $display("  %0d codes under the clean result: %0d", delta, by_codes[delta]);
  endtask

  // NAMED MODE CASES
  int recal_shortest = 1000;
  int recal_longest = 0;

  task automatic recal_time_case(input int trip_code);
    int taken;
    begin_case($sformatf("recalibration at trip %0d", trip_code));
    start_mode_case(trip_code, 1'b1);
    request_calibration();
    edges_to_done(taken, 2 * CAL_CYCLES);
    if (taken != recal_length)
      fail($sformatf("recalibration at trip %0d: %0d edges from the request edge, planned %0d",
                     trip_code, taken, recal_length));
    // cal_req rose one cycle before its edge
    if ((taken + 1) * period - 1.0 > 10000.0)
      fail($sformatf("recalibration at trip %0d: %0.0f ns from cal_req to cal_done", trip_code,
                     (taken + 1) * period - 1.0));
    recal_shortest = (taken < recal_shortest) ? taken : recal_shortest;
    recal_longest  = (taken > recal_longest) ? taken : recal_longest;
    finish_mode_case($sformatf("recalibration at trip %0d", trip_code));
  endtask

  // Power-down from the calibrated state, with or without a request while it lasts.
  task automatic power_down_case(input int trip_code, input bit stop_clock, input bit with_request);
    int taken;
    int expected;
    logic [5:0] kept_code;
    begin_case($sformatf("power-down at trip %0d, clock %s, request %b", trip_code,
                         pick(stop_clock, "stopped", "running"), with_request));
    stop_in_power_down = stop_clock;
    start_mode_case(trip_code, 1'b1);
    kept_code = code;
    toggle_pd();
    wait_cycles(200);
    if (stop_clock && (clock_on || clk !== 1'b0))
      fail("clock still running in power-down");
    if (code !== kept_code || cal_done !== 1'b0)
      fail($sformatf("power-down: code %0d, was %0d, cal_done=%b", code, kept_code, cal_done));
    if (with_request) begin
      request_calibration();
      wait_cycles(20);
    end
    toggle_pd();
    // Two synchroniser edges and the one that starts the wake, 1 ns before the next edge.
    expected = 3 + WAKE_CYCLES + (with_request ? recal_length : 0) - 1;
    edges_to_done(taken, 3 * CAL_CYCLES);
    if (taken != expected)
      fail($sformatf("power-down (request %b): cal_done %0d edges after pd fell, expected %0d",
                     with_request, taken + 1, expected + 1));
    if (!with_request && code !== kept_code)
      fail($sformatf("power-down: code %0d after the wake, was %0d", code, kept_code));
    $display("pd fall to cal_done, %s, %s: %0d edges", pick(with_request, "request pending", "no request"),
             pick(stop_clock, "clock stopped", "clock running"), taken + 1);
    stop_in_power_down = 1'b0;
    finish_mode_case("power-down");
  endtask

  // Power-down during a search: the DAC goes back to the kept code and the search reruns
  // after the wake.
  task automatic interrupted_case(input int trip_code, input bit recal, input int after);
    int taken;
    int expected;
    begin_case($sformatf("pd %0d cycles into a %s search", after,
                         pick(recal, "recalibration", "power-up")));
    start_mode_case(trip_code, recal);
    if (recal)
      request_calibration();
    wait_cycles(after);
    toggle_pd();
    wait_cycles(20);
    toggle_pd();
    expected = 3 + WAKE_CYCLES + (recal ? recal_length : powerup_length) - 1;
    edges_to_done(taken, 3 * CAL_CYCLES);
    if (taken != expected)
      fail($sformatf("pd %0d cycles into a %s search: cal_done %0d edges after pd fell, expected %0d",
                     after, pick(recal, "recalibration", "power-up"), taken + 1, expected + 1));
    finish_mode_case("power-down during a search");
  endtask

  // cal_req held high starts one recalibration, and none if it was high through reset.
  task automatic held_request_case(input int trip_code, input bit through_reset);
    begin_case(pick(through_reset, "cal_req held high through reset", "cal_req held high"));
    if (through_reset) begin
      cal_req = 1'b1;
      start_mode_case(trip_code, 1'b0);
      wait_cycles(CAL_CYCLES + 20);
    end else begin
      start_mode_case(trip_code, 1'b1);
      cal_req = 1'b1;
      wait_cycles(2 * CAL_CYCLES);
    end
    finish_mode_case("cal_req held high");
  endtask

  // A request on the edges around the end of the wake. offset 31 puts it on the last one.
  task automatic wake_end_request_case(input int trip_code, input int offset);
    int taken;
    begin_case($sformatf("request %0d cycles after pd fell", offset));
    start_mode_case(trip_code, 1'b1);
    toggle_pd();
    wait_cycles(10);
    toggle_pd();
    wait_cycles(offset);
    request_calibration();
    edges_to_done(taken, 3 * CAL_CYCLES);
    if (offset < 31 && taken != recal_length + 31 - offset)
      fail($sformatf("request %0d edges into the wake: cal_done %0d edges later", offset, taken));
    finish_mode_case("request at the end of the wake");
  endtask

  // A request during a search changes nothing.
  task automatic ignored_request_case(input int trip_code, input bit recal, input int after);
    int taken;
    begin_case($sformatf("request %0d cycles into a %s search", after,
                         pick(recal, "recalibration", "power-up")));
    start_mode_case(trip_code, recal);
    if (recal)
      request_calibration();
    wait_cycles(after);
    request_calibration();
    edges_to_done(taken, 3 * CAL_CYCLES);
    if (taken != (recal ? recal_length : powerup_length - 1) - after - 1)
      fail($sformatf("request %0d cycles into a %s search: cal_done %0d edges later", after,
                     pick(recal, "recalibration", "power-up"), taken));
    finish_mode_case("request during a search");
  endtask

  // SHORT PD PULSES
  // 20 ns pulses on pd, the first start_ns after an edge, a second one gap edges later if gap
  // is not 0. The logic must sleep and go through a whole wake after the last pulse, with
  // cal_done low from the first rising edge of pd, and come back to the kept code or finish
  // the interrupted recalibration.
  task automatic short_pd_case(input string what, input int trip_code, input bit during_recal,
                               input real start_ns, input int gap);
    int    taken = 0;
    bit    slept = 1'b0;
    bit    rose_early = 1'b0;
    realtime last_fall;
    realtime done_rise;
    logic [5:0] kept_code;
    begin_case(what);
    start_mode_case(trip_code, 1'b1);
    kept_code = code;
    if (during_recal) begin
      request_calibration();
      wait_cycles(9);
    end

    #(start_ns - 1.0);
    pd = 1'b1;
    #20;
    pd = 1'b0;
    if (gap > 0) begin
      #(gap * period - 20.0);
      pd = 1'b1;
      #20;
      pd = 1'b0;
    end
    last_fall = $realtime;

    while (cal_done !== 1'b1 && taken < 3 * CAL_CYCLES) begin
      @(posedge clk);
      #1;
      taken++;
      if (dut.state == dut.SLEEP)
        slept = 1'b1;
    end
    done_rise = $realtime;
    if (!slept)
      fail($sformatf("%s: the logic never slept", what));
    // Edges are checked 1 ns after they happen, so cal_done rose on the edge before.
    if (done_rise - 1.0 - last_fall < WAKE_CYCLES * period)
      fail($sformatf("%s: cal_done %0.0f ns after pd fell, under a whole wake", what,
                     done_rise - 1.0 - last_fall));
    if (!during_recal && code !== kept_code)
      fail($sformatf("%s: code %0d after the wake, was %0d", what, code, kept_code));
    $display("%s: cal_done %0.0f ns after pd last fell, code %0d", what,
             done_rise - 1.0 - last_fall, code);
    finish_mode_case(what);
  endtask

  // CASES
  task automatic checked_cases();
    // Every trip code and a comparator stuck low, clean votes at 10 MHz.
    for (int trip_code = 0; trip_code <= NEVER; trip_code++)
      run_case(trip_code, '0);

    // One wrong vote in each of bits 2 to 0. A false hit costs the bit a vote, a false miss
    // decides it.
    for (int trip_code = 0; trip_code <= NEVER; trip_code++)
      run_case(trip_code, one_flip_per_low_bit());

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

    // Every order of pd, cal_req and rst_n, the first of them landing in each mode.
    for (int stop = 0; stop < 2; stop++) begin
      stop_in_power_down = stop;
      for (int permutation = 0; permutation < 6; permutation++) begin
        int first;
        int second;
        first  = permutation / 2;
        second = (first + 1 + permutation % 2) % 3;
        for (int start = 0; start < 5; start++)
          foreach (order_gaps[gap])
            order_case(first, second, 3 - first - second, start, order_gaps[gap], 20 + cases % 14);
      end
    end
    stop_in_power_down = 1'b0;

    $display("event landings (power-up search, calibrated, recalibration, power-down, wake):");
    for (int event_code = 0; event_code < 3; event_code++) begin
      $display("  %s %0d %0d %0d %0d %0d", event_names[event_code], landings[event_code][0],
               landings[event_code][1], landings[event_code][2], landings[event_code][3],
               landings[event_code][4]);
      for (int mode = 0; mode < 5; mode++)
        if (landings[event_code][mode] == 0)
          fail($sformatf("%s never landed in mode %0d", event_names[event_code], mode));
    end

    for (int trip_code = 0; trip_code <= NEVER; trip_code++)
      recal_time_case(trip_code);

    power_down_case(33, 1'b0, 1'b0);
    power_down_case(33, 1'b1, 1'b0);
    power_down_case(33, 1'b0, 1'b1);
    power_down_case(47, 1'b0, 1'b1);
    interrupted_case(33, 1'b0, 5);
    interrupted_case(33, 1'b0, 60);
    interrupted_case(33, 1'b1, 2);
    interrupted_case(20, 1'b1, 40);
    for (int offset = 28; offset <= 33; offset++)
      wake_end_request_case(27, offset);
    held_request_case(33, 1'b0);
    held_request_case(33, 1'b1);
    ignored_request_case(33, 1'b0, 5);
    ignored_request_case(33, 1'b0, 40);
    ignored_request_case(33, 1'b1, 30);
    ignored_request_case(20, 1'b1, 38);

    pulse_case("pulse on a sampling edge under the band", 40, 0, period - 25.0, 1);
    pulse_case("pulse inside a vote window within the band", 33, 0, 45.0, 1);
    pulse_case("pulse over the park code alone", 33, 0, -40.0, 0);
    reset_among_pulses_case(20);
    reset_among_pulses_case(33);
    reset_among_pulses_case(40);
    reset_among_pulses_case(47);
    reset_among_pulses_case(58);

    short_pd_case("20 ns pd pulse between two edges", 33, 1'b0, 40.0, 0);
    short_pd_case("20 ns pd pulse across an edge", 33, 1'b0, 90.0, 0);
    short_pd_case("20 ns pd pulse during a recalibration", 40, 1'b1, 40.0, 0);
    for (int gap = 1; gap <= 6; gap++)
      short_pd_case($sformatf("two 20 ns pd pulses %0d edges apart", gap), 33, 1'b0, 40.0, gap);
  endtask

  // SEQUENCE
  initial begin
    rst_n = 1'b1;
    #(period / 4.0);
    rst_n = 1'b0;
    #0.5;
    monitor_on   = 1'b1;
    all_failures = $test$plusargs("all_failures");

    // +monte_carlo_only runs the Monte Carlo alone, for instance on an earlier version of the logic.
    if (!$test$plusargs("monte_carlo_only"))
      checked_cases();

    monte_carlo(1'b0);
    monte_carlo(1'b1);
    close_case();

    if (failed_cases > 0)
      $display("cases with failures: %0d of %0d", failed_cases, cases);
    if (cases > 0) begin
      $display("cycles from reset release to cal_done, %0d to %0d (%0d to %0d with cal_fault low)",
               powerup_shortest, powerup_longest, clean_shortest, clean_longest);
      $display("cycles from the request edge to cal_done in a recalibration, %0d to %0d",
               recal_shortest, recal_longest);
    end
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // Longer Monte Carlo runs add their slots.
  initial begin
    int  runs;
    real limit_ns;
    limit_ns = 200e6;
    if ($value$plusargs("recals=%d", runs))
      limit_ns += runs * RUN_SLOT * period;
    if ($value$plusargs("resets=%d", runs))
      limit_ns += runs * RUN_SLOT * period;
    #(limit_ns);
    $display("timeout");
    $fatal(1, "timeout");
  end

endmodule
