`timescale 1ns/1ps

// Scripted steps through the model's detector stage for its tests. QUIET and NOISY name two
// parameter files, the second with its noise; +middle_mv=, +small_mv=, +large_mv= set the image.
module detector_probe;
  real image_mv = 0.0, image_deg = 0.0;
  logic det_clk = 1'b0;
  logic det_enable = 1'b0, det_hold = 1'b0;
  logic turned_enable = 1'b0, turned_hold = 1'b0;
  logic noisy_enable = 1'b0, noisy_hold = 1'b0;
  logic det_lower, turned_lower, noisy_lower;

  always #5 det_clk = ~det_clk;

  detector_model #(.PARAMS(`QUIET)) stage (
    .image_mv, .image_deg, .det_enable, .det_clk, .det_hold, .det_lower
  );

  detector_model #(.PARAMS(`QUIET), .clock_phase_deg(90.0)) turned (
    .image_mv, .image_deg, .det_enable(turned_enable), .det_clk, .det_hold(turned_hold),
    .det_lower(turned_lower)
  );

  detector_model #(.PARAMS(`NOISY), .seed(7)) noisy (
    .image_mv, .image_deg, .det_enable(noisy_enable), .det_clk, .det_hold(noisy_hold),
    .det_lower(noisy_lower)
  );

  real rssi;

  task automatic read_rssi();
    stage.advance();
    rssi = stage.rssi_v;
  endtask

  initial begin
    real middle_mv, small_mv, large_mv, enabled_at, held_at, first_held;
    int lower_count;
    if (!$value$plusargs("middle_mv=%f", middle_mv) || !$value$plusargs("small_mv=%f", small_mv)
        || !$value$plusargs("large_mv=%f", large_mv))
      $fatal(1, "detector_probe needs +middle_mv=, +small_mv= and +large_mv=");
    #1;

    // settled rssi
    $display("target_zero_v = %.9f", stage.target_v(0.0));
    $display("target_one_v = %.9f", stage.target_v(1.0));
    $display("target_between_v = %.9f", stage.target_v($sqrt(8.0)));
    $display("target_above_v = %.9f", stage.target_v(1000.0));

    // ripple against the image's angle and the clock phase
    image_deg = 0.0;
    #1 $display("ripple_zero_v = %.9f", stage.ripple_v());
    $display("ripple_turned_v = %.9f", turned.ripple_v());
    image_deg = 45.0;
    #1 $display("ripple_45_v = %.9f", stage.ripple_v());
    image_deg = 90.0;
    #1 $display("ripple_90_v = %.9f", stage.ripple_v());
    image_deg = 0.0;

    // enable at mid-range, off a clock edge
    image_mv = middle_mv;
    #(102.0 - $realtime);
    det_enable = 1'b1;
    enabled_at = $realtime;
    #50 read_rssi();
    $display("rssi_in_delay_v = %.9f", rssi);
    #(enabled_at + stage.enable_ns - 20.0 - $realtime);
    read_rssi();
    $display("rssi_early_v = %.9f", rssi);
    #20 read_rssi();
    $display("rssi_enabled_v = %.9f", rssi);
    $display("final_v = %.9f", stage.target_v(middle_mv));

    // a step down from mid-range
    #(2000.0 - $realtime);
    image_mv = 1.0;
    #20 read_rssi();
    $display("rssi_step_v = %.9f", rssi);

    // hold and compare at 1 mV, then lower and higher images
    #(3002.0 - $realtime);
    @(posedge det_clk) det_hold <= 1'b1;
    repeat (2) @(posedge det_clk);
    det_hold <= 1'b0;
    @(posedge det_clk);
    held_at = $realtime;
    first_held = stage.hold_value();
    $display("held_v = %.9f", first_held);
    @(posedge det_clk);
    #2 $display("lower_same = %0d", det_lower);
    image_mv = small_mv;
    #300 @(posedge det_clk);
    #2 $display("lower_small = %0d", det_lower);
    image_mv = large_mv;
    #300 @(posedge det_clk);
    #2 $display("lower_large = %0d", det_lower);
    image_mv = 2.0;
    #300 @(posedge det_clk);
    #2 $display("lower_higher = %0d", det_lower);
    #(held_at + 1000.0 - $realtime);
    $display("drift_per_us_v = %.9f", stage.hold_value() - first_held);

    // Equal images, held again before every decision: the noise decides alone.
    image_mv = 1.0;
    noisy_enable = 1'b1;
    #500;
    lower_count = 0;
    repeat (2000) begin
      @(posedge det_clk) noisy_hold <= 1'b1;
      @(posedge det_clk) noisy_hold <= 1'b0;
      @(posedge det_clk);
      #2 lower_count += noisy_lower;
    end
    $display("noisy_lower_fraction = %.4f", lower_count / 2000.0);

    det_enable = 1'b0;
    #20 $display("lower_disabled = %0d", det_lower);
    $finish;
  end

endmodule
