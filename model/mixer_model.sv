`timescale 1ns/1ps

// Phasor model of the image-reject mixer at its IF. Each Gilbert cell is a Norton source, one
// complex current for the wanted tone and one for the image, beside its output admittance. The
// RC and CR arms are each a series element between two shunts, the summing resistors are series
// elements into the summing node, and the buffer is a complex gain. Every element is a complex
// admittance at the fit's IF, read from a parameter file, and every bit of the two codes adds
// its own measured step to the elements it touches.
module mixer_model #(
  parameter string PARAMS = "",   // empty: the file named by +params=
  parameter real   q_gain_offset_db = 0.0,
  parameter real   q_phase_offset_deg = 0.0,
  parameter real   if_hz = 0.0
) (
  input  logic [4:0] phase_code,
  input  logic [4:0] gain_code,
  output real gain_db,
  output real image_db,
  output real image_deg,
  output real rejection_db,
  output real imbalance_db,
  output real imbalance_deg
);

  localparam int MID = 16;
  localparam real PI = 3.14159265358979;

  // complex arithmetic on (re, im) pairs
  task automatic cmul(input real a_re, a_im, b_re, b_im, output real re, im);
    re = a_re * b_re - a_im * b_im;
    im = a_re * b_im + a_im * b_re;
  endtask

  task automatic cdiv(input real a_re, a_im, b_re, b_im, output real re, im);
    real den;
    den = b_re * b_re + b_im * b_im;
    re = (a_re * b_re + a_im * b_im) / den;
    im = (a_im * b_re - a_re * b_im) / den;
  endtask

  // two admittances in series
  task automatic cseries(input real a_re, a_im, b_re, b_im, output real re, im);
    real p_re, p_im;
    cmul(a_re, a_im, b_re, b_im, p_re, p_im);
    cdiv(p_re, p_im, a_re + b_re, a_im + b_im, re, im);
  endtask

  function automatic real magnitude_db(input real re, im);
    return 10.0 * $log10(re * re + im * im);
  endfunction

  // Fitted parameters, one complex value each. Bit steps follow in groups of five, bit 0 first.
  localparam int RF_AMPLITUDE = 0, IF_FREQUENCY = 1;
  localparam int CORE_I_WANTED = 2, CORE_I_IMAGE = 3, CORE_I_ADMITTANCE = 4;
  localparam int CORE_Q_WANTED = 5, CORE_Q_IMAGE = 6, CORE_Q_ADMITTANCE = 7;
  localparam int RC_INPUT = 8, RC_SERIES = 9, RC_OUTPUT = 10, RC_SUMMING = 11, RC_SHUNT = 12;
  localparam int CR_INPUT = 13, CR_SERIES = 14, CR_OUTPUT = 15, CR_SUMMING = 16, CR_SHUNT = 17;
  localparam int SUMMING_NODE = 18, BUFFER_GAIN = 19;
  localparam int PHASE_INPUT = 20, PHASE_SERIES = 25, PHASE_OUTPUT = 30;
  localparam int GAIN_OUTPUT = 35, GAIN_SUMMING = 40, GAIN_SHUNT = 45;
  localparam int COUNT = 50;

  real value_re [0:COUNT-1];
  real value_im [0:COUNT-1];
  bit seen [0:COUNT-1];
  bit loaded = 0;

  function automatic string element_name(input int index);
    if (index == RF_AMPLITUDE) return "rf_amplitude";
    if (index == IF_FREQUENCY) return "if_frequency";
    if (index == CORE_I_WANTED) return "core_i_wanted";
    if (index == CORE_I_IMAGE) return "core_i_image";
    if (index == CORE_I_ADMITTANCE) return "core_i_admittance";
    if (index == CORE_Q_WANTED) return "core_q_wanted";
    if (index == CORE_Q_IMAGE) return "core_q_image";
    if (index == CORE_Q_ADMITTANCE) return "core_q_admittance";
    if (index == RC_INPUT) return "rc_input";
    if (index == RC_SERIES) return "rc_series";
    if (index == RC_OUTPUT) return "rc_output";
    if (index == RC_SUMMING) return "rc_summing";
    if (index == RC_SHUNT) return "rc_summing_shunt";
    if (index == CR_INPUT) return "cr_input";
    if (index == CR_SERIES) return "cr_series";
    if (index == CR_OUTPUT) return "cr_output";
    if (index == CR_SUMMING) return "cr_summing";
    if (index == CR_SHUNT) return "cr_summing_shunt";
    if (index == SUMMING_NODE) return "summing_node";
    if (index == BUFFER_GAIN) return "buffer_gain";
    return "";
  endfunction

  function automatic int index_of(input string name);
    string field;
    int bit_index, group;
    for (int i = 0; i < PHASE_INPUT; i++)
      if (name == element_name(i)) return i;
    // bit steps: phase_bit3_series, gain_bit0_summing, ...
    if (name.len() > 11 && name.substr(0, 8) == "phase_bit") begin
      bit_index = name[9] - "0";
      field = name.substr(11, name.len() - 1);
      group = field == "input" ? 0 : field == "series" ? 1 : field == "output" ? 2 : -1;
    end else if (name.len() > 10 && name.substr(0, 7) == "gain_bit") begin
      bit_index = name[8] - "0";
      field = name.substr(10, name.len() - 1);
      group = field == "output" ? 3 : field == "summing" ? 4 : field == "shunt" ? 5 : -1;
    end else
      return -1;
    if (group < 0 || bit_index < 0 || bit_index > 4) return -1;
    return PHASE_INPUT + 5 * group + bit_index;
  endfunction

  initial begin
    int fd, index;
    string line, name;
    real re, im;
    string file;
    file = PARAMS;
    if (file == "" && !$value$plusargs("params=%s", file)) $fatal(1, "no model parameter file");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "cannot open model parameters %s", file);
    while ($fgets(line, fd) > 0) begin
      if (line.len() < 2 || line[0] == "#") continue;
      if ($sscanf(line, "%s %f %f", name, re, im) != 3) $fatal(1, "%s: unreadable line: %s", file, line);
      index = index_of(name);
      if (index < 0 || seen[index]) $fatal(1, "%s: unknown or repeated parameter %s", file, name);
      value_re[index] = re;
      value_im[index] = im;
      seen[index] = 1;
    end
    $fclose(fd);
    for (int i = 0; i < COUNT; i++)
      if (!seen[i]) $fatal(1, "%s: parameter %0d missing", file, i);
    if (value_re[RF_AMPLITUDE] <= 0.0 || value_re[IF_FREQUENCY] <= 0.0)
      $fatal(1, "%s: no RF amplitude or IF frequency", file);
    loaded = 1;
  end

  // An element read as G + jB at the fit's IF is taken as G in parallel with B/omega.
  task automatic element(input int index, output real re, im);
    re = value_re[index];
    im = value_im[index] * ((if_hz > 0.0) ? if_hz / value_re[IF_FREQUENCY] : 1.0);
  endtask

  // add the step of every bit of the code that differs from mid-scale
  task automatic add_steps(input int steps, input logic [4:0] code, inout real re, im);
    real step_re, step_im;
    for (int k = 0; k < 5; k++) begin
      element(steps + k, step_re, step_im);
      re += (int'(code[k]) - int'(MID[k])) * step_re;
      im += (int'(code[k]) - int'(MID[k])) * step_im;
    end
  endtask

  // One arm as a ladder from its core to the summing node: the core's Norton current and
  // admittance, the arm's input shunt, series element and output shunt, then the summing
  // resistor with its shunt at the summing end. Returned are the Norton current and admittance
  // at the arm's end, and those seen from the summing node.
  task automatic arm(input real source_re, source_im, core_re, core_im,
                     input real input_re, input_im, series_re, series_im,
                     input real output_re, output_im, summing_re, summing_im,
                     input real shunt_re, shunt_im,
                     output real end_current_re, end_current_im, end_re, end_im,
                     output real short_re, short_im, seen_re, seen_im);
    real node_re, node_im, ratio_re, ratio_im, tail_re, tail_im;
    node_re = core_re + input_re;
    node_im = core_im + input_im;

    // through the series element to the arm's end
    cdiv(series_re, series_im, node_re + series_re, node_im + series_im, ratio_re, ratio_im);
    cmul(source_re, source_im, ratio_re, ratio_im, end_current_re, end_current_im);
    cseries(node_re, node_im, series_re, series_im, tail_re, tail_im);
    end_re = tail_re + output_re;
    end_im = tail_im + output_im;

    // through the summing resistor
    cdiv(summing_re, summing_im, end_re + summing_re, end_im + summing_im, ratio_re, ratio_im);
    cmul(end_current_re, end_current_im, ratio_re, ratio_im, short_re, short_im);
    cseries(end_re, end_im, summing_re, summing_im, tail_re, tail_im);
    seen_re = tail_re + shunt_re;
    seen_im = tail_im + shunt_im;
  endtask

  // The arm's end voltage from its Norton source there and the summing node's voltage, the
  // current that its summing resistor then delivers to the summing node, and that current
  // scaled to a short as the transistor benches take it, i * V / (V - Vs)
  task automatic delivered(input real source_re, source_im, end_re, end_im,
                           input real summing_re, summing_im, shunt_re, shunt_im,
                           input real volt_re, volt_im, output real re, im);
    real drive_re, drive_im, end_volt_re, end_volt_im, current_re, current_im;
    real loss_re, loss_im, scale_re, scale_im;
    cmul(summing_re, summing_im, volt_re, volt_im, drive_re, drive_im);
    cdiv(source_re + drive_re, source_im + drive_im, end_re + summing_re, end_im + summing_im,
         end_volt_re, end_volt_im);
    cmul(summing_re, summing_im, end_volt_re - volt_re, end_volt_im - volt_im,
         current_re, current_im);
    cmul(shunt_re, shunt_im, volt_re, volt_im, loss_re, loss_im);
    cdiv(end_volt_re, end_volt_im, end_volt_re - volt_re, end_volt_im - volt_im, scale_re, scale_im);
    cmul(current_re - loss_re, current_im - loss_im, scale_re, scale_im, re, im);
  endtask

  // Both arms driven by one tone, from the cores' sources. The summing node's voltage follows
  // from the two arms seen from it. Returned are the buffer output per RF pin volt and each
  // arm's delivered current scaled to a short.
  task automatic tone(input real i_source_re, i_source_im, q_source_re, q_source_im,
                      output real out_re, out_im, i_current_re, i_current_im,
                      output real q_current_re, q_current_im);
    real core_re, core_im, in_re, in_im, series_re, series_im, output_re, output_im;
    real node_re, node_im, gain_re, gain_im, volt_re, volt_im;
    real i_summing_re, i_summing_im, i_shunt_re, i_shunt_im;
    real q_summing_re, q_summing_im, q_shunt_re, q_shunt_im;
    real i_end_current_re, i_end_current_im, i_end_re, i_end_im;
    real i_short_re, i_short_im, i_seen_re, i_seen_im;
    real q_end_current_re, q_end_current_im, q_end_re, q_end_im;
    real q_short_re, q_short_im, q_seen_re, q_seen_im;

    // I arm, RC
    element(CORE_I_ADMITTANCE, core_re, core_im);
    element(RC_INPUT, in_re, in_im);
    element(RC_SERIES, series_re, series_im);
    element(RC_OUTPUT, output_re, output_im);
    element(RC_SUMMING, i_summing_re, i_summing_im);
    element(RC_SHUNT, i_shunt_re, i_shunt_im);
    arm(i_source_re, i_source_im, core_re, core_im, in_re, in_im, series_re, series_im,
        output_re, output_im, i_summing_re, i_summing_im, i_shunt_re, i_shunt_im,
        i_end_current_re, i_end_current_im, i_end_re, i_end_im,
        i_short_re, i_short_im, i_seen_re, i_seen_im);

    // Q arm, CR: the phase code's units sit in its series element, the gain code's in its
    // summing resistor, and both load its ends
    element(CORE_Q_ADMITTANCE, core_re, core_im);
    element(CR_INPUT, in_re, in_im);
    element(CR_SERIES, series_re, series_im);
    element(CR_OUTPUT, output_re, output_im);
    element(CR_SUMMING, q_summing_re, q_summing_im);
    element(CR_SHUNT, q_shunt_re, q_shunt_im);
    add_steps(PHASE_INPUT, phase_code, in_re, in_im);
    add_steps(PHASE_SERIES, phase_code, series_re, series_im);
    add_steps(PHASE_OUTPUT, phase_code, output_re, output_im);
    add_steps(GAIN_OUTPUT, gain_code, output_re, output_im);
    add_steps(GAIN_SUMMING, gain_code, q_summing_re, q_summing_im);
    add_steps(GAIN_SHUNT, gain_code, q_shunt_re, q_shunt_im);
    arm(q_source_re, q_source_im, core_re, core_im, in_re, in_im, series_re, series_im,
        output_re, output_im, q_summing_re, q_summing_im, q_shunt_re, q_shunt_im,
        q_end_current_re, q_end_current_im, q_end_re, q_end_im,
        q_short_re, q_short_im, q_seen_re, q_seen_im);

    // summing node and buffer
    element(SUMMING_NODE, node_re, node_im);
    cdiv(i_short_re + q_short_re, i_short_im + q_short_im,
         i_seen_re + q_seen_re + node_re, i_seen_im + q_seen_im + node_im, volt_re, volt_im);
    element(BUFFER_GAIN, gain_re, gain_im);
    cmul(gain_re, gain_im, volt_re, volt_im, out_re, out_im);

    delivered(i_end_current_re, i_end_current_im, i_end_re, i_end_im, i_summing_re, i_summing_im,
              i_shunt_re, i_shunt_im, volt_re, volt_im, i_current_re, i_current_im);
    delivered(q_end_current_re, q_end_current_im, q_end_re, q_end_im, q_summing_re, q_summing_im,
              q_shunt_re, q_shunt_im, volt_re, volt_im, q_current_re, q_current_im);
  endtask

  // An extra LO quadrature error on the Q core turns its wanted and image sources in opposite
  // directions, and scales both.
  task automatic offset(input int index, input real turn_deg, output real re, im);
    real scale;
    scale = 10.0 ** (q_gain_offset_db / 20.0);
    cmul(value_re[index], value_im[index], scale * $cos(turn_deg * PI / 180.0),
         scale * $sin(turn_deg * PI / 180.0), re, im);
  endtask

  always @(phase_code, gain_code, loaded) begin
    real q_re, q_im, out_re, out_im, i_current_re, i_current_im, q_current_re, q_current_im;
    real ratio_re, ratio_im, angle;
    if (loaded && (^{phase_code, gain_code}) !== 1'bx) begin
      offset(CORE_Q_WANTED, -q_phase_offset_deg, q_re, q_im);
      tone(value_re[CORE_I_WANTED], value_im[CORE_I_WANTED], q_re, q_im,
           out_re, out_im, i_current_re, i_current_im, q_current_re, q_current_im);
      gain_db = magnitude_db(out_re, out_im);

      offset(CORE_Q_IMAGE, q_phase_offset_deg, q_re, q_im);
      tone(value_re[CORE_I_IMAGE], value_im[CORE_I_IMAGE], q_re, q_im,
           out_re, out_im, i_current_re, i_current_im, q_current_re, q_current_im);
      image_db = magnitude_db(out_re, out_im) + 20.0 * $log10(value_re[RF_AMPLITUDE]);
      image_deg = $atan2(out_im, out_re) * 180.0 / PI;
      rejection_db = gain_db - magnitude_db(out_re, out_im);

      // Q over I, -1 when the image cancels
      cdiv(q_current_re, q_current_im, i_current_re, i_current_im, ratio_re, ratio_im);
      imbalance_db = magnitude_db(ratio_re, ratio_im);
      angle = $atan2(ratio_im, ratio_re) * 180.0 / PI - 180.0;
      imbalance_deg = angle <= -180.0 ? angle + 360.0 : angle;
    end
  end

endmodule
