// Image-rejection trim search by alternating coordinate descent on the phase and gain codes.
// From mid-scale it steps one code at a time while the image falls, then the other code, and when
// neither code improves it probes the four diagonal neighbours and carries on from the lowest one
// that is better. It stops when the diagonals bring nothing or after READING_LIMIT readings, and
// holds the best codes with done asserted. The image is read as a 16-bit power or, in detector
// mode, as the on-chip comparator's verdict against the held best, refreshed with det_hold.
module trim_search #(
  // The IF output settles 70 dB under the wanted tone 16 ns after the widest code step (16 to
  // 15 at the slow corner), and two cycles are the first whole count past that.
  parameter int SETTLE_CYCLES = 2,
  parameter int READING_LIMIT = 128,

  // Detector chain at the slow corner, its slowest (detector bench, schematic). The hold is
  // four cycles because a new best 20 mV under the old one still leaves 0.5 mV after two.
  parameter real DETECTOR_POLE1_NS = 11.7,
  parameter real DETECTOR_POLE2_NS = 11.6,
  parameter real DETECTOR_ENABLE_NS = 122.0,
  parameter int HOLD_CYCLES = 4
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        detector_mode,
  output logic        measure,
  input  logic        power_valid,
  input  logic [15:0] image_power,
  input  logic        det_enable,
  input  logic        det_lower,
  output logic        det_hold,
  output logic [4:0]  phase_code,
  output logic [4:0]  gain_code,
  output logic        done,
  output logic [7:0]  readings
);

  // Detector waits, counted from a code step or from the start to the rise of measure. After a
  // step the IF output settles first (16 ns, as above) and then the rssi follows through its two
  // poles, so we add the two and wait until a 20 dB step is within 0.05 dB. The start wait is
  // the chain's enable time (to 0.1 dB) and the slower pole's further way down to 0.05 dB.
  localparam real CLOCK_NS = 10.0;
  localparam real IF_SETTLE_NS = 16.0;
  localparam real STEP_DB = 20.0;
  localparam real SETTLED_DB = 0.05;

  function automatic real two_pole_residue(input real time_ns, tau1, tau2);
    if (tau1 == tau2) return (1.0 + time_ns / tau1) * $exp(-time_ns / tau1);
    return (tau1 * $exp(-time_ns / tau1) - tau2 * $exp(-time_ns / tau2)) / (tau1 - tau2);
  endfunction

  function automatic int step_cycles(input real tau1, tau2);
    int n;
    n = $rtoi($ceil(IF_SETTLE_NS / CLOCK_NS));
    while (STEP_DB * two_pole_residue(n * CLOCK_NS - IF_SETTLE_NS, tau1, tau2) > SETTLED_DB)
      n++;
    return n;
  endfunction

  function automatic int start_cycles(input real enable_ns, tau1, tau2);
    real slower;
    slower = tau1 > tau2 ? tau1 : tau2;
    return $rtoi($ceil((enable_ns + slower * $ln(0.1 / SETTLED_DB)) / CLOCK_NS));
  endfunction

  localparam int DETECTOR_SETTLE_CYCLES = step_cycles(DETECTOR_POLE1_NS, DETECTOR_POLE2_NS);
  localparam int START_CYCLES = start_cycles(DETECTOR_ENABLE_NS, DETECTOR_POLE1_NS,
                                             DETECTOR_POLE2_NS);

  localparam logic [4:0] MID = 5'd16;
  localparam int WAIT_CYCLES = SETTLE_CYCLES > DETECTOR_SETTLE_CYCLES ? SETTLE_CYCLES
                                                                     : DETECTOR_SETTLE_CYCLES;
  localparam int SETTLE_WIDTH = $clog2(WAIT_CYCLES + 1);
  localparam int START_WIDTH = $clog2(START_CYCLES + 1);
  localparam int HOLD_WIDTH = $clog2(HOLD_CYCLES + 1);

  typedef enum logic [2:0] {IDLE, PLAN, SETTLE, WAIT, HOLD, FINISH} state_t;
  typedef enum logic [1:0] {FIRST, AXIS, DIAGONAL} mode_t;

  state_t state;
  mode_t mode;
  logic start_last;
  logic [SETTLE_WIDTH-1:0] settle_count;

  // detector mode: chain enabled for the start wait, a decision due, the hold on a new best
  logic [START_WIDTH-1:0] enable_count;
  logic decision_due;
  logic [HOLD_WIDTH-1:0] hold_count;

  // best point so far and the centre of a diagonal round
  logic [4:0] best_phase, best_gain;
  logic [15:0] best_power;
  logic [4:0] centre_phase, centre_gain;

  // coordinate descent state
  logic axis_is_gain;
  logic step_down;
  logic moved;
  logic idle_code;
  logic [1:0] diagonal;
  logic diagonal_moved;

  // Candidate for the next reading, one bit wider so that a step off either end of the range
  // sets the top bit (0 - 1 wraps to 63).
  logic [5:0] next_phase, next_gain;
  wire diagonal_phase_down = diagonal[1];
  wire diagonal_gain_down = diagonal[0];

  always_comb begin
    next_phase = {1'b0, best_phase};
    next_gain = {1'b0, best_gain};
    if (mode == DIAGONAL) begin
      next_phase = diagonal_phase_down ? {1'b0, centre_phase} - 6'd1 : {1'b0, centre_phase} + 6'd1;
      next_gain = diagonal_gain_down ? {1'b0, centre_gain} - 6'd1 : {1'b0, centre_gain} + 6'd1;
    end else if (mode == AXIS) begin
      if (axis_is_gain)
        next_gain = step_down ? {1'b0, best_gain} - 6'd1 : {1'b0, best_gain} + 6'd1;
      else
        next_phase = step_down ? {1'b0, best_phase} - 6'd1 : {1'b0, best_phase} + 6'd1;
    end
  end

  wire in_range = !next_phase[5] && !next_gain[5];
  wire ready = !detector_mode || enable_count == START_WIDTH'(START_CYCLES);
  wire [SETTLE_WIDTH-1:0] settle_last = detector_mode ? SETTLE_WIDTH'(DETECTOR_SETTLE_CYCLES - 1)
                                                      : SETTLE_WIDTH'(SETTLE_CYCLES - 1);
  wire reading_back = detector_mode ? decision_due : power_valid;

  // The comparator's first decision sets the held value without a comparison.
  wire better = detector_mode ? mode == FIRST || det_lower : image_power < best_power;
  wire limit_reached = readings >= 8'(READING_LIMIT);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      mode <= FIRST;
      start_last <= 1'b0;
      settle_count <= '0;
      enable_count <= '0;
      decision_due <= 1'b0;
      hold_count <= '0;
      det_hold <= 1'b0;
      measure <= 1'b0;
      done <= 1'b0;
      readings <= '0;
      phase_code <= MID;
      gain_code <= MID;
      best_phase <= MID;
      best_gain <= MID;
      best_power <= '1;
      centre_phase <= MID;
      centre_gain <= MID;
      axis_is_gain <= 1'b0;
      step_down <= 1'b0;
      moved <= 1'b0;
      idle_code <= 1'b0;
      diagonal <= '0;
      diagonal_moved <= 1'b0;
    end else begin
      start_last <= start;
      measure <= 1'b0;
      decision_due <= measure;

      // start wait, again from each start and each rise of det_enable
      if (!det_enable || (start && !start_last))
        enable_count <= '0;
      else if (enable_count != START_WIDTH'(START_CYCLES))
        enable_count <= enable_count + 1'b1;

      case (state)
        IDLE, FINISH: begin
          if (state == FINISH) begin
            phase_code <= best_phase;
            gain_code <= best_gain;
            done <= 1'b1;
          end
          if (start && !start_last) begin
            state <= PLAN;
            mode <= FIRST;
            done <= 1'b0;
            readings <= '0;
            best_phase <= MID;
            best_gain <= MID;
            best_power <= '1;
            axis_is_gain <= 1'b0;
            step_down <= 1'b0;
            moved <= 1'b0;
            idle_code <= 1'b0;
          end
        end

        // Candidates off the code range are passed over here, one per cycle, without a reading.
        PLAN:
          if (limit_reached) begin
            state <= FINISH;
          end else if (in_range) begin
            phase_code <= next_phase[4:0];
            gain_code <= next_gain[4:0];
            settle_count <= '0;
            state <= SETTLE;

            // The hold capacitor starts from wherever it floated while disabled, so it tracks
            // through the whole start wait rather than the few cycles of a later new best.
            if (detector_mode && mode == FIRST) det_hold <= 1'b1;
          end else if (mode == DIAGONAL) begin
            next_diagonal(diagonal_moved);
          end else begin
            axis_failed();
          end

        SETTLE:
          if (settle_count < settle_last) begin
            settle_count <= settle_count + 1'b1;
          end else if (ready) begin
            measure <= 1'b1;
            readings <= readings + 8'd1;
            state <= WAIT;
          end

        WAIT:
          if (reading_back) begin
            if (better) begin
              best_power <= image_power;
              best_phase <= phase_code;
              best_gain <= gain_code;
            end
            if (detector_mode && better) begin
              det_hold <= 1'b1;
              hold_count <= '0;
              state <= HOLD;
            end else begin
              state <= PLAN;
            end
            case (mode)
              FIRST: mode <= AXIS;
              AXIS:
                if (better) moved <= 1'b1;
                else axis_failed();
              DIAGONAL: begin
                if (better) diagonal_moved <= 1'b1;
                next_diagonal(diagonal_moved || better);
              end
              default: ;
            endcase
          end

        // the codes stay while the hold tracks the new best
        HOLD:
          if (hold_count >= HOLD_WIDTH'(HOLD_CYCLES - 1)) begin
            det_hold <= 1'b0;
            state <= PLAN;
          end else begin
            hold_count <= hold_count + 1'b1;
          end

        default: state <= IDLE;
      endcase
    end
  end

  // A run along one code has ended. Once one code is at its minimum and the other brings
  // nothing either, the diagonals are next. After an improving run the point is already a
  // minimum along that code.
  task automatic axis_failed();
    if (!moved && !step_down) begin
      step_down <= 1'b1;
    end else begin
      axis_is_gain <= !axis_is_gain;
      step_down <= 1'b0;
      moved <= 1'b0;
      idle_code <= 1'b1;
      if (!moved && idle_code) begin
        mode <= DIAGONAL;
        diagonal <= '0;
        diagonal_moved <= 1'b0;
        centre_phase <= best_phase;
        centre_gain <= best_gain;
      end
    end
  endtask

  // After the last diagonal either resume from the best one or stop.
  task automatic next_diagonal(input logic improved);
    if (diagonal != 2'd3) begin
      diagonal <= diagonal + 2'd1;
    end else if (improved) begin
      mode <= AXIS;
      axis_is_gain <= 1'b0;
      step_down <= 1'b0;
      moved <= 1'b0;
      idle_code <= 1'b0;
    end else begin
      state <= FINISH;
    end
  endtask

endmodule
