// Constants shared by the calibration logic
package rungyro_pkg;

  // register map
  localparam logic [3:0] ADDR_CTRL        = 4'h0;
  localparam logic [3:0] ADDR_RATIO       = 4'h1;
  localparam logic [3:0] ADDR_BAND_OVR    = 4'h2;
  localparam logic [3:0] ADDR_TRIM_OVR    = 4'h3;
  localparam logic [3:0] ADDR_TRIM_MARGIN = 4'h4;
  localparam logic [3:0] ADDR_STATUS      = 4'h5;
  localparam logic [3:0] ADDR_BAND        = 4'h6;
  localparam logic [3:0] ADDR_TRIM        = 4'h7;

  // reset values
  localparam logic [3:0] RATIO_RESET       = 4'd10;
  localparam logic [3:0] BAND_OVR_RESET    = 4'd8;
  localparam logic [4:0] TRIM_OVR_RESET    = 5'd31;
  localparam logic [3:0] TRIM_MARGIN_RESET = 4'd10;
  localparam logic [3:0] ICODE_RESET       = 4'd8;

  // sequencer states, as read in BAND[7:4]
  localparam logic [3:0] ST_OFF    = 4'd0;
  localparam logic [3:0] ST_BIAS   = 4'd1;
  localparam logic [3:0] ST_COARSE = 4'd2;
  localparam logic [3:0] ST_TRIM   = 4'd3;
  localparam logic [3:0] ST_FINE   = 4'd4;
  localparam logic [3:0] ST_RETRIM = 4'd5;
  localparam logic [3:0] ST_ACQ    = 4'd6;
  localparam logic [3:0] ST_LOCK   = 4'd7;
  localparam logic [3:0] ST_LOCKED = 4'd8;
  localparam logic [3:0] ST_FAILED = 4'd9;

  // STATUS cause; a watchdog reads 8 + step
  localparam logic [3:0] CAUSE_NONE      = 4'd0;
  localparam logic [3:0] CAUSE_NO_TOGGLE = 4'd1;
  localparam logic [3:0] CAUSE_RANGE     = 4'd2;
  localparam logic [3:0] CAUSE_LOCK_LOST = 4'd3;
  localparam logic [3:0] CAUSE_WATCHDOG  = 4'd8;

  // probes, in reference cycles
  localparam int SETTLE_CYCLES = 12;
  localparam int BIAS_CYCLES   = 25;
  localparam int STOP_WINDOW   = 8;
  localparam int STOP_EDGES    = 4;
  localparam int COARSE_WINDOW = 16;
  localparam int FINE_WINDOW   = 64;
  localparam int LOCK_WINDOW   = 32;
  localparam int QUIET_CYCLES  = 16;
  localparam int RETRIM_ABOVE  = 5;
  localparam int WIDE_CYCLES   = 4;

  // watchdogs: each step's budget plus 25 %, rounded up
  localparam int WATCHDOG_BIAS   = 63;   // 0.20 us
  localparam int WATCHDOG_COARSE = 141;  // 0.45 us
  localparam int WATCHDOG_TRIM   = 313;  // 1.00 us
  localparam int WATCHDOG_FINE   = 264;  // 0.84 us, each visit
  // Steps 6 and 7 share one timer from hold falling: acquisition (125), one
  // failed window with the quiet run after it (48) and two windows (65).
  localparam int WATCHDOG_ACQ    = 298;  // 1.19 us
  localparam int WATCHDOG_LOCK   = WATCHDOG_ACQ;

endpackage
