// Yerlin model EN and MODE sequence
`timescale 1ps / 1fs

module sequence_bench;

  localparam real PERIOD_PS = 416.667;
  localparam real CLOCK_PS = 1666.667;
  localparam real STEP_PS = 1.0;

  logic rfin = 1'b0, en = 1'b0, mode = 1'b0, clk = 1'b0;
  logic rst_n;
  logic trim_start = 1'b0, code_load = 1'b0;
  logic [4:0] code_in = 5'b10000;
  logic [4:0] code;
  logic trim_done, trim_range;
  bit carrier_on = 1'b1;

  yerlin_model dut (.*);

  // Carrier, held where the sequence stops it
  always #(PERIOD_PS / 2) if (carrier_on) rfin = !rfin;

  initial begin
    #(357.0);
    forever #(CLOCK_PS / 2) clk = !clk;
  end

  // Longest time with both stacks over 10 mA, as the mode testbench takes MN1 and MP4
  // VDDH feeds the pull-up stack alone, so its current is the pull-up stack's.
  localparam real BOTH_ON_AMPS = 10.0e-3;
  real both_on_ps = 0.0, both_on_run = 0.0;

  always #(STEP_PS) begin
    if (dut.i_stack_n > BOTH_ON_AMPS && dut.i_vddh > BOTH_ON_AMPS) both_on_run = both_on_run + STEP_PS;
    else both_on_run = 0.0;
    if (both_on_run > both_on_ps) both_on_ps = both_on_run;
  end

  // Peak of the load voltage in each carrier cycle
  task automatic cycle_peak(output real peak);
    peak = 0.0;
    repeat (int'(PERIOD_PS / STEP_PS)) begin
      if (dut.i_load * 50.0 > peak) peak = dut.i_load * 50.0;
      if (-dut.i_load * 50.0 > peak) peak = -dut.i_load * 50.0;
      #(STEP_PS);
    end
  endtask

  initial begin
    string params;
    int seed, events, wrong_states, late_settles, settle, worst_settle;
    real peaks[0:15], worst_both_on, wait_ps, final_peak;
    bit stopped;

    if (!$value$plusargs("params=%s", params)) $fatal(1, "sequence_bench: give +params=FILE");
    if (!$value$plusargs("events=%d", events)) events = 40;
    if (!$value$plusargs("seed=%d", seed)) seed = 7;
    dut.load(params);
    rst_n = 1'b0;
    #(1000.0) rst_n = 1'b1;

    wrong_states = 0;
    late_settles = 0;
    worst_settle = 0;
    worst_both_on = 0.0;
    for (int event_index = 0; event_index < events; event_index++) begin
      // Choose MODE while EN is low, then raise EN at a random phase
      mode = $unsigned($random(seed)) % 2;
      wait_ps = 2000.0 + ($unsigned($random(seed)) % 1000) * PERIOD_PS / 1000.0;
      #(wait_ps);
      if (both_on_ps > worst_both_on) worst_both_on = both_on_ps;
      both_on_ps = 0.0;
      en = 1'b1;

      // Settling of the load amplitude within 0.5 dB of the sixteenth cycle
      foreach (peaks[i]) cycle_peak(peaks[i]);
      final_peak = peaks[15];
      settle = 0;
      foreach (peaks[i])
        if (peaks[i] < final_peak * 0.944 || peaks[i] > final_peak * 1.059) settle = i + 1;
      if (settle > 6) late_settles = late_settles + 1;
      if (settle > worst_settle) worst_settle = settle;

      // Drop EN at a random phase, stopping the carrier high or low in every other case
      #(($unsigned($random(seed)) % 1000) * PERIOD_PS / 1000.0);
      stopped = event_index % 2 == 1;
      if (stopped) begin
        @(rfin);
        carrier_on = 1'b0;
      end
      en = 1'b0;
      #(dut.release_delay_ps + 1500.0);
      $display("sequence_bench: event %0d, MODE %0d, carrier %s: both stacks on for at most %.0f ps", event_index,
               mode, stopped ? (rfin ? "stopped high" : "stopped low") : "running", both_on_ps);

      // Check the static state against the logic table
      if (mode ? !(dut.gn && dut.gp) : !(!dut.gn && dut.gp)) begin
        wrong_states = wrong_states + 1;
        $display("sequence_bench: event %0d, MODE %0d: GN %b, GP %b after EN fell", event_index, mode, dut.gn,
                 dut.gp);
      end
      carrier_on = 1'b1;
    end

    if (both_on_ps > worst_both_on) worst_both_on = both_on_ps;
    $display("events = %0d", events);
    $display("wrong_states = %0d", wrong_states);
    $display("late_settles = %0d", late_settles);
    $display("settle_cycles_max = %0d", worst_settle);
    $display("both_on_ps_max = %.1f", worst_both_on);
    $finish;
  end

endmodule
