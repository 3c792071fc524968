`timescale 1ns/1ps

// Trim search against the model over a set of cases, in both modes, each compared with an
// exhaustive scan
module search_tb;
  import search_tally::*;

  logic clk = 1'b0;
  always #5 clk = ~clk;

  // Offsets on the Q core for each corner: none, the LO error's other sign (-6 degrees turns
  // its +3 into -3), then a 3 by 3 grid across and past the codes' reach without its centre.
  // A mismatch sample runs with no offset.
  localparam int CORNER_CASES = 10;
  localparam int SAMPLE_CASES = 1;
  localparam real GAIN_STEP_DB = 4.0;
  localparam real PHASE_STEP_DEG = 10.0;

  // Detector-mode runs of each case, one for each clock phase. The model's image is re 1 V peak
  // at -35 dBm on the RF pins, and the detector reads it at the test tone's level.
  localparam int PHASES = 4;
  localparam real MODEL_DBM = -35.0;
  localparam real TONE_DBM = -20.0;

  function automatic int grid_point(input int k);
    return k - 2 < 4 ? k - 2 : k - 1;
  endfunction

  function automatic real gain_offset(input int k);
    return k < 2 ? 0.0 : GAIN_STEP_DB * (grid_point(k) / 3 - 1);
  endfunction

  function automatic real phase_offset(input int k);
    return k == 0 ? 0.0 : k == 1 ? -6.0 : PHASE_STEP_DEG * (grid_point(k) % 3 - 1);
  endfunction

  `define SEARCH_FILE(index, first, count, file, detector_file) \
    for (genvar k = 0; k < count; k++) begin : file_``index \
      logic [4:0] phase_code, gain_code; \
      real gain_db, image_db, image_deg, rejection_db, imbalance_db, imbalance_deg, image_mv; \
      logic [MOST_PHASES-1:0] det_enable, det_hold, det_lower; \
      mixer_model #( \
        .PARAMS(file), \
        .q_gain_offset_db(gain_offset(k)), \
        .q_phase_offset_deg(phase_offset(k)) \
      ) model ( \
        .phase_code, .gain_code, .gain_db, .image_db, .image_deg, .rejection_db, .imbalance_db, \
        .imbalance_deg \
      ); \
      always @* image_mv = 1000.0 * 10.0 ** ((image_db + TONE_DBM - MODEL_DBM) / 20.0); \
      for (genvar c = 0; c < PHASES; c++) begin : clock \
        detector_model #( \
          .PARAMS(detector_file), \
          .clock_phase_deg(clock_phase(c)), \
          .seed(1 + MOST_PHASES * (first + k) + c) \
        ) stage ( \
          .image_mv, .image_deg, .det_enable(det_enable[c]), .det_clk(clk), \
          .det_hold(det_hold[c]), .det_lower(det_lower[c]) \
        ); \
      end \
      for (genvar c = PHASES; c < MOST_PHASES; c++) begin : unused \
        assign det_lower[c] = 1'b0; \
      end \
      search_case #( \
        .NAME(file), \
        .GAIN_OFFSET_DB(gain_offset(k)), \
        .PHASE_OFFSET_DEG(phase_offset(k)), \
        .ORDER(first + k), \
        .LEVEL_START((first + k) % 2 == 1), \
        .PHASES(PHASES) \
      ) run ( \
        .clk, .model_phase(phase_code), .model_gain(gain_code), .image_db, .rejection_db, \
        .det_enable, .det_hold, .det_lower, .enable_ns(clock[0].stage.enable_ns) \
      ); \
    end
  `define SEARCH_CORNER(index, first, file, detector_file) \
    `SEARCH_FILE(index, first, CORNER_CASES, file, detector_file)
  `define SEARCH_SAMPLE(index, first, file, detector_file) \
    `SEARCH_FILE(index, first, SAMPLE_CASES, file, detector_file)

  // CASES and one SEARCH_CORNER or SEARCH_SAMPLE line for each parameter file
  `include "search_cases.svh"

  initial begin
    if (CASES == 0) $fatal(1, "no parameter files");
    wait (finished == CASES);
    $display("%0d cases, %0d listed misses, at most %0d readings", CASES, misses, most_readings);
    $display("%0d detector-mode runs, %0d detector-mode misses, worst shortfall %.2f dB, at most %0d readings",
             detector_runs, detector_misses, worst_shortfall_db, detector_most_readings);
    $display("detector_misses = %0d", detector_misses);
    $display("detector_shortfall_db = %.3f", worst_shortfall_db);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
