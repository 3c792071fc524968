`timescale 1ns/1ps

// The model at one pair of codes across the IF band, and its rejection over the whole code lattice
// at the fit's own IF. Takes +params=FILE +phase_code=N +gain_code=N and prints
// "band IF_HZ GAIN_DB REJECTION_DB" and "lattice PHASE GAIN REJECTION_DB" lines.
module model_sweep;
  localparam int POINTS = 47;
  localparam real FIRST_HZ = 20.0e6;
  localparam real STEP_HZ = 5.0e6;

  logic [4:0] phase_code, gain_code;
  logic [4:0] lattice_phase, lattice_gain;
  event report;

  // one model per IF point, all at the chosen codes
  for (genvar k = 0; k < POINTS; k++) begin : band
    localparam real IF_HZ = FIRST_HZ + k * STEP_HZ;
    real gain_db, image_db, rejection_db, imbalance_db, imbalance_deg;

    mixer_model #(.if_hz(IF_HZ)) model (
      .phase_code, .gain_code, .gain_db, .image_db, .rejection_db, .imbalance_db, .imbalance_deg
    );

    always @(report) $display("band %.6e %.6f %.6f", IF_HZ, gain_db, rejection_db);
  end

  // lattice at the fit's IF
  real gain_db, image_db, rejection_db, imbalance_db, imbalance_deg;
  mixer_model lattice (
    .phase_code(lattice_phase), .gain_code(lattice_gain), .gain_db, .image_db, .rejection_db,
    .imbalance_db, .imbalance_deg
  );

  initial begin
    int phase, gain;
    if (!$value$plusargs("phase_code=%d", phase) || !$value$plusargs("gain_code=%d", gain))
      $fatal(1, "model_sweep needs +phase_code= and +gain_code=");
    if (phase < 0 || phase > 31 || gain < 0 || gain > 31)
      $fatal(1, "codes out of range: %0d %0d", phase, gain);
    phase_code = phase;
    gain_code = gain;

    for (int p = 0; p < 32; p++)
      for (int g = 0; g < 32; g++) begin
        lattice_phase = p;
        lattice_gain = g;
        #1;
        $display("lattice %0d %0d %.6f", p, g, rejection_db);
      end

    -> report;
    #1;
    $finish;
  end
endmodule
