`timescale 1ns/1ps

// Model figures at one pair of codes (+phase_code=, +gain_code=), and the best of all 1024
module model_point;
  logic [4:0] phase_code, gain_code;
  real gain_db, image_db, image_deg, rejection_db, imbalance_db, imbalance_deg;

  mixer_model model (.phase_code, .gain_code, .gain_db, .image_db, .image_deg, .rejection_db,
                     .imbalance_db, .imbalance_deg);

  initial begin
    int phase, gain, best_phase, best_gain;
    real best;
    if (!$value$plusargs("phase_code=%d", phase)) phase = 16;
    if (!$value$plusargs("gain_code=%d", gain)) gain = 16;

    // exhaustive scan
    best = -1.0e9;
    for (int p = 0; p < 32; p++)
      for (int g = 0; g < 32; g++) begin
        phase_code = p;
        gain_code = g;
        #1;
        if (rejection_db > best) begin
          best = rejection_db;
          best_phase = p;
          best_gain = g;
        end
      end

    phase_code = phase;
    gain_code = gain;
    #1;
    $display("phase_code = %0d", phase);
    $display("gain_code = %0d", gain);
    $display("gain_db = %.6f", gain_db);
    $display("image_db = %.6f", image_db);
    $display("image_deg = %.6f", image_deg);
    $display("rejection_db = %.6f", rejection_db);
    $display("imbalance_db = %.6f", imbalance_db);
    $display("imbalance_deg = %.6f", imbalance_deg);
    $display("best_phase_code = %0d", best_phase);
    $display("best_gain_code = %0d", best_gain);
    $display("best_rejection_db = %.6f", best);
    $finish;
  end
endmodule
