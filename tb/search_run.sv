`timescale 1ns/1ps

// One trim search on one parameter file, for the trim bench: on the 16-bit reading, or in
// detector mode when a detector file is given. Files, offsets and the clock phase come as
// macros, because the model and the detector stage take them as parameters; with no file macro
// the model reads +params=FILE.
`ifndef SEARCH_PARAMS
  `define SEARCH_PARAMS ""
`endif
`ifndef Q_GAIN_OFFSET_DB
  `define Q_GAIN_OFFSET_DB 0.0
`endif
`ifndef Q_PHASE_OFFSET_DEG
  `define Q_PHASE_OFFSET_DEG 0.0
`endif
`ifndef CLOCK_PHASE_DEG
  `define CLOCK_PHASE_DEG 0.0
`endif

module search_run;
  import search_tally::*;

  localparam real MODEL_DBM = -35.0;
  localparam real TONE_DBM = -20.0;

  logic clk = 1'b0;
  always #5 clk = ~clk;

  logic [4:0] phase_code, gain_code;
  real gain_db, image_db, image_deg, rejection_db, imbalance_db, imbalance_deg, image_mv;
  logic [MOST_PHASES-1:0] det_enable, det_hold, det_lower;
  real enable_ns;

  mixer_model #(
    .PARAMS(`SEARCH_PARAMS),
    .q_gain_offset_db(`Q_GAIN_OFFSET_DB),
    .q_phase_offset_deg(`Q_PHASE_OFFSET_DEG)
  ) model (
    .phase_code, .gain_code, .gain_db, .image_db, .image_deg, .rejection_db, .imbalance_db,
    .imbalance_deg
  );

  always @* image_mv = 1000.0 * 10.0 ** ((image_db + TONE_DBM - MODEL_DBM) / 20.0);
  assign det_lower[MOST_PHASES-1:1] = '0;

`ifdef DETECTOR_PARAMS
  localparam bit DETECTOR = 1'b1;

  detector_model #(
    .PARAMS(`DETECTOR_PARAMS),
    .clock_phase_deg(`CLOCK_PHASE_DEG)
  ) stage (
    .image_mv, .image_deg, .det_enable(det_enable[0]), .det_clk(clk), .det_hold(det_hold[0]),
    .det_lower(det_lower[0])
  );

  always @* enable_ns = stage.enable_ns;
`else
  localparam bit DETECTOR = 1'b0;

  assign det_lower[0] = 1'b0;
  initial enable_ns = 0.0;
`endif

  search_case #(
    .NAME(`SEARCH_PARAMS),
    .GAIN_OFFSET_DB(`Q_GAIN_OFFSET_DB),
    .PHASE_OFFSET_DEG(`Q_PHASE_OFFSET_DEG),
    .FIGURES(1'b1),
    .WORD_SEARCH(!DETECTOR),
    .PHASES(DETECTOR ? 1 : 0)
  ) run (
    .clk, .model_phase(phase_code), .model_gain(gain_code), .image_db, .rejection_db,
    .det_enable, .det_hold, .det_lower, .enable_ns
  );

  initial begin
    wait (finished == 1);
    if (failures != 0) $fatal(1, "the search failed %0d checks", failures);
    $finish(0);
  end

endmodule
