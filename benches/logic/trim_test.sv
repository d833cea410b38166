// Trim search testbench around the model
`timescale 1ps / 1fs

module trim_test;

  localparam real CARRIER_PS = 416.667;
  localparam real CLOCK_600_PS = 1666.667;
  localparam real CLOCK_800_PS = 1250.0;
  localparam int PRINTED_FAILURES = 40;
  localparam int LAST_CODE = 31;
  localparam int MID_CODE = 16;

  // Keep every code's skew this far from a detector's threshold, so the model's edge timing and the
  // bench's arithmetic cannot disagree on a decision
  localparam real MARGIN_PS = 0.05;

  // CLK edges after the first one that samples TRIM_START high
  // The search starts two edges later, behind the synchroniser, and takes ten steps of four edges.
  localparam int STEP_EDGES = 4;
  localparam int START_EDGE = 2;
  localparam int PASS_A_END_EDGE = START_EDGE + 5 * STEP_EDGES;
  localparam int DONE_EDGE = START_EDGE + 10 * STEP_EDGES;

  logic rfin = 1'b0, en = 1'b0, mode = 1'b0, clk = 1'b0;
  logic rst_n = 1'b0, trim_start = 1'b0, code_load = 1'b0;
  logic [4:0] code_in = 5'b00000;
  logic [4:0] code;
  logic trim_done, trim_range;

  yerlin_model dut (.*);

  // Carrier and trim clock, not related in phase
  real clock_ps = CLOCK_600_PS;

  always #(CARRIER_PS / 2) rfin = !rfin;

  initial begin
    #(357.0);
    forever #(clock_ps / 2) clk = !clk;
  end

  // Check bookkeeping
  int checks = 0;
  int failures = 0;
  string part, case_label, label;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= PRINTED_FAILURES) $display("fail: %s: %s", label, what);
    end
  endtask

  task automatic setup_error(input string what);
    $display("error: %s", what);
    $finish;
  endtask

  // Pass codes as the search decides them, read where the cosimulation wrapper reads them
  int got_a, got_b;

  always @(negedge clk)
    if (dut.search.last_due) begin
      if (dut.search.pass_a) got_a = dut.search.decided_last;
      if (dut.search.pass_b) got_b = dut.search.decided_last;
    end

  // Expected search results
  // Pass A keeps a code while GN still leads at the detector (GN minus GP rising below the pd_a
  // offset); pass B keeps it while GP minus GN falling is not yet below the pd_b offset. Over a table
  // that moves GN later with every code, a binary search ends at the highest code that still keeps,
  // or at 00000 when none does.
  function automatic bit keeps(input bit rising, input int at_code);
    if (rising) return -dut.skew_rise_ps(at_code) < dut.pd_a_offset_ps;
    return dut.skew_fall_ps(at_code) >= dut.pd_b_offset_ps;
  endfunction

  function automatic int pass_code(input bit rising);
    int result = 0;
    for (int c = 1; c <= LAST_CODE; c++)
      if (keeps(rising, c)) result = c;
    return result;
  endfunction

  function automatic bit at_limit(input int pass);
    return pass == 0 || pass == LAST_CODE;
  endfunction

  // Trial code of a step: the bits above it as the pass ends, its own bit set, the rest clear
  function automatic int trial(input int pass, input int step);
    int bit_index = 4 - step;
    return ((pass >> (bit_index + 1)) << (bit_index + 1)) | (1 << bit_index);
  endfunction

  // Closest approach of any code's skew to a detector threshold
  function automatic real margin_ps();
    real closest = 1.0e9, distance;
    for (int c = 0; c <= LAST_CODE; c++) begin
      distance = $abs(-dut.skew_rise_ps(c) - dut.pd_a_offset_ps);
      if (distance < closest) closest = distance;
      distance = $abs(dut.skew_fall_ps(c) - dut.pd_b_offset_ps);
      if (distance < closest) closest = distance;
    end
    return closest;
  endfunction

  // Coverage of the complete searches
  int low_a = 0, high_a = 0, low_b = 0, high_b = 0, only_a = 0, only_b = 0, in_range = 0, odd_sum = 0;

  // Set the skew, duty difference and detector offsets of a case
  // A case whose threshold falls within the margin of a code moves its skew by 0.31 ps.
  task automatic set_case(input real shift, input real duty, input real offset_a, input real offset_b);
    dut.gp_duty_ps = duty;
    dut.pd_a_offset_ps = offset_a;
    dut.pd_b_offset_ps = offset_b;
    dut.gp_shift_ps = shift;
    for (int tries = 0; tries < 8 && margin_ps() < MARGIN_PS; tries++) dut.gp_shift_ps += 0.31;
    if (margin_ps() < MARGIN_PS) setup_error($sformatf("no shift near %.2f ps clears the margin", shift));
    case_label = $sformatf("shift %.2f ps, duty %.2f ps, offsets %.2f/%.2f ps, CLK %.0f MHz", dut.gp_shift_ps,
                           duty, offset_a, offset_b, 1.0e6 / clock_ps);

    // Let edges already in the paths pass
    repeat (2) @(negedge clk);
  endtask

  // Run one search, stopped by CODE_LOAD or RST_N at edge stop_at when asked, or with TRIM_START held
  // high to edge stop_at
  // TRIM_DONE is high when a search has run to its end and loaded its mean since the last reset or
  // TRIM_START. A CODE_LOAD from the edge that starts the search to the edge that would load the mean
  // stops the search, so TRIM_DONE stays low after it, while a load after TRIM_DONE leaves it high.
  // TRIM_RANGE reports the passes that ended before the load.
  typedef enum {COMPLETE, HELD, LOADED, RESET} ending_t;

  task automatic run_search(input ending_t ending, input int stop_at, input int load_value);
    int a, b, mean, last_edge, step;
    bit range_a, range, stopped, complete;
    bit done_low = 1'b1, range_low_a = 1'b1, range_early = 1'b1, done_high = 1'b1;
    bit final_code = 1'b1, final_range = 1'b1, held_code = 1'b1, held_done = 1'b1, held_range = 1'b1;
    bit steps[10];
    int shown[10];
    bit load_done, load_range;

    a = pass_code(1'b1);
    b = pass_code(1'b0);
    // Round a mean that falls halfway up
    mean = (a + b + 1) / 2;
    range_a = at_limit(a);
    range = range_a || at_limit(b);
    foreach (steps[k]) steps[k] = 1'b1;
    load_done = stop_at > DONE_EDGE;
    load_range = stop_at > DONE_EDGE ? range : (stop_at > PASS_A_END_EDGE ? range_a : 1'b0);
    last_edge = (ending == COMPLETE) ? DONE_EDGE + 3 : ((stop_at > DONE_EDGE ? stop_at : DONE_EDGE) + 6);
    complete = ending == COMPLETE || ending == HELD;
    got_a = -1;
    got_b = -1;
    stopped = 1'b0;
    label = {part, ", ", case_label};
    if (ending == LOADED) label = $sformatf("%s, CODE_LOAD at edge %0d", label, stop_at);
    if (ending == RESET) label = $sformatf("%s, RST_N at edge %0d", label, stop_at);
    if (ending == HELD) label = $sformatf("%s, TRIM_START held to edge %0d", label, stop_at);

    // Raise TRIM_START for two cycles
    @(negedge clk) trim_start = 1'b1;
    for (int edge_number = 0; edge_number <= last_edge; edge_number++) begin
      if (edge_number == (ending == HELD ? stop_at : 2)) trim_start = 1'b0;
      if (ending == LOADED) begin
        code_load = (edge_number == stop_at);
        code_in = load_value[4:0];
      end
      @(negedge clk);
      if (!complete && edge_number == stop_at) stopped = 1'b1;

      // Reset between clock edges
      if (ending == RESET && edge_number == stop_at) begin
        #(clock_ps / 8) rst_n = 1'b0;
        #(clock_ps / 16);
        check(code === MID_CODE && trim_done === 1'b0 && trim_range === 1'b0,
              $sformatf("at reset: CODE %b TRIM_DONE %b TRIM_RANGE %b", code, trim_done, trim_range));
        repeat (2) @(negedge clk);
        #(clock_ps / 8) rst_n = 1'b1;
        continue;
      end

      if (stopped) begin
        if (ending == LOADED) begin
          held_code &= code === load_value[4:0];
          held_done &= trim_done === load_done;
          held_range &= trim_range === load_range;
        end else begin
          held_code &= code === MID_CODE;
          held_done &= trim_done === 1'b0;
          held_range &= trim_range === 1'b0;
        end
      end else if (edge_number >= START_EDGE && edge_number < DONE_EDGE) begin
        done_low &= trim_done === 1'b0;
        step = (edge_number - START_EDGE) / STEP_EDGES;
        if (steps[step] && code !== trial(step < 5 ? a : b, step % 5)) begin
          steps[step] = 1'b0;
          shown[step] = code;
        end
        if (edge_number < PASS_A_END_EDGE) range_low_a &= trim_range === 1'b0;
        else range_early &= trim_range === 1'b0 || (trim_range === 1'b1 && range_a);
      end else if (edge_number >= DONE_EDGE) begin
        done_high &= trim_done === 1'b1;
        final_code &= code === mean;
        final_range &= trim_range === range;
      end
    end

    // Judge the search
    for (int k = 0; k < 10 && k * STEP_EDGES + START_EDGE < (complete ? DONE_EDGE : stop_at); k++)
      check(steps[k], $sformatf("step %0d: CODE %0d, expected the trial %0d of pass %s (passes %0d and %0d)", k,
                                shown[k], trial(k < 5 ? a : b, k % 5), k < 5 ? "A" : "B", a, b));
    check(done_low, "TRIM_DONE high during the search");
    check(range_low_a, "TRIM_RANGE high before pass A ended");
    check(range_early, $sformatf("TRIM_RANGE high in pass B although pass A ended at %0d", a));
    if (complete || stop_at > DONE_EDGE) begin
      check(got_a == a, $sformatf("pass A ended at %0d, expected %0d", got_a, a));
      check(got_b == b, $sformatf("pass B ended at %0d, expected %0d", got_b, b));
      check(done_high, "TRIM_DONE not high after the search");
      check(final_code, $sformatf("CODE %0d after the search, expected %0d, the rounded mean of %0d and %0d",
                                  code, mean, a, b));
      check(final_range, $sformatf("TRIM_RANGE %b after passes ending at %0d and %0d", trim_range, a, b));
    end
    if (complete) begin
      low_a += a == 0;
      high_a += a == LAST_CODE;
      low_b += b == 0;
      high_b += b == LAST_CODE;
      only_a += at_limit(a) && !at_limit(b);
      only_b += at_limit(b) && !at_limit(a);
      in_range += !range;
      odd_sum += (a + b) % 2;
    end else if (ending == LOADED) begin
      check(held_code, $sformatf("CODE %0d after CODE_LOAD at edge %0d, expected CODE_IN %0d", code, stop_at,
                                 load_value));
      check(held_done, $sformatf("TRIM_DONE %b after CODE_LOAD at edge %0d, expected %b", trim_done, stop_at,
                                 load_done));
      check(held_range, $sformatf("TRIM_RANGE %b after CODE_LOAD at edge %0d, expected %b (pass A %0d)",
                                  trim_range, stop_at, load_range, a));
    end else begin
      check(held_code && held_done && held_range,
            $sformatf("after reset at edge %0d: CODE %b TRIM_DONE %b TRIM_RANGE %b, expected idle at 10000",
                      stop_at, code, trim_done, trim_range));
    end
    code_load = 1'b0;
  endtask

  // Cases of duty difference and detector offsets, both signs of each
  localparam int CASES = 6;
  real duties[CASES] = '{0.0, 2.6, -3.1, 5.2, -4.4, 1.1};
  real offsets_a[CASES] = '{0.5, -1.3, 1.7, 0.4, -0.9, 2.3};
  real offsets_b[CASES] = '{0.6, 0.9, -1.1, -0.8, -1.6, 1.2};

  // Skews from beyond the low end of the trim range to beyond its high end
  localparam int SHIFTS = 41;

  function automatic real shift_of(input int index);
    return -34.0 + 1.7 * index;
  endfunction

  // Pick a CODE_IN that the search itself would not show
  function automatic int load_value_for(input int index);
    int value = (7 * index + 3) % 32;
    int a = pass_code(1'b1), b = pass_code(1'b0);
    for (int tries = 0; tries < 32; tries++) begin
      if (value != MID_CODE && value != (a + b + 1) / 2 && value != a && value != b) break;
      value = (value + 5) % 32;
    end
    return value;
  endfunction

  initial begin
    string params;

    // Load the parameters and skip the output network
    if (!$value$plusargs("params=%s", params)) setup_error("give +params=FILE");
    dut.load(params);
    #1;
    dut.solve_load = 1'b0;

    // Require a table that moves GN later with every code on both edges
    for (int c = 1; c <= LAST_CODE; c++)
      if (dut.skew_rise_ps(c) >= dut.skew_rise_ps(c - 1) || dut.skew_fall_ps(c) >= dut.skew_fall_ps(c - 1))
        setup_error($sformatf("the delay table is not monotonic at code %0d", c));
    $display("delay table: %.2f ps from code 0 to 31 on rising edges, %.2f ps on falling edges",
             dut.skew_rise_ps(0) - dut.skew_rise_ps(LAST_CODE), dut.skew_fall_ps(0) - dut.skew_fall_ps(LAST_CODE));

    // Reset, then enable the carrier to the gates
    label = "power-up";
    part = "power-up";
    #(2000.0);
    check(code === MID_CODE && trim_done === 1'b0 && trim_range === 1'b0,
          $sformatf("in reset: CODE %b TRIM_DONE %b TRIM_RANGE %b", code, trim_done, trim_range));
    rst_n = 1'b1;
    en = 1'b1;
    #(10000.0);

    // Sweep the skew at 600 MHz and at 800 MHz, searches back to back
    part = "skew sweep at 600 MHz";
    $display(part);
    for (int i = 0; i < SHIFTS; i++) begin
      set_case(shift_of(i), duties[i % CASES], offsets_a[i % CASES], offsets_b[i % CASES]);
      run_search(COMPLETE, 0, 0);
    end
    clock_ps = CLOCK_800_PS;
    part = "skew sweep at 800 MHz";
    $display(part);
    for (int i = 0; i < SHIFTS; i++) begin
      set_case(shift_of(i) + 0.45, duties[(i + 3) % CASES], offsets_a[(i + 1) % CASES],
               offsets_b[(i + 2) % CASES]);
      run_search(COMPLETE, 0, 0);
    end
    clock_ps = CLOCK_600_PS;

    // Load a code at every edge of a search, each after a complete search
    // The search before each load alternates between a skew in range and one beyond either end, so a
    // load that leaves a stale TRIM_DONE or TRIM_RANGE shows.
    part = "load runs";
    $display("CODE_LOAD at every edge from the start of the search to after TRIM_DONE");
    for (int stop_at = START_EDGE; stop_at <= DONE_EDGE + 4; stop_at++) begin
      set_case(shift_of(stop_at % 2 ? 20 : (stop_at % 4 ? 0 : 40)), duties[stop_at % CASES],
               offsets_a[stop_at % CASES], offsets_b[stop_at % CASES]);
      run_search(COMPLETE, 0, 0);
      set_case(shift_of((stop_at * 11) % SHIFTS), duties[(stop_at + 1) % CASES], offsets_a[(stop_at + 2) % CASES],
               offsets_b[(stop_at + 3) % CASES]);
      run_search(LOADED, stop_at, load_value_for(stop_at));
    end

    // Reset a search at every step and after TRIM_DONE, then search again
    part = "reset runs";
    $display("RST_N during and after a search");
    for (int stop_at = START_EDGE + 1; stop_at <= DONE_EDGE + 3; stop_at += STEP_EDGES) begin
      set_case(shift_of((stop_at * 7) % SHIFTS), duties[stop_at % CASES], offsets_a[stop_at % CASES],
               offsets_b[stop_at % CASES]);
      run_search(RESET, stop_at, 0);
      run_search(COMPLETE, 0, 0);
    end

    // Hold TRIM_START high well past TRIM_DONE, which must start one search only
    part = "TRIM_START held";
    $display(part);
    set_case(shift_of(17), duties[1], offsets_a[2], offsets_b[3]);
    run_search(HELD, DONE_EDGE + 40, 0);

    // Require every kind of search result
    if (!(low_a && high_a && low_b && high_b && only_a && only_b && in_range && odd_sum))
      setup_error($sformatf({"the cases miss a kind of result: pass A at 0/31 %0d/%0d, pass B at 0/31 %0d/%0d,",
                             " one pass at a limit A/B %0d/%0d, in range %0d, odd sums %0d"},
                            low_a, high_a, low_b, high_b, only_a, only_b, in_range, odd_sum));
    $display("%0d checks, passes at 0/31: A %0d/%0d, B %0d/%0d, one pass at a limit A/B %0d/%0d, in range %0d, odd sums %0d",
             checks, low_a, high_a, low_b, high_b, only_a, only_b, in_range, odd_sum);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
