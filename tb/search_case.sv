`timescale 1ns/1ps

// Shared tally of the search cases, printed in case order
package search_tally;
  int failures = 0;
  int misses = 0;
  int finished = 0;
  int turn = 0;
  int most_readings = 0;
  int detector_runs = 0;
  int detector_misses = 0;
  real worst_shortfall_db = 0.0;
  int detector_most_readings = 0;
  localparam int MOST_PHASES = 4;

  // clock phase of each detector-mode run, spread over the ripple's 180 degrees
  function automatic real clock_phase(input int phase);
    return 45.0 * phase;
  endfunction
endpackage

// Searches on one model: the trim search on the 16-bit reading, then in detector mode once for
// each clock phase, with the checks on their behaviour, and an exhaustive scan of the model for
// comparison. The model and the detector stages sit outside, because Icarus passes a string
// parameter on to them only as a literal.
module search_case import search_tally::*; import detector::*; #(
  parameter NAME = "case",
  parameter real GAIN_OFFSET_DB = 0.0,
  parameter real PHASE_OFFSET_DEG = 0.0,
  parameter int ORDER = 0,
  parameter bit LEVEL_START = 1'b0,
  parameter bit FIGURES = 1'b0,
  parameter bit WORD_SEARCH = 1'b1,
  parameter int PHASES = 0
) (
  input  logic       clk,
  output logic [4:0] model_phase,
  output logic [4:0] model_gain,
  input  real        image_db,
  input  real        rejection_db,

  // one detector stage for each clock phase, and its enable time
  output logic [MOST_PHASES-1:0] det_enable,
  output logic [MOST_PHASES-1:0] det_hold,
  input  logic [MOST_PHASES-1:0] det_lower,
  input  real        enable_ns
);

  localparam int LATENCY = 16;
  localparam int CODES = 32;
  localparam int MID = 16;
  localparam int HOLD_CYCLES = 32;

  // Shortest wait from a code change to the rise of measure. The code_step bench at slow on the
  // schematic (16 to 15, every phase bit) found the image output 70 dB under the wanted tone over
  // an IF period that starts 16 ns after the step.
  localparam real MIN_WAIT_NS = 16.0;

  // longest det_hold after an accepted reading, in cycles
  localparam int MOST_HOLD = 8;

  // the search's own limits
  int limit, settle, cycle_budget, detector_budget;
  initial begin
    limit = dut.READING_LIMIT;
    settle = dut.SETTLE_CYCLES;
    cycle_budget = (limit + 1) * (settle + LATENCY + 8) + 64;
    detector_budget = (limit + 1) * (detector_search.DETECTOR_SETTLE_CYCLES + MOST_HOLD + 8)
                      + detector_search.START_CYCLES + 64;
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
    .clk, .rst_n, .start, .detector_mode(1'b0), .measure, .power_valid, .image_power,
    .det_enable(1'b0), .det_lower(1'b0), .det_hold(),
    .phase_code, .gain_code, .done, .readings
  );

  power_detector #(.LATENCY(LATENCY)) power (
    .clk, .measure, .image_db, .power_valid, .image_power, .pending
  );

  // the same search in detector mode, on one detector stage at a time
  logic detector_active = 1'b0;
  int active = 0;
  logic det_rst_n = 1'b0;
  logic det_start = 1'b0;
  logic enable = 1'b0;
  logic det_measure, det_done, hold;
  logic [4:0] det_phase_code, det_gain_code;
  logic [7:0] det_readings;

  trim_search detector_search (
    .clk, .rst_n(det_rst_n), .start(det_start), .detector_mode(1'b1), .measure(det_measure),
    .power_valid(1'b0), .image_power(16'd0), .det_enable(enable), .det_lower(det_lower[active]),
    .det_hold(hold), .phase_code(det_phase_code), .gain_code(det_gain_code), .done(det_done),
    .readings(det_readings)
  );

  assign det_enable = MOST_PHASES'(enable) << active;
  assign det_hold = MOST_PHASES'(hold) << active;

  assign model_phase = scanning ? scan_phase : detector_active ? det_phase_code : phase_code;
  assign model_gain = scanning ? scan_gain : detector_active ? det_gain_code : gain_code;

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

  // What the bench saw of a detector-mode run. A reading is decided at the edge that ends
  // measure's cycle and taken by the search at the next edge, and an accepted one is held.
  int det_measures = 0;
  bit det_checking = 1'b0;
  bit taking = 1'b0;
  bit accepted = 1'b0;
  bit held = 1'b0;
  int hold_length = 0;
  logic [4:0] det_read_phase, det_read_gain;
  logic [4:0] accepted_phase, accepted_gain;
  realtime det_code_time = 0.0;
  realtime ready_time = 0.0;

  always @(det_phase_code, det_gain_code) det_code_time = $realtime;

  always @(posedge det_measure)
    if (det_checking && $realtime - det_code_time < MIN_WAIT_NS)
      fail($sformatf("detector mode: measure raised %.1f ns after a code change",
                     $realtime - det_code_time));

  task automatic check_held();
    if (accepted && !held) begin
      if (det_measures == 1) fail("detector mode: first reading not held");
      else fail($sformatf("detector mode: accepted reading at %0d %0d not held",
                          accepted_phase, accepted_gain));
    end
  endtask

  always @(posedge clk) if (det_checking) begin
    if ((^{det_measure, det_done, hold, det_phase_code, det_gain_code, det_readings}) === 1'bx) begin
      if (!unknown_seen) fail("detector mode: an output is unknown");
      unknown_seen = 1'b1;
    end else begin
      if ((taking || (hold && det_measures > 0))
          && (det_phase_code != det_read_phase || det_gain_code != det_read_gain))
        fail($sformatf("detector mode: codes moved to %0d %0d during a reading",
                       det_phase_code, det_gain_code));

      // The first reading's hold tracks from its start wait on; every later one follows an
      // accepted reading.
      if (hold) begin
        if (det_measures > 1 || (det_measures == 1 && !taking)) begin
          if (!accepted || taking)
            fail($sformatf("detector mode: det_hold at %0d %0d outside an accepted reading",
                           det_phase_code, det_gain_code));
          hold_length++;
          if (hold_length == MOST_HOLD + 1) fail("detector mode: det_hold too long");
        end
        held = 1'b1;
      end else begin
        hold_length = 0;
      end

      // the search takes the decision of the edge before
      if (taking) begin
        accepted = det_measures == 1 || det_lower[active];
        if (accepted) begin
          accepted_phase = det_read_phase;
          accepted_gain = det_read_gain;
        end
        taking = 1'b0;
      end

      if (det_measure) begin
        check_held();
        if (det_done) fail("detector mode: measure raised with done asserted");
        if (det_measures == 0 && (det_phase_code != MID || det_gain_code != MID))
          fail($sformatf("detector mode: first reading at %0d %0d, not mid-scale",
                         det_phase_code, det_gain_code));
        if (det_measures == 0 && $realtime - ready_time < enable_ns)
          fail($sformatf("detector mode: first reading %.0f ns after enable, start or reset, under %.0f ns",
                         $realtime - ready_time, enable_ns));
        if (det_measures > 0 && !near_visited(det_phase_code, det_gain_code))
          fail($sformatf("detector mode: step to %0d %0d, more than one code from every point read",
                         det_phase_code, det_gain_code));
        visited[det_phase_code * CODES + det_gain_code] = 1'b1;
        det_read_phase = det_phase_code;
        det_read_gain = det_gain_code;
        det_measures++;
        accepted = 1'b0;
        held = 1'b0;
        taking = 1'b1;
      end
    end
  end

  // results
  int cycles;
  logic [4:0] final_phase, final_gain;
  real final_rejection, untrimmed_rejection, best_rejection;
  logic [4:0] best_scan_phase, best_scan_gain;
  logic [4:0] detector_phase [MOST_PHASES], detector_gain [MOST_PHASES];
  real detector_rejection [MOST_PHASES];
  int detector_readings [MOST_PHASES];

  // Odd runs enable the chain well before start, even ones together with it. The third is reset
  // at its third reading, which is then pending, and started again.
  task automatic detector_run(input int phase);
    int reset_at;
    reset_at = phase == 2 ? 3 : -1;
    active = phase;
    detector_active = 1'b1;
    det_measures = 0;
    accepted = 1'b0;
    held = 1'b0;
    taking = 1'b0;
    visited = '0;
    unknown_seen = 1'b0;
    det_start = 1'b0;
    det_rst_n = 1'b0;
    if (phase % 2 == 1) enable = 1'b1;
    repeat (4) @(posedge clk);
    det_checking = 1'b1;
    @(negedge clk) det_rst_n = 1'b1;
    repeat (2) @(negedge clk);
    if (det_done) fail("detector mode: done asserted before a search");
    enable = 1'b1;
    det_start = 1'b1;
    ready_time = $realtime;
    if (!LEVEL_START) @(negedge clk) det_start = 1'b0;

    cycles = 0;
    while (!det_done && cycles < detector_budget) begin
      @(negedge clk);
      cycles++;

      // reset with a reading pending, then a new start
      if (det_measures == reset_at && taking) begin
        det_rst_n = 1'b0;
        accepted = 1'b0;
        held = 1'b0;
        taking = 1'b0;
        repeat (2) begin
          @(negedge clk);
          if (det_measure !== 1'b0 || hold !== 1'b0 || det_done !== 1'b0
              || det_phase_code !== 5'(MID) || det_gain_code !== 5'(MID) || det_readings !== 8'd0)
            fail("detector mode: a search's outputs left during reset");
        end
        det_rst_n = 1'b1;
        ready_time = $realtime;
        det_measures = 0;
        visited = '0;
        reset_at = -1;
        if (!LEVEL_START) begin
          @(negedge clk) det_start = 1'b1;
          ready_time = $realtime;
          @(negedge clk) det_start = 1'b0;
        end
      end
    end
    if (!det_done)
      fail($sformatf("detector mode: no done after %0d cycles and %0d readings", cycles, det_measures));
    if (det_measures > limit)
      fail($sformatf("detector mode: %0d readings, over the limit of %0d", det_measures, limit));

    detector_phase[phase] = det_phase_code;
    detector_gain[phase] = det_gain_code;
    detector_readings[phase] = det_measures;
    #1;
    detector_rejection[phase] = rejection_db;
    if (det_done) begin
      check_held();
      if (det_measures == 0)
        fail("detector mode: done without a reading");
      else if (det_phase_code != accepted_phase || det_gain_code != accepted_gain)
        fail($sformatf("detector mode: done codes %0d %0d are not the last accepted, %0d %0d",
                       det_phase_code, det_gain_code, accepted_phase, accepted_gain));
      if (det_readings != 8'(det_measures))
        fail($sformatf("detector mode: readings output %0d against %0d measures",
                       det_readings, det_measures));
      repeat (HOLD_CYCLES) begin
        @(negedge clk);
        if (!det_done || hold || det_phase_code != detector_phase[phase]
            || det_gain_code != detector_gain[phase])
          fail("detector mode: done or the chosen codes not held");
      end
    end
    det_checking = 1'b0;
    det_start = 1'b0;
    enable = 1'b0;
    det_rst_n = 1'b0;
    detector_active = 1'b0;
  endtask

  initial begin
    if (WORD_SEARCH) begin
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
    end

    for (int phase = 0; phase < PHASES; phase++) detector_run(phase);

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
      if (WORD_SEARCH) begin
        $display("phase_code = %0d", final_phase);
        $display("gain_code = %0d", final_gain);
        $display("readings = %0d", measures);
        $display("predicted_rejection_db = %.3f", final_rejection);
      end else begin
        $display("phase_code = %0d", detector_phase[0]);
        $display("gain_code = %0d", detector_gain[0]);
        $display("readings = %0d", detector_readings[0]);
        $display("predicted_rejection_db = %.3f", detector_rejection[0]);
      end
      $display("best_phase_code = %0d", best_scan_phase);
      $display("best_gain_code = %0d", best_scan_gain);
      $display("best_rejection_db = %.3f", best_rejection);
    end else begin
      if (WORD_SEARCH)
        $display("case %s: %0d readings, codes %0d %0d, %.1f dB (untrimmed %.1f), best %0d %0d %.1f dB",
                 label(), measures, final_phase, final_gain, final_rejection, untrimmed_rejection,
                 best_scan_phase, best_scan_gain, best_rejection);
      for (int phase = 0; phase < PHASES; phase++)
        $display("  detector clock %5.1f deg: %0d readings, codes %0d %0d, %.1f dB",
                 clock_phase(phase), detector_readings[phase], detector_phase[phase],
                 detector_gain[phase], detector_rejection[phase]);
    end
    foreach (messages[k]) $display("FAIL case %s: %s", label(), messages[k]);
    if (errors > messages.size())
      $display("FAIL case %s: %0d more failed checks", label(), errors - messages.size());
    if (WORD_SEARCH && done && best_rejection - final_rejection > 1.0) begin
      $display("miss: case %s search %.1f dB best %.1f dB", label(), final_rejection, best_rejection);
      misses++;
    end
    for (int phase = 0; phase < PHASES; phase++) begin
      if (best_rejection - detector_rejection[phase] > 1.0) begin
        $display("detector miss: case %s clock %.1f deg search %.1f dB best %.1f dB", label(),
                 clock_phase(phase), detector_rejection[phase], best_rejection);
        detector_misses++;
      end
      if (best_rejection - detector_rejection[phase] > worst_shortfall_db)
        worst_shortfall_db = best_rejection - detector_rejection[phase];
      if (detector_readings[phase] > detector_most_readings)
        detector_most_readings = detector_readings[phase];
      detector_runs++;
    end
    if (measures > most_readings) most_readings = measures;
    failures += errors;
    finished++;
    turn++;
  end

endmodule
