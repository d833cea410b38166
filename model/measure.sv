// Model measurements
`timescale 1ps / 1fs

// Fundamental power and mean supply power over whole carrier cycles
// The caller adds samples on a uniform grid of POINTS to a cycle, starting at a cycle boundary.
module carrier_meter #(
    parameter int POINTS = 832
);

  localparam real PI = 3.141592653589793;

  real in_phase, quadrature, supply, supply_open;
  int samples;

  task automatic clear();
    in_phase = 0.0;
    quadrature = 0.0;
    supply = 0.0;
    supply_open = 0.0;
    samples = 0;
  endtask

  task automatic add(input real v_load, input real p_supply, input real p_open);
    real angle;
    angle = 2.0 * PI * (samples % POINTS) / POINTS;
    in_phase = in_phase + v_load * $cos(angle);
    quadrature = quadrature + v_load * $sin(angle);
    supply = supply + p_supply;
    supply_open = supply_open + p_open;
    samples = samples + 1;
  endtask

  function automatic int cycles();
    return samples / POINTS;
  endfunction

  // Fundamental power into a resistance, in W
  function automatic real fundamental_w(input real resistance);
    real amplitude;
    if (samples == 0 || samples % POINTS != 0) $fatal(1, "carrier_meter: %0d samples are not whole cycles", samples);
    amplitude = 2.0 / samples * $sqrt(in_phase * in_phase + quadrature * quadrature);
    return amplitude * amplitude / (2.0 * resistance);
  endfunction

  function automatic real mean_supply_w();
    if (samples == 0) $fatal(1, "carrier_meter: no samples");
    return supply / samples;
  endfunction

  function automatic real mean_open_w();
    if (samples == 0) $fatal(1, "carrier_meter: no samples");
    return supply_open / samples;
  endfunction

endmodule

// Mean delay from one signal's edge to the paired edge of another
// Edges pair when they lie within half a carrier period; a second edge ahead of its first gives a
// negative delay.
module skew_meter #(
    parameter real WINDOW_PS = 208.333
);

  real first_at, second_at, total;
  bit first_open, second_open;
  int pairs;

  task automatic clear();
    first_open = 1'b0;
    second_open = 1'b0;
    total = 0.0;
    pairs = 0;
  endtask

  task automatic first_edge(input real at);
    if (second_open && at - second_at < WINDOW_PS) begin
      total = total + (second_at - at);
      pairs = pairs + 1;
      second_open = 1'b0;
    end else begin
      first_at = at;
      first_open = 1'b1;
    end
  endtask

  task automatic second_edge(input real at);
    if (first_open && at - first_at < WINDOW_PS) begin
      total = total + (at - first_at);
      pairs = pairs + 1;
      first_open = 1'b0;
    end else begin
      second_at = at;
      second_open = 1'b1;
    end
  endtask

  function automatic real mean_ps();
    if (pairs == 0) $fatal(1, "skew_meter: no edge pairs");
    return total / pairs;
  endfunction

endmodule
