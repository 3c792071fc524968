`timescale 1ns/1ps

// Shared tally of the search cases, printed in case order
package search_tally;
  int failures = 0;
  int misses = 0;
  int finished = 0;
  int turn = 0;
  int most_readings = 0;
endpackage

// One search on one model: the trim search with its detector, the checks on its behaviour, and
// an exhaustive scan of the model for comparison. The model sits outside, because Icarus passes
// a string parameter on to the model only as a literal.
module search_case import search_tally::*; import detector::*; #(
  parameter NAME = "case",
  parameter real GAIN_OFFSET_DB = 0.0,
  parameter real PHASE_OFFSET_DEG = 0.0,
  parameter int ORDER = 0,
  parameter bit LEVEL_START = 1'b0,
  parameter bit FIGURES = 1'b0
) (
  input  logic       clk,
  output logic [4:0] model_phase,
  output logic [4:0] model_gain,
  input  real        image_db,
  input  real        rejection_db
);

  localparam int LATENCY = 16;
  localparam int CODES = 32;
  localparam int MID = 16;
  localparam int HOLD_CYCLES = 32;

  // Shortest wait from a code change to the rise of measure. The code_step bench at slow on the
  // schematic (16 to 15, every phase bit) found the image output 70 dB under the wanted tone over
  // an IF period that starts 16 ns after the step.
  localparam real MIN_WAIT_NS = 16.0;

  // the search's own limits
  int limit, settle, cycle_budget;
  initial begin
    limit = dut.READING_LIMIT;
    settle = dut.SETTLE_CYCLES;
    cycle_budget = (limit + 1) * (settle + LATENCY + 8) + 64;
  end

  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic measure, power_valid, pending, done;
  logic [15:0] image_power;
  logic [4:0] phase_code, gain_code;
  logic [7:0] readings;
  logic scanning = 1'b0;
  logic [4:0] scan_phase = '0, scan_gain = '0;

  trim_search dut (
    .clk, .rst_n, .start, .measure, .power_valid, .image_power,
    .phase_code, .gain_code, .done, .readings
  );

  power_detector #(.LATENCY(LATENCY)) power (
    .clk, .measure, .image_db, .power_valid, .image_power, .pending
  );

  assign model_phase = scanning ? scan_phase : phase_code;
  assign model_gain = scanning ? scan_gain : gain_code;

  // case label from the file name and the offsets
  function automatic string label();
    string path, name;
    int slash;
    path = NAME;
    slash = -1;
    for (int k = 0; k < path.len(); k++)
      if (path[k] == "/") slash = k;
    name = path.substr(slash + 1, path.len() - 1);
    if (name.len() > 7 && name.substr(name.len() - 7, name.len() - 1) == ".params")
      name = name.substr(0, name.len() - 8);
    return $sformatf("%s gain %+.1f dB phase %+.1f deg", name, GAIN_OFFSET_DB, PHASE_OFFSET_DEG);
  endfunction

  int errors = 0;
  string messages [$];

  task automatic fail(input string message);
    errors++;
    if (messages.size() < 4) messages.push_back(message);
  endtask

  // what the bench saw of the readings
  int measures = 0;
  int returned = 0;
  logic [4:0] last_phase = 5'(MID), last_gain = 5'(MID);
  logic [4:0] read_phase, read_gain;
  logic [4:0] best_phase, best_gain;
  logic [15:0] start_power, best_power;
  realtime code_time = 0.0;
  bit [CODES*CODES-1:0] visited = '0;
  bit unknown_seen = 1'b0;
  bit checking = 1'b0;

  function automatic bit near_visited(input logic [4:0] phase, gain);
    bit near;
    int p, g;
    near = 1'b0;
    for (int dp = -1; dp <= 1; dp++)
      for (int dg = -1; dg <= 1; dg++) begin
        p = int'(phase) + dp;
        g = int'(gain) + dg;
        if (p >= 0 && p < CODES && g >= 0 && g < CODES && visited[p * CODES + g]) near = 1'b1;
      end
    return near;
  endfunction

  always @(phase_code, gain_code) code_time = $realtime;

  always @(posedge measure)
    if (checking && $realtime - code_time < MIN_WAIT_NS)
      fail($sformatf("measure raised %.1f ns after a code change, under %.1f ns",
                     $realtime - code_time, MIN_WAIT_NS));

  always @(posedge clk) if (checking) begin
    // Icarus 13 gives $isunknown of a concatenation as 1 whatever its bits
    if ((^{measure, done, phase_code, gain_code, readings}) === 1'bx) begin
      if (!unknown_seen) fail("an output is unknown");
      unknown_seen = 1'b1;
    end else begin
      if ((phase_code != last_phase || gain_code != last_gain) && pending)
        fail($sformatf("codes moved to %0d %0d during a reading", phase_code, gain_code));
      last_phase = phase_code;
      last_gain = gain_code;

      if (measure) begin
        if (pending) fail("measure raised while a reading is pending");
        if (done) fail("measure raised with done asserted");
        if (measures == 0 && (phase_code != MID || gain_code != MID))
          fail($sformatf("first reading at %0d %0d, not mid-scale", phase_code, gain_code));
        if (measures > 0 && !near_visited(phase_code, gain_code))
          fail($sformatf("step to %0d %0d, more than one code from every point read",
                         phase_code, gain_code));
        visited[phase_code * CODES + gain_code] = 1'b1;
        read_phase = phase_code;
        read_gain = gain_code;
        measures++;
      end

      if (power_valid) begin
        if (returned == 0 || image_power < best_power) begin
          best_power = image_power;
          best_phase = read_phase;
          best_gain = read_gain;
        end
        if (returned == 0) start_power = image_power;
        returned++;
      end
    end
  end

  // results
  int cycles;
  logic [4:0] final_phase, final_gain;
  real final_rejection, untrimmed_rejection, best_rejection;
  logic [4:0] best_scan_phase, best_scan_gain;

  initial begin
    repeat (4) @(posedge clk);
    checking = 1'b1;
    @(negedge clk) rst_n = 1'b1;
    repeat (2) @(negedge clk);
    if (done) fail("done asserted before a search");
    start = 1'b1;
    if (!LEVEL_START) @(negedge clk) start = 1'b0;

    // the search, bounded by a cycle count
    cycles = 0;
    while (!done && cycles < cycle_budget) begin
      @(negedge clk);
      cycles++;
    end
    if (!done) fail($sformatf("no done after %0d cycles and %0d readings", cycles, measures));
    if (measures > limit) fail($sformatf("%0d readings, over the limit of %0d", measures, limit));

    final_phase = phase_code;
    final_gain = gain_code;
    #1;
    final_rejection = rejection_db;
    if (done) begin
      if (returned == 0) begin
        fail("done without a reading");
      end else begin
        if (final_phase != best_phase || final_gain != best_gain)
          fail($sformatf("done codes %0d %0d are not the best read, %0d %0d",
                         final_phase, final_gain, best_phase, best_gain));
        if (power_reading(image_db) > start_power)
          fail("final image power above the starting one");
      end
      if (readings != 8'(measures))
        fail($sformatf("readings output %0d against %0d measures", readings, measures));

      // done holds the codes
      repeat (HOLD_CYCLES) begin
        @(negedge clk);
        if (!done || phase_code != final_phase || gain_code != final_gain)
          fail("done or the chosen codes not held");
      end
    end
    start = 1'b0;
    checking = 1'b0;

    // exhaustive scan of the model
    scanning = 1'b1;
    best_rejection = -1.0e9;
    for (int phase = 0; phase < CODES; phase++)
      for (int gain = 0; gain < CODES; gain++) begin
        scan_phase = 5'(phase);
        scan_gain = 5'(gain);
        #1;
        if (rejection_db != rejection_db || rejection_db > 1.0e6 || rejection_db < -1.0e6)
          fail($sformatf("model gives no rejection at %0d %0d", phase, gain));
        if (rejection_db > best_rejection) begin
          best_rejection = rejection_db;
          best_scan_phase = 5'(phase);
          best_scan_gain = 5'(gain);
        end
        if (phase == MID && gain == MID) untrimmed_rejection = rejection_db;
      end
    scanning = 1'b0;

    // report in case order
    wait (turn == ORDER);
    if (FIGURES) begin
      $display("phase_code = %0d", final_phase);
      $display("gain_code = %0d", final_gain);
      $display("readings = %0d", measures);
      $display("predicted_rejection_db = %.3f", final_rejection);
      $display("best_phase_code = %0d", best_scan_phase);
      $display("best_gain_code = %0d", best_scan_gain);
      $display("best_rejection_db = %.3f", best_rejection);
    end else begin
      $display("case %s: %0d readings, codes %0d %0d, %.1f dB (untrimmed %.1f), best %0d %0d %.1f dB",
               label(), measures, final_phase, final_gain, final_rejection, untrimmed_rejection,
               best_scan_phase, best_scan_gain, best_rejection);
    end
    foreach (messages[k]) $display("FAIL case %s: %s", label(), messages[k]);
    if (errors > messages.size())
      $display("FAIL case %s: %0d more failed checks", label(), errors - messages.size());
    if (done && best_rejection - final_rejection > 1.0) begin
      $display("miss: case %s search %.1f dB best %.1f dB", label(), final_rejection, best_rejection);
      misses++;
    end
    if (measures > most_readings) most_readings = measures;
    failures += errors;
    finished++;
    turn++;
  end

endmodule
