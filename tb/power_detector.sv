`timescale 1ns/1ps

// Bench-side image power detector: reads the model's image level when measure is raised and
// returns it LATENCY cycles later as a 16-bit code of 1/256 dB above -128 dB (re 1 V peak).
package detector;

  function automatic logic [15:0] power_reading(input real image_db);
    real scaled;
    scaled = 256.0 * (image_db + 128.0);
    if (!(scaled > 0.0)) return 16'd0;
    if (scaled >= 65535.0) return 16'hffff;
    return 16'($rtoi(scaled + 0.5));
  endfunction

endpackage

module power_detector import detector::*; #(
  parameter int LATENCY = 16
) (
  input  logic        clk,
  input  logic        measure,
  input  real         image_db,
  output logic        power_valid,
  output logic [15:0] image_power,
  output logic        pending
);

  int count = 0;
  logic [15:0] held = '0;

  initial begin
    power_valid = 1'b0;
    image_power = '0;
    pending = 1'b0;
  end

  always @(posedge clk) begin
    power_valid <= 1'b0;
    if (measure) begin
      held <= power_reading(image_db);
      count <= LATENCY;
      pending <= 1'b1;
    end else if (pending) begin
      if (count == 1) begin
        power_valid <= 1'b1;
        image_power <= held;
        pending <= 1'b0;
      end
      count <= count - 1;
    end
  end

endmodule
