// Gain calibration that sets the pump trim from a force_up count step.
module pll_trim #(
  parameter int         WINDOW       = 128,  // reference cycles per count
  parameter int         TAP_SETTLE   = 24,
  parameter int         FORCE_SETTLE = 6,    // R*C2 and the synchroniser latency
  parameter int         TARGET_Q4    = 288,  // count step per unit of P at code 16, in 1/16 counts
  parameter int         LOW_OFFSET   = 12,   // gain(k) / gain(16) = (LOW_OFFSET + k) / (LOW_OFFSET + 16) up to code 16
  parameter int         HIGH_OFFSET  = 44,   // and (HIGH_OFFSET - 16) / (HIGH_OFFSET - k) from code 16
  parameter logic [2:0] CHORD_TAP    = 3'd1, // vint during the two counts
  parameter int         CHORD_CODE   = 8     // pump trim during the force_up count, at most 16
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
  output logic        saturated,     // the last calibration's gain lay outside the range
  output logic        done,
  output logic        fail
);

  localparam logic [4:0] CODE_DEFAULT = 5'd16;

  typedef enum logic [3:0] {IDLE, MOVE, RELEASE, COUNT_OFF, FORCE, COUNT_ON, PREPARE, SCAN, RETURN, FINISHED} state_t;

  state_t      state;
  logic [7:0]  timer;
  logic [10:0] total;
  logic [10:0] count_off;
  logic [5:0]  edge_index;

  // PREDICTION TABLE
  // Entry j is the nominal step at code j - 1/2 over the step at CHORD_CODE, in 1/1024, for j = 0 to 32. The
  // scan takes the first half-code edge whose predicted step reaches the goal, which is the nearest code.
  localparam int FRACTION = 10;

  function automatic logic [33*12-1:0] edge_table();
    int numerator, denominator;
    for (int j = 0; j <= 32; j++) begin
      if (j <= 16) begin
        numerator   = 2 * LOW_OFFSET + 2 * j - 1;
        denominator = 2 * (LOW_OFFSET + CHORD_CODE);
      end else begin
        numerator   = 2 * (HIGH_OFFSET - 16) * (LOW_OFFSET + 16);
        denominator = (LOW_OFFSET + CHORD_CODE) * (2 * HIGH_OFFSET - 2 * j + 1);
      end
      edge_table[j*12 +: 12] = 12'((numerator * (1 << FRACTION) + denominator / 2) / denominator);
    end
  endfunction

  localparam logic [33*12-1:0] EDGES = edge_table();

  // GOAL AND PREDICTION
  logic [22:0] reach, goal;
  logic [11:0] difference;

  assign difference = {1'b0, total} - {1'b0, count_off};
  assign reach      = 23'(gain_count) * 23'(EDGES[edge_index*12 +: 12]);

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      timer      <= '0;
      total      <= '0;
      count_off  <= '0;
      edge_index <= '0;
      goal       <= '0;
      sel        <= 3'd1;
      vctrl_en   <= 1'b1;
      cp_en      <= 1'b0;
      force_up   <= 1'b0;
      code       <= CODE_DEFAULT;
      gain_count <= '0;
      saturated  <= 1'b0;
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
          sel       <= CHORD_TAP;
          vctrl_en  <= 1'b1;
          saturated <= 1'b0;
          code      <= 5'(CHORD_CODE);
          timer     <= 8'(TAP_SETTLE - 1);
          state     <= MOVE;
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

        // Only a count step of zero or less fails. A gain outside the trim's range saturates the code below.
        PREPARE: begin
          timer      <= timer - 8'd1;
          edge_index <= '0;
          gain_count <= difference[11] ? 11'd0 : difference[10:0];
          goal       <= 23'(TARGET_Q4 << (FRACTION - 4)) * {20'd0, p_value};
          if (difference[11] || difference == '0) begin
            fail  <= 1'b1;
            state <= FINISHED;
          end else begin
            state <= SCAN;
          end
        end

        // One edge a cycle from code -1/2 up. A goal below the first edge or above the last is out of range.
        SCAN: begin
          if (timer != 0)
            timer <= timer - 8'd1;
          if (reach >= goal) begin
            code      <= (edge_index == 6'd0) ? 5'd0 : 5'(edge_index - 6'd1);
            saturated <= edge_index == 6'd0;
            state     <= RETURN;
          end else if (edge_index == 6'd32) begin
            code      <= 5'd31;
            saturated <= 1'b1;
            state     <= RETURN;
          end else begin
            edge_index <= edge_index + 6'd1;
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
