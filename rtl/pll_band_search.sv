// Band search at the middle preset tap and band check at the window ends.
module pll_band_search #(
  parameter int WINDOW      = 64,   // reference cycles per count
  parameter int BAND_SETTLE = 6,    // covers the synchroniser latency
  parameter int TAP_SETTLE  = 24,
  parameter int GUARD_SHIFT = 5     // drift guard of target / 32
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic [2:0] p_value,
  input  logic [3:0] step,
  output logic [3:0] band,
  output logic [2:0] sel,
  output logic [2:0] lock_tap,      // tap nearest below the expected lock voltage
  output logic       done,
  output logic       fail
);

  localparam logic [2:0] TAP_LOW  = 3'd0;
  localparam logic [2:0] TAP_MID  = 3'd2;
  localparam logic [2:0] TAP_HIGH = 3'd4;

  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, DECIDE, EVALUATE, FINISHED} state_t;

  state_t             state;
  logic        [2:0]  measurement;  // 0 to 3 search the bits, 4 to 7 check two bands
  logic        [3:0]  code;
  logic        [3:0]  code_next;
  logic        [3:0]  neighbour, next_neighbour;
  logic        [7:0]  timer;
  logic        [10:0] total;
  logic        [10:0] low_chosen, high_chosen, low_neighbour, high_neighbour;
  logic        [3:0]  next_band;
  logic        [2:0]  next_sel;

  // TARGET AND GUARD
  logic        [10:0] target;
  logic signed [12:0] guard;

  assign target = 11'(WINDOW) * {8'd0, p_value};
  assign guard  = 13'(target >> GUARD_SHIFT);

  // SEARCH BIT
  always_comb begin
    code_next = code;
    if (measurement < 3'd4 && total >= target)
      code_next[3 - measurement[1:0]] = 1'b1;
  end

  assign neighbour = (code == 4'd15) ? 4'd14 : code + 4'd1;

  // NEXT TRIAL
  // The check runs chosen-low, neighbour-low, neighbour-high, chosen-high to move the tap only twice.
  assign next_neighbour = (code_next == 4'd15) ? 4'd14 : code_next + 4'd1;

  always_comb begin
    next_band = code_next;
    next_sel  = TAP_MID;
    case (measurement)
      3'd0:    next_band = code_next | 4'b0100;
      3'd1:    next_band = code_next | 4'b0010;
      3'd2:    next_band = code_next | 4'b0001;
      3'd3:    begin next_band = code_next;      next_sel = TAP_LOW;  end
      3'd4:    begin next_band = next_neighbour; next_sel = TAP_LOW;  end
      3'd5:    begin next_band = next_neighbour; next_sel = TAP_HIGH; end
      default: begin next_band = code_next;      next_sel = TAP_HIGH; end
    endcase
  end

  // MARGINS
  logic signed [12:0] margin_chosen, margin_neighbour, margin_best;
  logic        [10:0] low_best, high_best;
  logic               take_neighbour;

  function automatic logic signed [12:0] margin(input logic [10:0] low, input logic [10:0] high,
                                                input logic [10:0] goal);
    logic signed [12:0] below_goal, above_goal;
    below_goal = $signed({2'b00, goal}) - $signed({2'b00, low});
    above_goal = $signed({2'b00, high}) - $signed({2'b00, goal});
    return (below_goal < above_goal) ? below_goal : above_goal;
  endfunction

  assign margin_chosen    = margin(low_chosen, high_chosen, target);
  assign margin_neighbour = margin(low_neighbour, high_neighbour, target);
  assign take_neighbour   = margin_neighbour > margin_chosen;
  assign margin_best      = take_neighbour ? margin_neighbour : margin_chosen;
  assign low_best         = take_neighbour ? low_neighbour : low_chosen;
  assign high_best        = take_neighbour ? high_neighbour : high_chosen;

  // LOCK TAP
  logic [12:0] offset_x4, span, span_x2, span_x3;
  logic [2:0]  tap_best;

  assign offset_x4 = {(target - low_best), 2'b00};
  assign span      = {2'b00, high_best - low_best};
  assign span_x2   = {span[11:0], 1'b0};
  assign span_x3   = span_x2 + span;

  always_comb begin
    if (offset_x4 >= span_x3)      tap_best = 3'd3;
    else if (offset_x4 >= span_x2) tap_best = 3'd2;
    else if (offset_x4 >= span)    tap_best = 3'd1;
    else                           tap_best = 3'd0;
  end

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= IDLE;
      measurement    <= '0;
      code           <= '0;
      band           <= 4'd8;
      sel            <= TAP_MID;
      lock_tap       <= 3'd1;
      timer          <= '0;
      total          <= '0;
      low_chosen     <= '0;
      high_chosen    <= '0;
      low_neighbour  <= '0;
      high_neighbour <= '0;
      done           <= 1'b0;
      fail           <= 1'b0;
    end else if (!run) begin
      state <= IDLE;
      sel   <= TAP_MID;
      done  <= 1'b0;
      fail  <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          measurement <= '0;
          code        <= '0;
          band        <= 4'b1000;
          sel         <= TAP_MID;
          timer       <= 8'(BAND_SETTLE - 1);
          state       <= SETTLE;
        end

        SETTLE: begin
          total <= '0;
          if (timer == 0) begin
            timer <= 8'(WINDOW - 1);
            state <= COUNT;
          end else begin
            timer <= timer - 8'd1;
          end
        end

        COUNT: begin
          total <= total + {7'd0, step};
          if (timer == 0)
            state <= DECIDE;
          else
            timer <= timer - 8'd1;
        end

        DECIDE: begin
          code <= code_next;
          case (measurement)
            3'd4: low_chosen     <= total;
            3'd5: low_neighbour  <= total;
            3'd6: high_neighbour <= total;
            3'd7: high_chosen    <= total;
            default: ;
          endcase
          if (measurement == 3'd7) begin
            state <= EVALUATE;
          end else begin
            measurement <= measurement + 3'd1;
            band        <= next_band;
            sel         <= next_sel;
            timer       <= (next_sel != sel) ? 8'(TAP_SETTLE - 1) : 8'(BAND_SETTLE - 1);
            state       <= SETTLE;
          end
        end

        EVALUATE: begin
          band     <= take_neighbour ? neighbour : code;
          sel      <= TAP_MID;
          lock_tap <= tap_best;
          if (margin_best < guard || high_best <= low_best)
            fail <= 1'b1;
          else
            done <= 1'b1;
          state <= FINISHED;
        end

        default: ;
      endcase
    end
  end

endmodule
