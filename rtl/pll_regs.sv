// APB register block of the PLL.
module pll_regs (
  input  logic        clk,
  input  logic        rst_n,

  // APB
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // CONTROL
  output logic        start,          // one-cycle pulses
  output logic        restart,
  output logic [4:0]  n_value,
  output logic        band_override,
  output logic [3:0]  band_set,
  output logic        trim_override,
  output logic [4:0]  trim_set,

  // STATUS
  input  logic [3:0]  band,
  input  logic [4:0]  trim,
  input  logic [10:0] gain_count,
  input  logic        trim_saturated,
  input  logic [3:0]  state,
  input  logic        busy,
  input  logic        failed,
  input  logic        locked,
  input  logic        below,
  input  logic        above,
  input  logic        below_sticky,
  input  logic        above_sticky,
  input  logic        lock_event,
  input  logic        lost_lock_event,
  input  logic        cal_fail_event,
  input  logic        timeout_event,
  input  logic        trim_sat_event,
  output logic        clear_below,
  output logic        clear_above
);

  localparam logic [7:0] ADDR_CTRL   = 8'h00;
  localparam logic [7:0] ADDR_DIV    = 8'h04;
  localparam logic [7:0] ADDR_BAND   = 8'h08;
  localparam logic [7:0] ADDR_TRIM   = 8'h0C;
  localparam logic [7:0] ADDR_STATUS = 8'h10;
  localparam logic [7:0] ADDR_FLAGS  = 8'h14;
  localparam logic [7:0] ADDR_GAIN   = 8'h18;

  localparam logic [4:0] N_MIN   = 5'd12;
  localparam logic [4:0] N_MAX   = 5'd19;
  localparam logic [4:0] N_RESET = 5'd16;

  logic write, n_refused;
  logic flag_locked, flag_lost_lock, flag_cal_fail, flag_timeout, flag_n_refused, flag_trim_sat;

  assign pready  = 1'b1;
  assign pslverr = 1'b0;
  assign write   = psel & penable & pwrite;

  // WRITES
  assign n_refused = write && paddr == ADDR_DIV && (pwdata[4:0] < N_MIN || pwdata[4:0] > N_MAX);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start         <= 1'b0;
      restart       <= 1'b0;
      n_value       <= N_RESET;
      band_override <= 1'b0;
      trim_override <= 1'b0;
      band_set      <= 4'd8;
      trim_set      <= 5'd16;
    end else begin
      start   <= write && paddr == ADDR_CTRL && pwdata[0];
      restart <= write && paddr == ADDR_CTRL && pwdata[1];
      if (write && paddr == ADDR_CTRL) begin
        band_override <= pwdata[4];
        trim_override <= pwdata[5];
      end
      if (write && paddr == ADDR_DIV && !n_refused)
        n_value <= pwdata[4:0];
      if (write && paddr == ADDR_BAND)
        band_set <= pwdata[11:8];
      if (write && paddr == ADDR_TRIM)
        trim_set <= pwdata[12:8];
    end
  end

  // STICKY FLAGS
  logic [7:0] clear;

  assign clear       = (write && paddr == ADDR_FLAGS) ? pwdata[7:0] : 8'd0;
  assign clear_below = clear[5];
  assign clear_above = clear[6];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      flag_locked    <= 1'b0;
      flag_lost_lock <= 1'b0;
      flag_cal_fail  <= 1'b0;
      flag_timeout   <= 1'b0;
      flag_n_refused <= 1'b0;
      flag_trim_sat  <= 1'b0;
    end else begin
      flag_locked    <= lock_event      | (flag_locked    & ~clear[0]);
      flag_lost_lock <= lost_lock_event | (flag_lost_lock & ~clear[1]);
      flag_cal_fail  <= cal_fail_event  | (flag_cal_fail  & ~clear[2]);
      flag_timeout   <= timeout_event   | (flag_timeout   & ~clear[3]);
      flag_n_refused <= n_refused       | (flag_n_refused & ~clear[4]);
      flag_trim_sat  <= trim_sat_event  | (flag_trim_sat  & ~clear[7]);
    end
  end

  // READS
  always_comb begin
    prdata = '0;
    if (psel && !pwrite) begin
      case (paddr)
        ADDR_CTRL:   prdata = {26'd0, trim_override, band_override, 4'd0};
        ADDR_DIV:    prdata = {18'd0, n_value[1:0], 1'b0, n_value[4:2], 3'd0, n_value};
        ADDR_BAND:   prdata = {20'd0, band_set, 4'd0, band};
        ADDR_TRIM:   prdata = {19'd0, trim_set, 3'd0, trim};
        ADDR_STATUS: prdata = {20'd0, state, 2'd0, trim_saturated, failed, busy, above, below, locked};
        ADDR_FLAGS:  prdata = {24'd0, flag_trim_sat, above_sticky, below_sticky, flag_n_refused, flag_timeout,
                               flag_cal_fail, flag_lost_lock, flag_locked};
        ADDR_GAIN:   prdata = {21'd0, gain_count};
        default:     prdata = '0;
      endcase
    end
  end

endmodule
