// Start-up sequencer from bias wait to lock.
module pll_seq #(
  parameter int         BIAS_CYCLES   = 96,   // the bias core settles in 60 ns at ss and -40 C, vbnf follows
  parameter int         PRESET_CYCLES = 64,
  parameter int         SEARCH_LIMIT  = 1024,
  parameter int         TRIM_LIMIT    = 512,
  parameter int         RESET_CYCLES  = 2,     // divider held in reset at loop close
  parameter int         LOCK_LIMIT    = 1024,
  parameter logic [2:0] DEFAULT_TAP   = 3'd1   // tap the loop closes from when the band is overridden
) (
  input  logic       clk,
  input  logic       rst_n,

  // REQUESTS
  input  logic       start,
  input  logic       restart,
  input  logic [4:0] n_value,
  input  logic       band_override,
  input  logic       trim_override,

  // PARTS
  input  logic       search_done,
  input  logic       search_fail,
  input  logic [2:0] search_sel,
  input  logic [2:0] search_tap,
  input  logic       trim_done,
  input  logic       trim_fail,
  input  logic [2:0] trim_sel,
  input  logic       trim_vctrl_en,
  input  logic       trim_cp_en,
  input  logic       trim_force_up,
  input  logic       locked,
  output logic       run_search,
  output logic       run_trim,
  output logic       run_lock,
  output logic [2:0] trim_tap,

  // CORE CONTROLS
  output logic       bias_fast,
  output logic       cp_en,
  output logic       force_up,
  output logic       preset_en,
  output logic       vctrl_en,
  output logic [2:0] sel,
  output logic       div_rst_n,
  output logic [2:0] p_value,
  output logic [1:0] s_value,

  // STATUS
  output logic [3:0] state_code,
  output logic       busy,
  output logic       failed,
  output logic       loop_close,      // one cycle as the preset lets go
  output logic       cal_fail_event,
  output logic       timeout_event
);

  localparam logic [2:0] TAP_MID = 3'd2;

  typedef enum logic [3:0] {
    IDLE      = 4'd0,
    BIAS      = 4'd1,
    PRESET    = 4'd2,
    SEARCH    = 4'd3,
    CALIBRATE = 4'd4,
    CLOSE     = 4'd5,
    ACQUIRE   = 4'd6,
    LOCKED    = 4'd7,
    FAILED    = 4'd8
  } state_t;

  state_t      state;
  logic [10:0] timer;

  assign state_code = state;
  assign busy       = state != IDLE && state != LOCKED && state != FAILED;
  assign failed     = state == FAILED;

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= IDLE;
      timer          <= '0;
      trim_tap       <= DEFAULT_TAP;
      p_value        <= 3'd4;
      s_value        <= 2'd0;
      loop_close     <= 1'b0;
      cal_fail_event <= 1'b0;
      timeout_event  <= 1'b0;
    end else begin
      loop_close     <= 1'b0;
      cal_fail_event <= 1'b0;
      timeout_event  <= 1'b0;

      if (restart || (start && state == IDLE)) begin
        p_value <= n_value[4:2];
        s_value <= n_value[1:0];
        timer   <= 11'(BIAS_CYCLES - 1);
        state   <= BIAS;
      end else begin
        case (state)
          BIAS: begin
            if (timer == 0) begin
              timer <= 11'(PRESET_CYCLES - 1);
              state <= PRESET;
            end else begin
              timer <= timer - 11'd1;
            end
          end

          PRESET: begin
            if (timer != 0) begin
              timer <= timer - 11'd1;
            end else if (band_override && trim_override) begin
              timer      <= 11'(RESET_CYCLES - 1);
              loop_close <= 1'b1;
              state      <= CLOSE;
            end else if (band_override) begin
              trim_tap <= DEFAULT_TAP;
              timer    <= 11'(TRIM_LIMIT - 1);
              state    <= CALIBRATE;
            end else begin
              timer <= 11'(SEARCH_LIMIT - 1);
              state <= SEARCH;
            end
          end

          SEARCH: begin
            if (search_fail || (timer == 0 && !search_done)) begin
              cal_fail_event <= 1'b1;
              state          <= FAILED;
            end else if (search_done && trim_override) begin
              timer      <= 11'(RESET_CYCLES - 1);
              loop_close <= 1'b1;
              state      <= CLOSE;
            end else if (search_done) begin
              trim_tap <= search_tap;
              timer    <= 11'(TRIM_LIMIT - 1);
              state    <= CALIBRATE;
            end else begin
              timer <= timer - 11'd1;
            end
          end

          CALIBRATE: begin
            if (trim_fail || (timer == 0 && !trim_done)) begin
              cal_fail_event <= 1'b1;
              state          <= FAILED;
            end else if (trim_done) begin
              timer      <= 11'(RESET_CYCLES - 1);
              loop_close <= 1'b1;
              state      <= CLOSE;
            end else begin
              timer <= timer - 11'd1;
            end
          end

          // The divider leaves reset as the pump starts, so fb begins from a known count.
          CLOSE: begin
            if (timer == 0) begin
              timer <= 11'(LOCK_LIMIT - 1);
              state <= ACQUIRE;
            end else begin
              timer <= timer - 11'd1;
            end
          end

          ACQUIRE: begin
            if (locked) begin
              state <= LOCKED;
            end else if (timer == 0) begin
              timeout_event <= 1'b1;
              state         <= FAILED;
            end else begin
              timer <= timer - 11'd1;
            end
          end

          default: ;
        endcase
      end
    end
  end

  // CORE CONTROLS
  // Registered so that no decode glitch reaches the core, the divider reset above all. bias_fast is high from
  // reset so that the ring's fixed current settles within the BIAS wait, and low before the band search counts.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bias_fast <= 1'b1;
      cp_en     <= 1'b0;
      force_up  <= 1'b0;
      preset_en <= 1'b0;
      vctrl_en  <= 1'b0;
      sel       <= TAP_MID;
      div_rst_n <= 1'b0;
    end else begin
      bias_fast <= state == IDLE || state == BIAS;
      cp_en     <= (state == CALIBRATE) ? trim_cp_en : (state == ACQUIRE || state == LOCKED);
      force_up  <= state == CALIBRATE && trim_force_up;
      preset_en <= state == PRESET || state == SEARCH || state == CALIBRATE;
      vctrl_en  <= (state == CALIBRATE) ? trim_vctrl_en : (state == PRESET || state == SEARCH);
      sel       <= (state == SEARCH) ? search_sel : (state == CALIBRATE) ? trim_sel : TAP_MID;
      div_rst_n <= state != IDLE && state != BIAS && state != CLOSE;
    end
  end

  assign run_search = state == SEARCH;
  assign run_trim   = state == CALIBRATE;
  assign run_lock   = state == ACQUIRE || state == LOCKED;

endmodule
