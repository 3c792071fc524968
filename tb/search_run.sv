`timescale 1ns/1ps

// One trim search on one parameter file, for the trim bench. The file and the Q core's offsets
// come as macros, because the model takes them as parameters; with no file macro the model
// reads +params=FILE.
`ifndef SEARCH_PARAMS
  `define SEARCH_PARAMS ""
`endif
`ifndef Q_GAIN_OFFSET_DB
  `define Q_GAIN_OFFSET_DB 0.0
`endif
`ifndef Q_PHASE_OFFSET_DEG
  `define Q_PHASE_OFFSET_DEG 0.0
`endif

module search_run;
  import search_tally::*;

  logic clk = 1'b0;
  always #5 clk = ~clk;

  logic [4:0] phase_code, gain_code;
  real gain_db, image_db, rejection_db, imbalance_db, imbalance_deg;

  mixer_model #(
    .PARAMS(`SEARCH_PARAMS),
    .q_gain_offset_db(`Q_GAIN_OFFSET_DB),
    .q_phase_offset_deg(`Q_PHASE_OFFSET_DEG)
  ) model (
    .phase_code, .gain_code, .gain_db, .image_db, .rejection_db, .imbalance_db, .imbalance_deg
  );

  search_case #(
    .NAME(`SEARCH_PARAMS),
    .GAIN_OFFSET_DB(`Q_GAIN_OFFSET_DB),
    .PHASE_OFFSET_DEG(`Q_PHASE_OFFSET_DEG),
    .FIGURES(1'b1)
  ) run (
    .clk, .model_phase(phase_code), .model_gain(gain_code), .image_db, .rejection_db
  );

  initial begin
    wait (finished == 1);
    if (failures != 0) $fatal(1, "the search failed %0d checks", failures);
    $finish(0);
  end

endmodule
