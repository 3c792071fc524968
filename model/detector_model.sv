`timescale 1ns/1ps

// Detector stage of the model: the rssi of the image at the IF pins through its two poles, the
// hold capacitor and the clocked comparator that gives det_lower. Figures come from a detector
// parameter file, one "name value..." a line.
module detector_model #(
  parameter string PARAMS = "",   // empty: the file named by +detector=
  parameter real   clock_phase_deg = 0.0,
  parameter int    seed = 1
) (
  input  real  image_mv,          // peak differential at the IF pins
  input  real  image_deg,
  input  logic det_enable,
  input  logic det_clk,
  input  logic det_hold,
  output logic det_lower
);

  localparam real PI = 3.14159265358979;
  localparam int MOST_POINTS = 64;

  // parameter file
  real point_mv [0:MOST_POINTS-1];
  real point_v [0:MOST_POINTS-1];
  int points = 0;
  real floor_mv, rssi_noise_mv, ripple_mv, pole1_ns, pole2_ns, enable_ns, rssi_off_v;
  real offset_mv, compare_noise_mv, pedestal_mv, droop_mv_per_us;
  real start_delay_ns;
  bit loaded = 0;

  localparam int SCALARS = 11;

  function automatic string scalar_name(input int index);
    case (index)
      0: return "floor_mv";
      1: return "rssi_noise_mv";
      2: return "ripple_mv";
      3: return "pole1_ns";
      4: return "pole2_ns";
      5: return "enable_ns";
      6: return "rssi_off_v";
      7: return "offset_mv";
      8: return "compare_noise_mv";
      9: return "pedestal_mv";
      10: return "droop_mv_per_us";
      default: return "";
    endcase
  endfunction

  function automatic int scalar_index(input string name);
    for (int k = 0; k < SCALARS; k++)
      if (name == scalar_name(k)) return k;
    return -1;
  endfunction

  initial begin
    int fd, index, count;
    string line, name, extra, file;
    real first, second;
    real value [0:SCALARS-1];
    bit seen [0:SCALARS-1];
    file = PARAMS;
    if (file == "" && !$value$plusargs("detector=%s", file)) $fatal(1, "no detector parameter file");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "cannot open detector parameters %s", file);
    foreach (seen[k]) seen[k] = 0;
    while ($fgets(line, fd) > 0) begin
      if (line.len() < 2 || line[0] == "#") continue;
      extra = "";
      count = $sscanf(line, "%s %f %f %s", name, first, second, extra);
      if (name == "rssi_point") begin
        if (count != 3) $fatal(1, "%s: unreadable line: %s", file, line);
        if (points == MOST_POINTS) $fatal(1, "%s: more than %0d rssi points", file, MOST_POINTS);
        if (first <= 0.0 || (points > 0 && first <= point_mv[points - 1]))
          $fatal(1, "%s: rssi points not ascending in amplitude: %s", file, line);
        point_mv[points] = first;
        point_v[points] = second;
        points++;
      end else begin
        index = scalar_index(name);
        if (index < 0 || seen[index]) $fatal(1, "%s: unknown or repeated parameter %s", file, name);
        if (count != 2) $fatal(1, "%s: unreadable line: %s", file, line);
        value[index] = first;
        seen[index] = 1;
      end
    end
    $fclose(fd);
    foreach (seen[k])
      if (!seen[k]) $fatal(1, "%s: no %s", file, scalar_name(k));
    if (points < 10 || point_mv[0] > 0.3 * 1.05 || point_mv[points - 1] < 40.0 / 1.05)
      $fatal(1, "%s: %0d rssi points, not 10 or more from 0.3 mV to 40 mV", file, points);

    floor_mv = value[0];
    rssi_noise_mv = value[1];
    ripple_mv = value[2];
    pole1_ns = value[3];
    pole2_ns = value[4];
    enable_ns = value[5];
    rssi_off_v = value[6];
    offset_mv = value[7];
    compare_noise_mv = value[8];
    pedestal_mv = value[9];
    droop_mv_per_us = value[10];
    if (pole1_ns <= 0.0 || pole2_ns <= 0.0 || floor_mv < 0.0 || rssi_noise_mv < 0.0
        || compare_noise_mv < 0.0)
      $fatal(1, "%s: a pole, floor or noise out of range", file);
    start_delay_ns = bias_delay();
    loaded = 1;
  end

  // settled rssi, interpolated in log amplitude, held at the table's ends
  function automatic real settled_v(input real amplitude_mv);
    real x;
    if (amplitude_mv <= point_mv[0]) return point_v[0];
    if (amplitude_mv >= point_mv[points - 1]) return point_v[points - 1];
    for (int k = 1; k < points; k++)
      if (amplitude_mv <= point_mv[k]) begin
        x = $ln(amplitude_mv / point_mv[k - 1]) / $ln(point_mv[k] / point_mv[k - 1]);
        return point_v[k - 1] + x * (point_v[k] - point_v[k - 1]);
      end
    return point_v[points - 1];
  endfunction

  function automatic real target_v(input real amplitude_mv);
    return settled_v($sqrt(amplitude_mv * amplitude_mv + floor_mv * floor_mv));
  endfunction

  // what is left of a unit step after time_ns through the two poles
  function automatic real residue(input real time_ns);
    if (pole1_ns == pole2_ns) return (1.0 + time_ns / pole1_ns) * $exp(-time_ns / pole1_ns);
    return (pole1_ns * $exp(-time_ns / pole1_ns) - pole2_ns * $exp(-time_ns / pole2_ns))
           / (pole1_ns - pole2_ns);
  endfunction

  // The chain's bias comes up before the rssi moves. We take the delay that puts the poles'
  // step from rssi_off_v to mid-range within 0.1 dB at exactly enable_ns.
  function automatic real bias_delay();
    real middle_mv, middle_v, tolerance_v, low, high, time_ns;
    middle_mv = $sqrt(point_mv[0] * point_mv[points - 1]);
    middle_v = settled_v(middle_mv);
    tolerance_v = settled_v(middle_mv * 10.0 ** (0.05 / 20.0))
                  - settled_v(middle_mv * 10.0 ** (-0.05 / 20.0));
    if (tolerance_v <= 0.0) $fatal(1, "detector: the rssi table is flat at mid-range");
    low = 0.0;
    high = 100.0 * (pole1_ns + pole2_ns);
    repeat (60) begin
      time_ns = 0.5 * (low + high);
      if ((middle_v - rssi_off_v) * residue(time_ns) > tolerance_v) low = time_ns;
      else high = time_ns;
    end
    if (high > enable_ns)
      $fatal(1, "detector: enable_ns %.1f is shorter than the poles' %.1f ns", enable_ns, high);
    return enable_ns - high;
  endfunction

  // rssi state: the two poles' outputs
  real first_v, rssi_v, target;
  realtime last = 0.0;
  realtime start_time = 0.0;
  bit enabled = 0;
  bit started = 0;

  // exact step of the two poles over the time since the last event, target held
  task automatic advance();
    real step_ns, error1, error2, fall1, fall2, carry;
    if (!enabled) begin
      first_v = rssi_off_v;
      rssi_v = rssi_off_v;
      last = $realtime;
      return;
    end
    if (!started) begin
      if ($realtime < start_time) begin
        last = $realtime;
        return;
      end
      started = 1;
      last = start_time;
    end
    step_ns = $realtime - last;
    error1 = first_v - target;
    error2 = rssi_v - target;
    fall1 = $exp(-step_ns / pole1_ns);
    fall2 = $exp(-step_ns / pole2_ns);
    carry = pole1_ns == pole2_ns ? step_ns / pole1_ns * fall1
                                 : pole1_ns / (pole1_ns - pole2_ns) * (fall1 - fall2);
    first_v = target + error1 * fall1;
    rssi_v = target + error2 * fall2 + error1 * carry;
    last = $realtime;
  endtask

  always @(image_mv, image_deg, loaded) if (loaded) begin
    advance();
    target = target_v(image_mv);
  end

  always @(det_enable, loaded) if (loaded) begin
    advance();
    enabled = det_enable === 1'b1;
    if (!enabled) det_lower <= #1 1'b0;
    started = 0;
    start_time = $realtime + start_delay_ns;
    first_v = rssi_off_v;
    rssi_v = rssi_off_v;
  end

  // 200 MHz ripple at the sampling instant, and one seeded random draw
  int state = seed;

  function automatic real ripple_v();
    return 1.0e-3 * ripple_mv * $cos(2.0 * (image_deg + clock_phase_deg) * PI / 180.0);
  endfunction

  // The input noise moves a reading by a share of the image's amplitude, so its rssi term, quoted
  // at 1 mV in the file, falls as one over the amplitude with the floor included.
  localparam real NOISE_REFERENCE_MV = 1.0;

  function automatic real reading_noise_mv();
    real effective_mv;
    effective_mv = $sqrt(image_mv * image_mv + floor_mv * floor_mv);
    if (effective_mv < 1.0e-6) effective_mv = 1.0e-6;
    return rssi_noise_mv * $sqrt(NOISE_REFERENCE_MV * NOISE_REFERENCE_MV + floor_mv * floor_mv)
           / effective_mv;
  endfunction

  function automatic real normal();
    return $dist_normal(state, 0, 1000000) / 1.0e6;
  endfunction

  // Hold capacitor. It opens on a det_clk edge, so it keeps the ripple of that phase.
  real held_v = 0.0;
  realtime held_time = 0.0;

  function automatic real hold_value();
    if (det_hold === 1'b1) return rssi_v + ripple_v() + 1.0e-3 * pedestal_mv;
    return held_v + 1.0e-3 * droop_mv_per_us * ($realtime - held_time) / 1000.0;
  endfunction

  always @(negedge det_hold) if (loaded) begin
    advance();
    held_v = rssi_v + ripple_v() + 1.0e-3 * (reading_noise_mv() * normal() + pedestal_mv);
    held_time = $realtime;
  end

  // comparator, valid shortly after each rising edge
  initial det_lower = 1'b0;

  always @(posedge det_clk) if (loaded && enabled) begin
    real present_v;
    advance();
    present_v = rssi_v + ripple_v()
                + 1.0e-3 * (offset_mv + reading_noise_mv() * normal() + compare_noise_mv * normal());
    det_lower <= #1 enabled && present_v < hold_value();
  end

endmodule
