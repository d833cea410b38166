// Reset test of the trim search
`timescale 1ns / 1ps

module reset_test;

  localparam real HALF_PERIOD = 0.833;
  localparam integer SEARCH_CYCLES = 52;
  localparam integer PRINTED_FAULTS = 20;

  logic clk = 1'b0;
  logic rst_n, trim_start, pd_a, pd_b, code_load;
  logic [4:0] code_in;
  logic [4:0] code;
  logic trim_done, trim_range;

  trim_search dut (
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

  always #(HALF_PERIOD) clk = ~clk;

  integer seed = 20261220;
  integer unknown_outputs = 0;
  integer searches_done = 0;
  bit watching = 1'b0;

  // Count unknown outputs once a cycle while reset is released
  always @(negedge clk) begin
    if (watching && rst_n === 1'b1) begin
      if ($isunknown(code)) report_unknown("code");
      if ($isunknown(trim_done)) report_unknown("trim_done");
      if ($isunknown(trim_range)) report_unknown("trim_range");
    end
  end

  always @(posedge trim_done) if (rst_n === 1'b1) searches_done = searches_done + 1;

  task automatic report_unknown(input string name);
    unknown_outputs = unknown_outputs + 1;
    if (unknown_outputs <= PRINTED_FAULTS)
      $display("unknown %s at %0.3f ns: code %b trim_done %b trim_range %b", name, $realtime, code,
               trim_done, trim_range);
  endtask

  task automatic random_detectors();
    pd_a = $random(seed);
    pd_b = $random(seed);
  endtask

  // Run one search from a TRIM_START pulse, with the detectors unknown at every sample that feeds no
  // decision when unknown_samples is set
  // The detectors are asynchronous flip-flops that can go metastable when the skew crosses their
  // threshold. The synchroniser resolves that in silicon but passes X in simulation, so X is driven
  // only where no decision reads it, and the decisive sample (two edges before each decision) is a
  // random 0 or 1.
  task automatic search(input bit unknown_samples, input integer cycles);
    integer edge_count;
    @(negedge clk);
    trim_start = 1'b1;
    for (edge_count = 0; edge_count < cycles; edge_count++) begin
      if (edge_count == 4) trim_start = 1'b0;
      if (!unknown_samples || (edge_count >= 4 && edge_count <= 40 && edge_count % 4 == 0)) random_detectors();
      else {pd_a, pd_b} = 2'bxx;
      @(negedge clk);
    end
  endtask

  initial begin
    // Power up with every input unknown
    {rst_n, trim_start, pd_a, pd_b, code_load} = 5'bxxxxx;
    code_in = 5'bxxxxx;
    #2.2 rst_n = 1'b0;
    $display("reset asserted at %0.3f ns with unknown detectors", $realtime);
    repeat (2) @(negedge clk);
    {trim_start, code_load} = 2'b00;
    code_in = 5'b00000;
    repeat (2) @(negedge clk);

    // Release reset off the clock edges and idle with unknown detectors
    #0.3 rst_n = 1'b1;
    watching = 1'b1;
    $display("reset released at %0.3f ns", $realtime);
    repeat (8) @(negedge clk);

    // Search with clean detectors, then with unknown non-decisive samples
    $display("search with random detectors");
    search(1'b0, SEARCH_CYCLES);
    $display("search with unknown detectors between decisions");
    search(1'b1, SEARCH_CYCLES);
    {pd_a, pd_b} = 2'bxx;
    repeat (4) @(negedge clk);

    // Stop a search with a code load
    $display("search stopped by a code load");
    search(1'b1, 14);
    code_in = 5'b01011;
    code_load = 1'b1;
    @(negedge clk);
    code_load = 1'b0;
    {pd_a, pd_b} = 2'bxx;
    repeat (4) @(negedge clk);

    // Reset a search between clock edges
    $display("search stopped by reset");
    search(1'b1, 20);
    #0.4 rst_n = 1'b0;
    repeat (2) @(negedge clk);
    #0.3 rst_n = 1'b1;
    repeat (4) @(negedge clk);

    // Search again after the reset
    $display("search after reset");
    search(1'b1, SEARCH_CYCLES);
    repeat (4) @(negedge clk);

    // Require three finished searches, or the test did not cover them
    if (searches_done != 3) begin
      $display("error: %0d searches finished, 3 expected", searches_done);
      $finish;
    end
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
