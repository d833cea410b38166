// Model measurement tests
`timescale 1ps / 1fs

module meter_test;

  localparam real PI = 3.141592653589793;
  localparam int POINTS = 832;

  carrier_meter #(.POINTS(POINTS)) single ();
  carrier_meter #(.POINTS(POINTS)) double ();
  carrier_meter #(.POINTS(POINTS)) harmonic ();
  skew_meter lagging ();
  skew_meter leading ();
  skew_meter both ();

  int failures = 0;

  task automatic expect_near(input string what, input real value, input real wanted, input real tolerance);
    if (value < wanted - tolerance || value > wanted + tolerance) begin
      $display("FAIL %s: %g, expected %g", what, value, wanted);
      failures = failures + 1;
    end else begin
      $display("ok   %s: %g", what, value);
    end
  endtask

  initial begin
    real angle;

    // Feed three cycles of known carriers
    single.clear();
    double.clear();
    harmonic.clear();
    for (int i = 0; i < 3 * POINTS; i++) begin
      angle = 2.0 * PI * i / POINTS;
      single.add(1.0 * $cos(angle + 0.3) + 0.4, 0.05, 0.02);
      double.add(2.0 * $sin(angle - 1.1), 0.05 + 0.01 * $sin(angle), 0.0);
      harmonic.add(1.0 * $cos(2.0 * angle), 0.0, 0.0);
    end
    expect_near("1 V at the carrier into 50 ohm, W", single.fundamental_w(50.0), 10.0e-3, 1.0e-5);
    expect_near("2 V at the carrier into 50 ohm, W", double.fundamental_w(50.0), 40.0e-3, 4.0e-5);
    expect_near("second harmonic only, W", harmonic.fundamental_w(50.0), 0.0, 1.0e-9);
    expect_near("mean supply, W", single.mean_supply_w(), 0.05, 1.0e-9);
    expect_near("mean supply with ripple, W", double.mean_supply_w(), 0.05, 1.0e-9);
    expect_near("mean open supply, W", single.mean_open_w(), 0.02, 1.0e-9);
    expect_near("whole cycles", single.cycles(), 3.0, 0.0);

    // Pair edges in both orders
    lagging.clear();
    leading.clear();
    both.clear();
    lagging.first_edge(100.0);
    lagging.second_edge(103.0);
    lagging.first_edge(516.667);
    lagging.second_edge(519.667);
    leading.second_edge(500.0);
    leading.first_edge(502.0);
    both.first_edge(100.0);
    both.second_edge(103.0);
    both.second_edge(516.667);
    both.first_edge(518.667);
    expect_near("second edge 3 ps late, ps", lagging.mean_ps(), 3.0, 1.0e-6);
    expect_near("second edge 2 ps early, ps", leading.mean_ps(), -2.0, 1.0e-6);
    expect_near("3 ps late then 2 ps early, ps", both.mean_ps(), 0.5, 1.0e-6);

    // Fail on a part cycle or no pairs when asked
    if ($test$plusargs("part_cycle")) begin
      single.add(0.0, 0.0, 0.0);
      $display("part cycle gave %g", single.fundamental_w(50.0));
    end
    if ($test$plusargs("no_pairs")) begin
      both.clear();
      both.first_edge(0.0);
      $display("no pairs gave %g", both.mean_ps());
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
