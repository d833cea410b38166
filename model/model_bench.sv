// Yerlin model testbench
`timescale 1ps / 1fs

module model_bench;

  localparam real PERIOD_PS = 416.667;
  localparam real CLOCK_PS = 1666.667;
  localparam int POINTS = 832;
  localparam real LOAD_OHM = 50.0;

  logic rfin = 1'b0, en = 1'b0, mode = 1'b0, clk = 1'b0;
  logic rst_n;
  logic trim_start = 1'b0, code_load = 1'b0;
  logic [4:0] code_in = 5'b10000;
  logic [4:0] code;
  logic trim_done, trim_range;

  yerlin_model dut (.*);
  carrier_meter #(.POINTS(POINTS)) meter ();
  skew_meter rise_skew ();
  skew_meter fall_skew ();

  // Carrier and trim clock, not related in phase
  always #(PERIOD_PS / 2) rfin = !rfin;

  initial begin
    #(357.0);
    forever #(CLOCK_PS / 2) clk = !clk;
  end

  // Gate edges into the skew meters
  bit measuring = 1'b0;

  always @(posedge dut.gn) if (measuring) rise_skew.first_edge($realtime);
  always @(posedge dut.gp) if (measuring) rise_skew.second_edge($realtime);
  always @(negedge dut.gn) if (measuring) fall_skew.first_edge($realtime);
  always @(negedge dut.gp) if (measuring) fall_skew.second_edge($realtime);

  initial begin
    string params;
    int load_code, cycles, settle_ns, steps;
    real pout_w, stack_w, open_w, total_w, skew_rise, skew_fall;

    if (!$value$plusargs("params=%s", params)) $fatal(1, "model_bench: give +params=FILE");
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 24;
    if (!$value$plusargs("settle_ns=%d", settle_ns)) settle_ns = 4;
    dut.load(params);
    rst_n = 1'b0;

    // Reset, then enable
    #(1000.0) rst_n = 1'b1;
    if ($value$plusargs("code=%d", load_code)) begin
      code_in = load_code[4:0];
      @(negedge clk) code_load = 1'b1;
      @(negedge clk) code_load = 1'b0;
    end
    #(1000.0) en = 1'b1;

    // Trim from reset once the output has settled
    if ($test$plusargs("trim")) begin
      #(2000.0);
      @(negedge clk) trim_start = 1'b1;
      steps = 0;
      while (!trim_done && steps < 200) begin
        @(negedge clk);
        steps = steps + 1;
      end
      trim_start = 1'b0;
      if (!trim_done) $fatal(1, "model_bench: no TRIM_DONE within 200 clock cycles");
      $display("model_bench: trim done after %0d clock cycles, code %0d", steps, code);
    end

    // Measure whole cycles from a carrier edge
    #(settle_ns * 1000.0);
    @(posedge rfin);
    meter.clear();
    rise_skew.clear();
    fall_skew.clear();
    measuring = 1'b1;
    repeat (cycles * POINTS) begin
      meter.add(LOAD_OHM * dut.i_load, dut.vddh_v * dut.i_vddh, dut.vddh_v * dut.i_vddh_open);
      #(PERIOD_PS / POINTS);
    end
    measuring = 1'b0;

    // Report as the system testbench does
    pout_w = meter.fundamental_w(LOAD_OHM);
    stack_w = meter.mean_supply_w();
    open_w = meter.mean_open_w();
    total_w = stack_w + dut.p_paths_mw * 1.0e-3 + (dut.p_core_open_mw * 1.0e-3 - open_w);
    skew_rise = rise_skew.mean_ps();
    skew_fall = fall_skew.mean_ps();
    $display("stack_power_mw = %.4f", stack_w * 1.0e3);
    $display("drive_power_mw = %.4f", dut.p_core_open_mw - open_w * 1.0e3);
    $display("pout_dbm = %.4f", 10.0 * $log10(pout_w * 1.0e3));
    $display("power_mw = %.4f", total_w * 1.0e3);
    $display("efficiency_pct = %.4f", 100.0 * pout_w / total_w);
    $display("skew_rise_ps = %.4f", skew_rise);
    $display("skew_fall_ps = %.4f", skew_fall);
    $display("skew_ps = %.4f", ($abs(skew_rise) > $abs(skew_fall)) ? $abs(skew_rise) : $abs(skew_fall));
    $display("code = %0d", code);
    $display("trim_range = %0d", trim_range);
    $finish;
  end

endmodule
