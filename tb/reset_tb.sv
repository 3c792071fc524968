`timescale 1ns/1ps

// Reset test in both modes: every output known from reset on, and nothing of a search left after
// a reset
module reset_tb;

  localparam int RESET_CYCLES = 4;
  localparam int IDLE_CYCLES = 64;
  localparam int SEARCH_CYCLES = 4000;
  localparam logic [4:0] MID = 5'd16;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic power_valid, pending;
  logic [15:0] image_power;
  logic measure, done;
  logic [4:0] phase_code, gain_code;
  logic [7:0] readings;

  trim_search dut (
    .clk, .rst_n, .start, .detector_mode(1'b0), .measure, .power_valid, .image_power,
    .det_enable(1'b0), .det_lower(1'b0), .det_hold(),
    .phase_code, .gain_code, .done, .readings
  );

  // A bowl with its floor away from mid-scale, so the search walks off it.
  function automatic real bowl(input logic [4:0] phase, gain);
    return -40.0 + 0.7 * ($itor(phase) > 24.0 ? $itor(phase) - 24.0 : 24.0 - $itor(phase))
                 + 0.5 * ($itor(gain) > 11.0 ? $itor(gain) - 11.0 : 11.0 - $itor(gain));
  endfunction

  real image_db;
  always @* image_db = bowl(phase_code, gain_code);

  power_detector power (.clk, .measure, .image_db, .power_valid, .image_power, .pending);

  // the same search in detector mode, with an ideal comparator on the bowl
  logic det_start = 1'b0;
  logic det_enable = 1'b0;
  logic det_lower = 1'b0;
  logic det_measure, det_done, det_hold;
  logic [4:0] det_phase_code, det_gain_code;
  logic [7:0] det_readings;
  real held_db = 0.0;

  trim_search detector_dut (
    .clk, .rst_n, .start(det_start), .detector_mode(1'b1), .measure(det_measure),
    .power_valid(1'b0), .image_power(16'd0), .det_enable, .det_lower, .det_hold,
    .phase_code(det_phase_code), .gain_code(det_gain_code), .done(det_done),
    .readings(det_readings)
  );

  always @(posedge clk) begin
    det_lower <= #1 det_enable && bowl(det_phase_code, det_gain_code) < held_db;
    if (det_hold) held_db = bowl(det_phase_code, det_gain_code);
  end

  always #5 clk = ~clk;

  // bits seen unknown at any sample, the detector mode's first
  logic [20:0] det_unknown = '0;
  logic [19:0] unknown = '0;

  task automatic sample();
    logic [19:0] outputs;
    logic [20:0] det_outputs;
    outputs = {measure, done, phase_code, gain_code, readings};
    det_outputs = {det_hold, det_measure, det_done, det_phase_code, det_gain_code, det_readings};
    for (int k = 0; k < 20; k++)
      if (outputs[k] === 1'bx || outputs[k] === 1'bz) unknown[k] = 1'b1;
    for (int k = 0; k < 21; k++)
      if (det_outputs[k] === 1'bx || det_outputs[k] === 1'bz) det_unknown[k] = 1'b1;
  endtask

  // outputs of a search still showing while reset holds or after it, before a new start
  logic [4:0] survived = '0;
  logic [5:0] det_survived = '0;

  task automatic check_cleared();
    if (measure !== 1'b0) survived[4] = 1'b1;
    if (done !== 1'b0) survived[3] = 1'b1;
    if (phase_code !== MID) survived[2] = 1'b1;
    if (gain_code !== MID) survived[1] = 1'b1;
    if (readings !== 8'd0) survived[0] = 1'b1;
  endtask

  task automatic check_detector_cleared();
    if (det_hold !== 1'b0) det_survived[5] = 1'b1;
    if (det_measure !== 1'b0) det_survived[4] = 1'b1;
    if (det_done !== 1'b0) det_survived[3] = 1'b1;
    if (det_phase_code !== MID) det_survived[2] = 1'b1;
    if (det_gain_code !== MID) det_survived[1] = 1'b1;
    if (det_readings !== 8'd0) det_survived[0] = 1'b1;
  endtask

  int cycles;
  bit deciding;

  initial begin
    // power-up reset between clock edges, checked before the first edge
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

    // a search under way, reset with a reading pending and the codes off mid-scale
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    cycles = 0;
    while (!(pending && readings > 8'd2 && (phase_code != MID || gain_code != MID))
           && cycles < SEARCH_CYCLES) begin
      @(negedge clk);
      sample();
      cycles++;
    end
    if (cycles == SEARCH_CYCLES) $fatal(1, "the search never left mid-scale with a reading pending");
    $display("reset after %0d cycles at codes %0d %0d, %0d readings, a reading pending",
             cycles, phase_code, gain_code, readings);

    #3 rst_n = 1'b0;
    #1 begin
      sample();
      check_cleared();
    end
    repeat (RESET_CYCLES) begin
      @(negedge clk);
      sample();
      check_cleared();
      check_detector_cleared();
    end

    // the stale reading comes back after reset and must be ignored
    rst_n = 1'b1;
    repeat (IDLE_CYCLES) begin
      @(negedge clk);
      sample();
      check_cleared();
      check_detector_cleared();
    end

    // a new start runs a whole search again
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    cycles = 0;
    while (!done && cycles < SEARCH_CYCLES) begin
      @(negedge clk);
      sample();
      cycles++;
    end
    if (!done) $fatal(1, "no done within %0d cycles of the start after reset", SEARCH_CYCLES);
    $display("search after reset: codes %0d %0d in %0d readings", phase_code, gain_code, readings);

    // detector mode: a search under way, reset between a decision and its taking
    det_enable = 1'b1;
    @(negedge clk) det_start = 1'b1;
    @(negedge clk) det_start = 1'b0;
    cycles = 0;
    deciding = 1'b0;
    while (!(deciding && det_readings > 8'd2 && (det_phase_code != MID || det_gain_code != MID))
           && cycles < SEARCH_CYCLES) begin
      deciding = det_measure;
      @(negedge clk);
      sample();
      cycles++;
    end
    if (cycles == SEARCH_CYCLES)
      $fatal(1, "the detector-mode search never left mid-scale with a decision pending");
    $display("detector mode: reset after %0d cycles at codes %0d %0d, %0d readings, a decision pending",
             cycles, det_phase_code, det_gain_code, det_readings);

    #3 rst_n = 1'b0;
    #1 begin
      sample();
      check_detector_cleared();
    end
    repeat (RESET_CYCLES) begin
      @(negedge clk);
      sample();
      check_detector_cleared();
    end
    rst_n = 1'b1;
    repeat (IDLE_CYCLES) begin
      @(negedge clk);
      sample();
      check_detector_cleared();
    end

    // a new start waits the start time again, then runs a whole search
    @(negedge clk) det_start = 1'b1;
    @(negedge clk) det_start = 1'b0;
    cycles = 0;
    while (!det_measure && cycles < SEARCH_CYCLES) begin
      @(negedge clk);
      sample();
      cycles++;
    end
    if (cycles < detector_dut.START_CYCLES)
      $fatal(1, "detector mode: first reading %0d cycles after the start that followed a reset, under %0d",
             cycles, detector_dut.START_CYCLES);
    cycles = 0;
    while (!det_done && cycles < SEARCH_CYCLES) begin
      @(negedge clk);
      sample();
      cycles++;
    end
    if (!det_done) $fatal(1, "detector mode: no done within %0d cycles of the start after reset",
                          SEARCH_CYCLES);
    $display("detector mode, search after reset: codes %0d %0d in %0d readings",
             det_phase_code, det_gain_code, det_readings);

    $display("unknown output bits: %b (measure, done, phase_code, gain_code, readings)", unknown);
    $display("detector mode: %b (det_hold, measure, done, phase_code, gain_code, readings)",
             det_unknown);
    $display("surviving outputs: %b (measure, done, phase_code, gain_code, readings)", survived);
    $display("detector mode: %b (det_hold, measure, done, phase_code, gain_code, readings)",
             det_survived);
    $display("unknown_outputs = %0d", $countones(unknown) + $countones(det_unknown));
    $display("surviving_outputs = %0d", $countones(survived) + $countones(det_survived));
    $finish(0);
  end

endmodule
