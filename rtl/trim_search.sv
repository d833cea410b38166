// Trim search
`timescale 1ns / 1ps

module trim_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_start,
    input  logic       pd_a,
    input  logic       pd_b,
    input  logic       code_load,
    input  logic [4:0] code_in,
    output logic [4:0] code,
    output logic       trim_done,
    output logic       trim_range
);

  localparam logic [4:0] CODE_MID = 5'b10000;

  // Synchronise detector outputs and start
  // The second stage of the detector synchronisers takes the active pass's detector with its sign, so
  // the decision leaves a register and no select sits between it and CODE. pass_b changes four cycles
  // before the first decision that reads it.
  logic pd_a_first, pd_b_first, keep_bit;
  logic [1:0] start_sync;
  logic start_seen;
  logic pass_b;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pd_a_first <= 1'b0;
      pd_b_first <= 1'b0;
      keep_bit   <= 1'b0;
      start_sync <= 2'b00;
      start_seen <= 1'b0;
    end else begin
      pd_a_first <= pd_a;
      pd_b_first <= pd_b;
      start_sync <= {start_sync[0], trim_start};
      start_seen <= start_sync[1];

      // Pass A keeps a bit while GN still leads; pass B keeps it while GN does not yet lag
      keep_bit   <= pass_b ? !pd_b_first : pd_a_first;
    end
  end

  wire start_rise = start_sync[1] && !start_seen;

  // Successive approximation over two passes
  // Each step takes four cycles. The first synchroniser stage samples the detector two cycles after the
  // edge that changed the code, because one cycle does not hold the code's clock-to-output, the wait for
  // the next carrier edge and the path through the line, the gates, the taps and the detector at the
  // slow corners. The decision is the last signal to arrive: the state is one-hot, each decision cycle
  // is decoded a cycle ahead and both candidate codes wait in registers, so only a few gates sit between
  // the synchroniser and CODE.
  logic idle, pass_a;
  logic [3:0] phase;
  logic [4:0] trial;
  logic [4:0] bit_mask;
  logic [4:0] next_kept;
  logic [4:0] next_dropped;
  logic upper_zero, upper_ones;
  logic [4:0] code_a;
  logic [2:0] low_kept, low_dropped;
  logic [4:0] mean_kept, mean_dropped;
  logic step_due, last_due;

  wire step = step_due;
  wire [4:0] stepped = keep_bit ? next_kept : next_dropped;

  // A last decision lands on a code limit when the bits above it are all equal to it
  wire at_end = keep_bit ? upper_ones : upper_zero;
  wire [4:0] decided_last = {trial[4:1], keep_bit};

  // Decode each decision a cycle ahead
  // The phase and the mask are known a cycle before a decision, so its enables come straight from
  // registers and not through the mask's fanout.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step_due <= 1'b0;
      last_due <= 1'b0;
    end else if (code_load) begin
      step_due <= 1'b0;
      last_due <= 1'b0;
    end else begin
      step_due <= (pass_a || pass_b) && phase[2] && !bit_mask[0];
      last_due <= (pass_a || pass_b) && phase[2] && bit_mask[0];
    end
  end

  // Prepare both candidates of the next step
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      next_kept    <= CODE_MID;
      next_dropped <= CODE_MID;
      upper_zero   <= 1'b0;
      upper_ones   <= 1'b0;
      low_kept     <= 3'b000;
      low_dropped  <= 3'b000;
      mean_kept    <= CODE_MID;
      mean_dropped <= CODE_MID;
    end else begin
      next_kept    <= trial | {1'b0, bit_mask[4:1]};
      next_dropped <= (trial & ~bit_mask) | {1'b0, bit_mask[4:1]};
      upper_zero   <= (trial[4:1] == 4'b0000);
      upper_ones   <= (trial[4:1] == 4'b1111);

      // Add the rounded mean of both passes in two halves, for either last decision of pass B
      // The sums only count in the last step, whose trial has been steady for four cycles.
      low_kept     <= {1'b0, code_a[1:0]} + {1'b0, trial[1], 1'b1} + 3'd1;
      low_dropped  <= {1'b0, code_a[1:0]} + {1'b0, trial[1], 1'b0} + 3'd1;
      mean_kept    <= {{1'b0, code_a[4:2]} + {1'b0, trial[4:2]} + {3'b000, low_kept[2]}, low_kept[1]};
      mean_dropped <= {{1'b0, code_a[4:2]} + {1'b0, trial[4:2]} + {3'b000, low_dropped[2]}, low_dropped[1]};
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {idle, pass_a, pass_b} <= 3'b100;
      phase      <= 4'b0001;
      trial      <= CODE_MID;
      bit_mask   <= CODE_MID;
      code_a     <= CODE_MID;
      code       <= CODE_MID;
      trim_done  <= 1'b0;
      trim_range <= 1'b0;
    end else if (code_load) begin
      {idle, pass_a, pass_b} <= 3'b100;
      phase <= 4'b0001;
      code  <= code_in;

      // A load on the edge that starts a search stops that search, so no earlier result stays shown
      if (idle && start_rise) begin
        trim_done  <= 1'b0;
        trim_range <= 1'b0;
      end
    end else begin
      phase <= (pass_a || pass_b) ? {phase[2:0], phase[3]} : 4'b0001;

      if (idle && start_rise) begin
        {idle, pass_a} <= 2'b01;
        trial      <= CODE_MID;
        bit_mask   <= CODE_MID;
        code       <= CODE_MID;
        trim_done  <= 1'b0;
        trim_range <= 1'b0;
      end

      if (step) begin
        // Decide this bit and try the next lower one
        bit_mask <= {1'b0, bit_mask[4:1]};
        trial    <= stepped;
        code     <= stepped;
      end

      if (last_due) begin
        if (at_end) trim_range <= 1'b1;
        if (pass_a) begin
          // Keep pass A and restart from mid-code
          code_a   <= decided_last;
          {pass_a, pass_b} <= 2'b01;
          bit_mask <= CODE_MID;
          trial    <= CODE_MID;
          code     <= CODE_MID;
        end else begin
          // Load the rounded mean of both passes
          code      <= keep_bit ? mean_kept : mean_dropped;
          {pass_b, idle} <= 2'b01;
          trim_done <= 1'b1;
        end
      end
    end
  end

endmodule
