// Image-rejection trim search by alternating coordinate descent on the phase and gain codes.
// From mid-scale it steps one code at a time while the measured image power falls, then the
// other code, and when neither code improves it probes the four diagonal neighbours and carries
// on from the lowest one that is better. It stops when the diagonals bring nothing or after
// READING_LIMIT readings, and holds the best codes read with done asserted.
module trim_search #(
  // The IF output settles 70 dB under the wanted tone 16 ns after the widest code step (16 to
  // 15 at the slow corner), and two cycles are the first whole count past that.
  parameter int SETTLE_CYCLES = 2,
  parameter int READING_LIMIT = 128
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  output logic        measure,
  input  logic        power_valid,
  input  logic [15:0] image_power,
  output logic [4:0]  phase_code,
  output logic [4:0]  gain_code,
  output logic        done,
  output logic [7:0]  readings
);

  localparam logic [4:0] MID = 5'd16;
  localparam int SETTLE_WIDTH = $clog2(SETTLE_CYCLES + 1);

  typedef enum logic [2:0] {IDLE, PLAN, SETTLE, WAIT, FINISH} state_t;
  typedef enum logic [1:0] {FIRST, AXIS, DIAGONAL} mode_t;

  state_t state;
  mode_t mode;
  logic start_last;
  logic [SETTLE_WIDTH-1:0] settle_count;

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
  wire better = image_power < best_power;
  wire limit_reached = readings >= 8'(READING_LIMIT);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      mode <= FIRST;
      start_last <= 1'b0;
      settle_count <= '0;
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
          end else if (mode == DIAGONAL) begin
            next_diagonal(diagonal_moved);
          end else begin
            axis_failed();
          end

        SETTLE:
          if (settle_count >= SETTLE_WIDTH'(SETTLE_CYCLES - 1)) begin
            measure <= 1'b1;
            readings <= readings + 8'd1;
            state <= WAIT;
          end else begin
            settle_count <= settle_count + 1'b1;
          end

        WAIT:
          if (power_valid) begin
            if (better) begin
              best_power <= image_power;
              best_phase <= phase_code;
              best_gain <= gain_code;
            end
            state <= PLAN;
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
