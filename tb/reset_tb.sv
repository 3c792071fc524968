`timescale 1ns/1ps

// Reset test: every output bit of the search must be known from reset assertion on, with the
// inputs idle
module reset_tb;

  localparam int RESET_CYCLES = 4;
  localparam int IDLE_CYCLES = 64;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic power_valid = 1'b0;
  logic [15:0] image_power = '0;
  logic measure, done;
  logic [4:0] phase_code, gain_code;
  logic [7:0] readings;

  trim_search dut (
    .clk, .rst_n, .start, .measure, .power_valid, .image_power,
    .phase_code, .gain_code, .done, .readings
  );

  always #5 clk = ~clk;

  // bits seen unknown at any sample
  logic [19:0] unknown = '0;

  task automatic sample();
    logic [19:0] outputs;
    outputs = {measure, done, phase_code, gain_code, readings};
    for (int k = 0; k < 20; k++)
      if (outputs[k] === 1'bx || outputs[k] === 1'bz) unknown[k] = 1'b1;
  endtask

  initial begin
    // reset asserted between clock edges, checked before the first edge
    #2 rst_n = 1'b0;
    #1 sample();
    repeat (RESET_CYCLES) begin
      @(negedge clk);
      sample();
    end
    rst_n = 1'b1;
    repeat (IDLE_CYCLES) begin
      @(negedge clk);
      sample();
    end
    $display("unknown output bits: %b (measure, done, phase_code, gain_code, readings)", unknown);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish(0);
  end

endmodule
