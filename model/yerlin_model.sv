// Yerlin real-number model
`timescale 1ps / 1fs

module yerlin_model (
    input  logic       rfin,
    input  logic       en,
    input  logic       mode,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_start,
    input  logic       code_load,
    input  logic [4:0] code_in,
    output logic [4:0] code,
    output logic       trim_done,
    output logic       trim_range
);

  localparam int MID_CODE = 16;

  // Bench load, as in the testbenches
  localparam real BOND_NH = 1.0;
  localparam real SERIES_NH = 5.63;
  localparam real LOOP_OHM = 0.50 + 5.66;
  localparam real LOAD_OHM = 50.0;
  localparam real SERIES_PF = 0.663;

  // Solver step and gate threshold
  // The stack conducts once its gate is past about 0.35 V of the 1.2 V domain, and its conductance then
  // grows with the overdrive up to the full swing.
  localparam real STEP_PS = 0.5;
  localparam real THRESHOLD = 0.3;

  // Block figures from the parameter file
  real vddh_v, vmid_v, temp_c;
  real ron_n_ohm, ron_p_ohm, i_full_n_ma, i_full_p_ma;
  real cout_pf, pad_pf;
  real gn_rise_delay_ps, gn_fall_delay_ps, gp_rise_delay_ps, gp_fall_delay_ps;
  real gn_rise_time_ps, gn_fall_time_ps, gp_rise_time_ps, gp_fall_time_ps;
  real car_to_gn_ps;
  real line_rise_ps[0:31];
  real line_fall_ps[0:31];
  real pd_a_offset_ps, pd_b_offset_ps;
  real p_paths_mw, p_core_open_mw;
  real shift_low_ps, shift_high_ps, release_delay_ps;
  real latch_low_open_rise_ps, latch_low_open_fall_ps, latch_low_d_rise_ps, latch_low_d_fall_ps;
  real latch_high_open_rise_ps, latch_high_open_fall_ps, latch_high_d_rise_ps, latch_high_d_fall_ps;
  real clear_low_ps, clear_high_ps, enable_to_gn_ps, enable_to_gp_ps;

  // Enable delays derived from them
  real input_low_rise_ps, input_low_fall_ps, input_high_rise_ps, input_high_fall_ps;
  real hold_clear_low_ps, hold_clear_high_ps, enable_lag_gn_ps, enable_lag_gp_ps;

  // Settings that a testbench may change after load
  real gp_shift_ps = 0.0;
  real gp_duty_ps = 0.0;
  bit  solve_load = 1'b1;

  // Parameter file as read
  string keys[$];
  real values[$];
  bit taken[$];

  function automatic real figure(input string key);
    foreach (keys[i])
      if (keys[i] == key) begin
        taken[i] = 1'b1;
        return values[i];
      end
    $fatal(1, "model: the parameter file lacks %s", key);
    return 0.0;
  endfunction

  // Difference of two delays, which must not be negative to be scheduled
  function automatic real lag(input real later, input real earlier, input string key);
    if (later < earlier) $fatal(1, "model: %s is shorter than the step it contains", key);
    return later - earlier;
  endfunction

  // Read the parameter file
  task automatic load(input string path);
    int fd, fields;
    string line, name;
    real value;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open the parameter file %s", path);
    while ($fgets(line, fd)) begin
      fields = $sscanf(line, "%s %f", name, value);
      if (fields < 1) continue;
      if (name.len() == 0 || name.substr(0, 0) == "#") continue;
      if (fields != 2) $fatal(1, "model: no value in line '%s'", line);
      keys.push_back(name);
      values.push_back(value);
      taken.push_back(1'b0);
    end
    $fclose(fd);

    // Take every block figure by name
    vddh_v = figure("vddh_v");
    vmid_v = figure("vmid_v");
    temp_c = figure("temp_c");
    ron_n_ohm = figure("ron_n_ohm");
    ron_p_ohm = figure("ron_p_ohm");
    i_full_n_ma = figure("i_full_n_ma");
    i_full_p_ma = figure("i_full_p_ma");
    cout_pf = figure("cout_pf");
    pad_pf = figure("pad_pf");
    gn_rise_delay_ps = figure("gn_rise_delay_ps");
    gn_fall_delay_ps = figure("gn_fall_delay_ps");
    gp_rise_delay_ps = figure("gp_rise_delay_ps");
    gp_fall_delay_ps = figure("gp_fall_delay_ps");
    gn_rise_time_ps = figure("gn_rise_time_ps");
    gn_fall_time_ps = figure("gn_fall_time_ps");
    gp_rise_time_ps = figure("gp_rise_time_ps");
    gp_fall_time_ps = figure("gp_fall_time_ps");
    car_to_gn_ps = figure("car_to_gn_ps");
    pd_a_offset_ps = figure("pd_a_offset_ps");
    pd_b_offset_ps = figure("pd_b_offset_ps");
    p_paths_mw = figure("p_paths_mw");
    p_core_open_mw = figure("p_core_open_mw");
    shift_low_ps = figure("shift_low_ps");
    shift_high_ps = figure("shift_high_ps");
    release_delay_ps = figure("release_delay_ps");
    latch_low_open_rise_ps = figure("latch_low_open_rise_ps");
    latch_low_open_fall_ps = figure("latch_low_open_fall_ps");
    latch_low_d_rise_ps = figure("latch_low_d_rise_ps");
    latch_low_d_fall_ps = figure("latch_low_d_fall_ps");
    latch_high_open_rise_ps = figure("latch_high_open_rise_ps");
    latch_high_open_fall_ps = figure("latch_high_open_fall_ps");
    latch_high_d_rise_ps = figure("latch_high_d_rise_ps");
    latch_high_d_fall_ps = figure("latch_high_d_fall_ps");
    clear_low_ps = figure("clear_low_ps");
    clear_high_ps = figure("clear_high_ps");
    enable_to_gn_ps = figure("enable_to_gn_ps");
    enable_to_gp_ps = figure("enable_to_gp_ps");
    foreach (line_rise_ps[i]) begin
      line_rise_ps[i] = figure($sformatf("line_rise_%02d_ps", i));
      line_fall_ps[i] = figure($sformatf("line_fall_%02d_ps", i));
    end

    foreach (keys[i])
      if (!taken[i]) $fatal(1, "model: unknown parameter %s", keys[i]);

    // Split the latch and gate delays into the model's steps
    input_low_rise_ps = lag(latch_low_d_rise_ps, latch_low_open_rise_ps, "latch_low_d_rise_ps");
    input_low_fall_ps = lag(latch_low_d_fall_ps, latch_low_open_fall_ps, "latch_low_d_fall_ps");
    input_high_rise_ps = lag(latch_high_d_rise_ps, latch_high_open_rise_ps, "latch_high_d_rise_ps");
    input_high_fall_ps = lag(latch_high_d_fall_ps, latch_high_open_fall_ps, "latch_high_d_fall_ps");
    hold_clear_low_ps = lag(clear_low_ps, latch_low_open_fall_ps, "clear_low_ps");
    hold_clear_high_ps = lag(clear_high_ps, latch_high_open_fall_ps, "clear_high_ps");
    enable_lag_gn_ps = lag(enable_to_gn_ps, car_to_gn_ps, "enable_to_gn_ps");
    enable_lag_gp_ps = lag(enable_to_gp_ps, car_to_gn_ps, "enable_to_gp_ps");
    $display("model: loaded %s (VDDH %.3f V, %.0f C)", path, vddh_v, temp_c);
  endtask

  // Carrier paths
  // Each RFIN edge reaches the gates' carrier inputs after the path delay less the gate's own delay.
  // The delay line moves the GN edges by its table against code 10000, and both passes of the search
  // see the code in use when the edge enters the line.
  function automatic real line_shift_rise(input int at_code);
    return line_rise_ps[at_code] - line_rise_ps[MID_CODE];
  endfunction

  function automatic real line_shift_fall(input int at_code);
    return line_fall_ps[at_code] - line_fall_ps[MID_CODE];
  endfunction

  // Skew at the gates, GP edge minus GN edge
  function automatic real skew_rise_ps(input int at_code);
    return (gp_rise_delay_ps + gp_shift_ps + gp_duty_ps) - (gn_rise_delay_ps + line_shift_rise(at_code));
  endfunction

  function automatic real skew_fall_ps(input int at_code);
    return (gp_fall_delay_ps + gp_shift_ps) - (gn_fall_delay_ps + line_shift_fall(at_code));
  endfunction

  logic car_low = 1'b0, car_high = 1'b0;

  always @(negedge rfin) begin
    car_low  <= #(gn_rise_delay_ps + line_shift_rise(code) - car_to_gn_ps) 1'b0;
    car_high <= #(gp_rise_delay_ps + gp_shift_ps + gp_duty_ps - car_to_gn_ps) 1'b0;
  end

  always @(posedge rfin) begin
    car_low  <= #(gn_fall_delay_ps + line_shift_fall(code) - car_to_gn_ps) 1'b1;
    car_high <= #(gp_fall_delay_ps + gp_shift_ps - car_to_gn_ps) 1'b1;
  end

  // Enable path
  // en_late follows EN up at once and down after the release delay. It clears the retiming flip-flop at
  // once and each latch after its own clear delay.
  logic en_late = 1'b0, retimed = 1'b0;
  logic shifted_low = 1'b0, shifted_high = 1'b0;

  always @(posedge en) en_late <= 1'b1;
  always @(negedge en) en_late <= #(release_delay_ps) 1'b0;

  always @(posedge car_low or negedge en_late)
    if (!en_late) retimed <= 1'b0;
    else retimed <= en;

  always @(retimed) begin
    shifted_low  <= #(shift_low_ps) retimed;
    shifted_high <= #(shift_high_ps) retimed;
  end

  // Enable latches
  // Each latch is open while its own carrier is low and passes its input to a hold node, which its output
  // follows after the open-to-Q delay. The input stage takes the rest of the D-to-Q delay, so an input
  // that reaches the hold node after the closing edge waits for the next opening. The clear empties the
  // hold node, so that the output falls clear_low_ps (clear_high_ps) after en_late.
  logic input_low = 1'b0, input_high = 1'b0;
  logic hold_low = 1'b0, hold_high = 1'b0;
  logic cleared_low = 1'b1, cleared_high = 1'b1;
  logic en_low = 1'b0, en_high = 1'b0;

  always @(shifted_low) input_low <= #(shifted_low ? input_low_rise_ps : input_low_fall_ps) shifted_low;
  always @(shifted_high) input_high <= #(shifted_high ? input_high_rise_ps : input_high_fall_ps) shifted_high;

  always @(en_late) begin
    cleared_low  <= #(en_late ? 0.0 : hold_clear_low_ps) !en_late;
    cleared_high <= #(en_late ? 0.0 : hold_clear_high_ps) !en_late;
  end

  always @* begin
    if (cleared_low) hold_low = 1'b0;
    else if (!car_low) hold_low = input_low;
  end

  always @* begin
    if (cleared_high) hold_high = 1'b0;
    else if (!car_high) hold_high = input_high;
  end

  always @(hold_low) en_low <= #(hold_low ? latch_low_open_rise_ps : latch_low_open_fall_ps) hold_low;
  always @(hold_high) en_high <= #(hold_high ? latch_high_open_rise_ps : latch_high_open_fall_ps) hold_high;

  // Gate enable inputs
  // A falling enable blocks its gate's next carrier edge at once. While the carrier is high, though, only
  // the gate's own enable device (in gate_nand a small PMOS) turns the output off, enable_to_gn_ps
  // (enable_to_gp_ps) after the enable in place of car_to_gn_ps. A falling carrier ends the wait.
  logic gate_en_low = 1'b0, gate_en_high = 1'b0;

  always @(en_low or car_low)
    if (en_low || !car_low) gate_en_low <= en_low;
    else gate_en_low <= #(enable_lag_gn_ps) 1'b0;

  always @(en_high or car_high)
    if (en_high || !car_high) gate_en_high <= en_high;
    else gate_en_high <= #(enable_lag_gp_ps) 1'b0;

  // Gates and final drivers
  // GN = NOR(car_low AND en_low, NOR(en_late, MODE)); GP = NAND(car_high, en_high), high when MP4 is off.
  // gn and gp change where the gates cross mid-swing, and the ramps that set the conductances start
  // half an edge earlier.
  logic gn_drive, gp_drive;
  logic gn = 1'b0, gp = 1'b1;
  logic gn_ramp = 1'b0, gp_ramp = 1'b1;

  assign gn_drive = !((car_low && gate_en_low) || !(en_late || mode));
  assign gp_drive = !(car_high && gate_en_high);

  function automatic real full_edge(input real time_2080_ps);
    return time_2080_ps / 0.6;
  endfunction

  always @(gn_drive) begin
    gn      <= #(car_to_gn_ps) gn_drive;
    gn_ramp <= #(car_to_gn_ps - full_edge(gn_drive ? gn_rise_time_ps : gn_fall_time_ps) / 2) gn_drive;
  end

  always @(gp_drive) begin
    gp      <= #(car_to_gn_ps) gp_drive;
    gp_ramp <= #(car_to_gn_ps - full_edge(gp_drive ? gp_rise_time_ps : gp_fall_time_ps) / 2) gp_drive;
  end

  // Phase detectors
  // Each decides about 50 ps after its clock edge from the last edge of its data, so a data edge that
  // follows the clock by less than that still counts.
  localparam real DECIDE_PS = 50.0;
  localparam real HALF_PERIOD_PS = 208.333;
  real gn_rise_at = -1.0e9, gn_fall_at = -1.0e9, gp_rise_at = -1.0e9, gp_fall_at = -1.0e9;
  logic pd_a = 1'b0, pd_b = 1'b0;

  always @(posedge gn) gn_rise_at = $realtime;
  always @(negedge gn) gn_fall_at = $realtime;
  always @(posedge gp) gp_rise_at = $realtime;
  always @(negedge gp) gp_fall_at = $realtime;

  // pd_a: D from tap_n, clocked by tap_p rising
  always @(posedge gp) begin
    real clock_at;
    clock_at = $realtime;
    #(DECIDE_PS);
    pd_a = (gn_rise_at - clock_at < pd_a_offset_ps) && (gn_rise_at - clock_at > pd_a_offset_ps - HALF_PERIOD_PS);
  end

  // pd_b: inverted D from tap_p, clocked by tap_n falling
  always @(negedge gn) begin
    real clock_at;
    clock_at = $realtime;
    #(DECIDE_PS);
    pd_b = (gp_fall_at - clock_at < pd_b_offset_ps) && (gp_fall_at - clock_at > pd_b_offset_ps - HALF_PERIOD_PS);
  end

  // Trim logic
  trim_search search (
      .clk       (clk),
      .rst_n     (rst_n),
      .trim_start(trim_start),
      .pd_a      (pd_a),
      .pd_b      (pd_b),
      .code_load (code_load),
      .code_in   (code_in),
      .code      (code),
      .trim_done (trim_done),
      .trim_range(trim_range)
  );

  // Output stage and load
  // Each stack passes s * i_full * tanh(v / (ron * i_full)), where s is its gate's overdrive from 0 to 1:
  // ron at a small voltage, bending to i_full with the whole VDDH across it. OUT (stack and pad
  // capacitance) drives the bond wire, Ls, Rs, Cs and 50 ohm. A second OUT without load gives the stack's
  // own share of the core's power.
  real gate_n = 0.0, gate_p = 0.0;
  real v_out = 0.0, v_open = 0.0, i_load = 0.0, v_cs = 0.0;
  real i_vddh = 0.0, i_vddh_open = 0.0, i_stack_n = 0.0;

  function automatic real overdrive(input real gate);
    return (gate <= THRESHOLD) ? 0.0 : (gate - THRESHOLD) / (1.0 - THRESHOLD);
  endfunction

  // Current over voltage of a stack, ron at no voltage
  function automatic real conductance(input real v, input real on, input real ron, input real i_full_ma);
    real i_full, x;
    i_full = i_full_ma * 1.0e-3;
    x = v / (ron * i_full);
    if (x < 1.0e-6 && x > -1.0e-6) return on / ron;
    return on * i_full * $tanh(x) / v;
  endfunction

  function automatic real ramp(input real gate, input logic target, input real time_2080_ps);
    real moved;
    moved = gate + (target ? 1.0 : -1.0) * STEP_PS / full_edge(time_2080_ps);
    return (moved < 0.0) ? 0.0 : ((moved > 1.0) ? 1.0 : moved);
  endfunction

  // Solve OUT node by node on a fixed step
  // The stack is taken as a conductance at the last OUT voltage, which keeps the step stable when the
  // on-resistance and OUT capacitance give a time constant of a few ps.
  task automatic solve_step();
    real dt, c_out, on_n, on_p, g_n, g_p, l_loop, g_open_n, g_open_p;

    dt = STEP_PS * 1.0e-12;
    gate_n = ramp(gate_n, gn_ramp, gn_ramp ? gn_rise_time_ps : gn_fall_time_ps);
    gate_p = ramp(gate_p, !gp_ramp, gp_ramp ? gp_rise_time_ps : gp_fall_time_ps);
    on_n = overdrive(gate_n);
    on_p = overdrive(gate_p);
    c_out = (cout_pf + pad_pf) * 1.0e-12;
    l_loop = (BOND_NH + SERIES_NH) * 1.0e-9;

    g_n = conductance(v_out, on_n, ron_n_ohm, i_full_n_ma);
    g_p = conductance(vddh_v - v_out, on_p, ron_p_ohm, i_full_p_ma);
    v_out = (c_out / dt * v_out + g_p * vddh_v - i_load) / (c_out / dt + g_p + g_n);
    i_load = (l_loop / dt * i_load + v_out - v_cs) / (l_loop / dt + LOOP_OHM + LOAD_OHM);
    v_cs = v_cs + dt * i_load / (SERIES_PF * 1.0e-12);
    i_vddh = g_p * (vddh_v - v_out);
    i_stack_n = g_n * v_out;

    g_open_n = conductance(v_open, on_n, ron_n_ohm, i_full_n_ma);
    g_open_p = conductance(vddh_v - v_open, on_p, ron_p_ohm, i_full_p_ma);
    v_open = (c_out / dt * v_open + g_open_p * vddh_v) / (c_out / dt + g_open_p + g_open_n);
    i_vddh_open = g_open_p * (vddh_v - v_open);
  endtask

  always begin
    wait (solve_load);
    #(STEP_PS);
    solve_step();
  end

endmodule
