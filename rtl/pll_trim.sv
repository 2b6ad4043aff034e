// Gain calibration that sets the pump trim from a force_up count step.
module pll_trim #(
  parameter int         WINDOW       = 128,  // reference cycles per count
  parameter int         TAP_SETTLE   = 24,
  parameter int         FORCE_SETTLE = 6,    // R*C2 and the synchroniser latency
  parameter int         TARGET_Q4    = 288,  // count step per unit of P at code 16, in 1/16 counts
  parameter int         INPUT_FINS   = 46,   // pump mirror input fins at code 0: gain(k) / gain(16) = (INPUT_FINS - 16) / (INPUT_FINS - k)
  parameter logic [2:0] CHORD_TAP    = 3'd1, // vint during the two counts
  parameter int         CHORD_CODE   = 8     // pump trim during the force_up count
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic [2:0]  p_value,
  input  logic [2:0]  tap,           // tap nearest below the lock, held again after the counts
  input  logic [3:0]  step,
  output logic [2:0]  sel,
  output logic        vctrl_en,
  output logic        cp_en,
  output logic        force_up,
  output logic [4:0]  code,
  output logic [10:0] gain_count,    // count step at CHORD_CODE
  output logic        done,
  output logic        fail
);

  localparam logic [4:0] CODE_DEFAULT = 5'd16;

  typedef enum logic [3:0] {IDLE, MOVE, RELEASE, COUNT_OFF, FORCE, COUNT_ON, PREPARE, SCAN, RETURN, FINISHED} state_t;

  state_t      state;
  logic [7:0]  timer;
  logic [10:0] total;
  logic [10:0] count_off;
  logic [4:0]  candidate;

  // GOAL AND PREDICTION
  // Code k reaches the goal less half a code when 2 (INPUT_FINS - CHORD_CODE) step >= goal (2 INPUT_FINS - 1 - 2k),
  // both sides in 1/16 counts, so the scan steps the right side down and needs no divider.
  logic [23:0] reach, need, decrement;
  logic [11:0] difference;

  assign difference = {1'b0, total} - {1'b0, count_off};
  assign decrement  = 24'(2 * TARGET_Q4) * {21'd0, p_value};

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      timer      <= '0;
      total      <= '0;
      count_off  <= '0;
      candidate  <= '0;
      reach      <= '0;
      need       <= '0;
      sel        <= 3'd1;
      vctrl_en   <= 1'b1;
      cp_en      <= 1'b0;
      force_up   <= 1'b0;
      code       <= CODE_DEFAULT;
      gain_count <= '0;
      done       <= 1'b0;
      fail       <= 1'b0;
    end else if (!run) begin
      state    <= IDLE;
      vctrl_en <= 1'b1;
      cp_en    <= 1'b0;
      force_up <= 1'b0;
      done     <= 1'b0;
      fail     <= 1'b0;
    end else begin
      case (state)
        // The chord starts at a fixed tap below the lock region, where the ring's gain moves less with
        // temperature than at the lock, so a trim taken at one temperature end still suits the other.
        IDLE: begin
          sel      <= CHORD_TAP;
          vctrl_en <= 1'b1;
          code     <= 5'(CHORD_CODE);
          timer    <= 8'(TAP_SETTLE - 1);
          state    <= MOVE;
        end

        MOVE: begin
          if (timer == 0) begin
            vctrl_en <= 1'b0;
            timer    <= 8'(FORCE_SETTLE - 1);
            state    <= RELEASE;
          end else begin
            timer <= timer - 8'd1;
          end
        end

        RELEASE: begin
          total <= '0;
          if (timer == 0) begin
            timer <= 8'(WINDOW - 1);
            state <= COUNT_OFF;
          end else begin
            timer <= timer - 8'd1;
          end
        end

        COUNT_OFF: begin
          total <= total + {7'd0, step};
          if (timer == 0) begin
            cp_en    <= 1'b1;
            force_up <= 1'b1;
            timer    <= 8'(FORCE_SETTLE - 1);
            state    <= FORCE;
          end else begin
            timer <= timer - 8'd1;
          end
        end

        FORCE: begin
          if (timer == 0) begin
            count_off <= total;
            total     <= '0;
            timer     <= 8'(WINDOW - 1);
            state     <= COUNT_ON;
          end else begin
            timer <= timer - 8'd1;
          end
        end

        // The preset moves back to the lock tap while the codes are scanned.
        COUNT_ON: begin
          total <= total + {7'd0, step};
          if (timer == 0) begin
            cp_en    <= 1'b0;
            force_up <= 1'b0;
            sel      <= tap;
            vctrl_en <= 1'b1;
            timer    <= 8'(TAP_SETTLE - 1);
            state    <= PREPARE;
          end else begin
            timer <= timer - 8'd1;
          end
        end

        PREPARE: begin
          timer      <= timer - 8'd1;
          candidate  <= '0;
          gain_count <= difference[11] ? 11'd0 : difference[10:0];
          reach      <= 24'(2 * (INPUT_FINS - CHORD_CODE)) * {9'd0, difference[10:0], 4'd0};
          need       <= 24'((2 * INPUT_FINS - 1) * TARGET_Q4) * {21'd0, p_value};
          if (difference[11] || difference == '0) begin
            fail  <= 1'b1;
            state <= FINISHED;
          end else begin
            state <= SCAN;
          end
        end

        // One code a cycle from 0 up, taking the first whose predicted step reaches the goal
        // less half a code.
        SCAN: begin
          if (timer != 0)
            timer <= timer - 8'd1;
          if (reach >= need) begin
            if (candidate == 5'd0 && reach >= need + decrement) begin
              fail  <= 1'b1;
              state <= FINISHED;
            end else begin
              code  <= candidate;
              state <= RETURN;
            end
          end else if (candidate == 5'd31) begin
            fail  <= 1'b1;
            state <= FINISHED;
          end else begin
            candidate <= candidate + 5'd1;
            need      <= need - decrement;
          end
        end

        RETURN: begin
          if (timer == 0) begin
            done  <= 1'b1;
            state <= FINISHED;
          end else begin
            timer <= timer - 8'd1;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
