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
  localparam int STEP_CYCLES = 3;

  typedef enum logic [1:0] {
    IDLE,
    PASS_A,
    PASS_B
  } state_t;

  // Synchronise detector outputs and start
  logic [1:0] pd_a_sync, pd_b_sync, start_sync;
  logic start_seen;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pd_a_sync  <= 2'b00;
      pd_b_sync  <= 2'b00;
      start_sync <= 2'b00;
      start_seen <= 1'b0;
    end else begin
      pd_a_sync  <= {pd_a_sync[0], pd_a};
      pd_b_sync  <= {pd_b_sync[0], pd_b};
      start_sync <= {start_sync[0], trim_start};
      start_seen <= start_sync[1];
    end
  end

  wire start_rise = start_sync[1] && !start_seen;

  // Successive approximation over two passes
  state_t state;
  logic [4:0] trial;
  logic [2:0] bit_index;
  logic [1:0] wait_count;
  logic [4:0] code_a;

  // Pass A keeps a bit while GN still leads; pass B keeps it while GN does not yet lag.
  wire keep_bit = (state == PASS_A) ? pd_a_sync[1] : !pd_b_sync[1];
  wire [4:0] decided = keep_bit ? trial : (trial & ~(5'b00001 << bit_index));
  wire [5:0] code_sum = {1'b0, code_a} + {1'b0, decided} + 6'd1;
  wire at_end = (decided == 5'b00000) || (decided == 5'b11111);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      trial      <= CODE_MID;
      bit_index  <= 3'd4;
      wait_count <= 2'd0;
      code_a     <= CODE_MID;
      code       <= CODE_MID;
      trim_done  <= 1'b0;
      trim_range <= 1'b0;
    end else if (code_load) begin
      state <= IDLE;
      code  <= code_in;
    end else begin
      case (state)
        IDLE: begin
          if (start_rise) begin
            state      <= PASS_A;
            trial      <= CODE_MID;
            code       <= CODE_MID;
            bit_index  <= 3'd4;
            wait_count <= 2'd0;
            trim_done  <= 1'b0;
            trim_range <= 1'b0;
          end
        end

        PASS_A, PASS_B: begin
          if (wait_count != STEP_CYCLES - 1) begin
            wait_count <= wait_count + 2'd1;
          end else if (bit_index != 3'd0) begin
            // Decide this bit and try the next lower one
            wait_count <= 2'd0;
            bit_index  <= bit_index - 3'd1;
            trial      <= decided | (5'b00001 << (bit_index - 3'd1));
            code       <= decided | (5'b00001 << (bit_index - 3'd1));
          end else if (state == PASS_A) begin
            // Keep pass A and restart from mid-code
            if (at_end) trim_range <= 1'b1;
            code_a     <= decided;
            state      <= PASS_B;
            wait_count <= 2'd0;
            bit_index  <= 3'd4;
            trial      <= CODE_MID;
            code       <= CODE_MID;
          end else begin
            // Load the rounded mean of both passes
            if (at_end) trim_range <= 1'b1;
            code      <= code_sum[5:1];
            state     <= IDLE;
            trim_done <= 1'b1;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
