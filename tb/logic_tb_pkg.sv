package logic_tb_pkg;

  // CASE KINDS
  localparam int LOCK        = 0;   // cold start to lock, then hold
  localparam int UNREACHABLE = 1;   // must end in the calibration-failure flag
  localparam int TIMEOUT     = 2;   // band forced out of reach, must time out
  localparam int SLIP_NEVER  = 3;   // slipping count from the start, must never lock
  localparam int SLIP_DROP   = 4;   // locks on an exact count, then must drop on a slip
  localparam int REGISTERS   = 5;   // register writes, no core
  localparam int RESTART     = 6;   // lock, new N and a restart, lock again
  localparam int SLIP_LOOP   = 7;   // band forced just too slow, the closed loop slips and must never lock
  localparam int SLOW_START  = 8;   // cold start with the ring's fixed current still rising

  // REGISTER MAP
  localparam logic [7:0] CTRL   = 8'h00;
  localparam logic [7:0] DIV    = 8'h04;
  localparam logic [7:0] BAND   = 8'h08;
  localparam logic [7:0] TRIM   = 8'h0C;
  localparam logic [7:0] STATUS = 8'h10;
  localparam logic [7:0] FLAGS  = 8'h14;
  localparam logic [7:0] GAIN   = 8'h18;

  localparam int FLAG_LOCKED    = 0;
  localparam int FLAG_LOST_LOCK = 1;
  localparam int FLAG_CAL_FAIL  = 2;
  localparam int FLAG_TIMEOUT   = 3;
  localparam int FLAG_N_REFUSED = 4;
  localparam int FLAG_BELOW     = 5;
  localparam int FLAG_ABOVE     = 6;
  localparam int FLAG_TRIM_SAT  = 7;
  localparam int STATUS_TRIM_SAT = 5;

  localparam logic [3:0] STATE_ACQUIRE = 4'd6;
  localparam logic [3:0] STATE_LOCKED = 4'd7;
  localparam logic [3:0] STATE_FAILED = 4'd8;

  // LOOP VALUES
  // The trim aims at a force_up step of 18 counts per unit of P in 128 cycles at code 16, that is Icp*R times
  // the ring's chord gain over f. The step is taken at code 8 and read back to code 16 by the pump's trim law.
  localparam real GAIN_TARGET = 18.0 / 128.0;
  localparam int  CHORD_CODE  = 8;
  localparam real F_REF       = 250e6;
  localparam real T_REF       = 4000.0;   // ps

endpackage
