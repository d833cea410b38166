// Trim search for d_cosim
`timescale 1ns / 1ps

// Use one input and one output vector, because d_cosim matches nodes to ports by position.
module trim_search_cosim (
    input  logic [10:0] in_bus,
    output logic [6:0]  out_bus
);

  trim_search search (
      .clk       (in_bus[10]),
      .rst_n     (in_bus[9]),
      .trim_start(in_bus[8]),
      .pd_a      (in_bus[7]),
      .pd_b      (in_bus[6]),
      .code_load (in_bus[5]),
      .code_in   (in_bus[4:0]),
      .code      (out_bus[6:2]),
      .trim_done (out_bus[1]),
      .trim_range(out_bus[0])
  );

  // Write both passes' codes for the testbench
  // Pass A's code never reaches CODE, so both are read inside the search at pass B's last decision.
  integer passes;

  initial passes = $fopen("trim_passes.txt", "w");

  always @(posedge in_bus[10]) begin
    if (search.pass_b && search.last_due && !search.code_load) begin
      $fdisplay(passes, "pass_a_code %0d", search.code_a);
      $fdisplay(passes, "pass_b_code %0d", search.decided_last);
      $fflush(passes);
    end
  end

endmodule
