// BORA control package
package bora_pkg;
  // reference cycles
  localparam int W  = 64;  // count window
  localparam int FW = 2;   // fractional mode: every search count window is FW x W
  localparam int B  = 80;  // bias settle, PRE high; a relock's first wait (settling run, ss)
  localparam int S0 = 16;  // first search step settle (VCTRL and C1 to VPRE)
  localparam int S  = 16;  // later search step settle
  localparam int L  = 2;   // lock windows

  // judging counts
  localparam int TOL = 8;  // search: a kept count further from W fails (FW x TOL from FW x W)
  localparam int P  = 4;   // locked: unsettled windows in a row that restart
  localparam int TW = 12;  // closed, not locked: windows before a restart

  // division ratio
  localparam int N_MIN = 14;
  localparam int N_MAX = 18;
  localparam int N_RST = 16;
  localparam int ICP_RST = 1;  // k = 0.875

  // register addresses, AW bits
  localparam int AW       = 4;
  localparam int A_CTRL   = 0;  // enable, auto-relock, band override, dither off (rw)
  localparam int A_NDIV   = 1;  // N (rw; 14..18, N + FRAC/2^16 up to 18.0, else refused)
  localparam int A_BAND   = 2;  // [3:0] band in use (r), [7:4] override value (rw)
  localparam int A_ICP    = 3;  // ICP code (rw)
  localparam int A_STATUS = 4;  // locked, lol (w1c), search done, error, [7:4] band (r)
  localparam int A_ERR    = 5;  // error causes (w1c)
  localparam int A_STATE  = 6;  // [2:0] sequencer state, [3] fractional mode (r)
  localparam int A_FRACL  = 7;  // FRAC[7:0] (rw; restarts as an NDIV write does)
  localparam int A_FRACH  = 8;  // FRAC[15:8] (rw; likewise)

  // CTRL bits
  localparam int C_EN  = 0;
  localparam int C_AR  = 1;
  localparam int C_OVR = 2;
  localparam int C_DOFF = 3;  // modulator's dither off, taken at the next restart

  // STATUS bits
  localparam int T_LOCKED = 0;
  localparam int T_LOL    = 1;
  localparam int T_DONE   = 2;
  localparam int T_ERR    = 3;
  localparam int T_BAND   = 4;

  // ERR bits
  localparam int E_RUN  = 0;  // a search count below half its window: ring not running
  localparam int E_CAL  = 1;  // search kept a count further than TOL from W (both x FW)
  localparam int E_N    = 2;  // N or FRAC refused
  localparam int E_LOCK = 3;  // persistent count error, or no lock within TW windows

  // STATE bits besides the state
  localparam int S_FRACEN = 3;

  // sequencer states
  localparam int Q_OFF    = 0;
  localparam int Q_BIAS   = 1;
  localparam int Q_SEARCH = 2;
  localparam int Q_CLOSE  = 3;
  localparam int Q_WAIT   = 4;
  localparam int Q_LOCKED = 5;

  // search steps
  localparam int K_BIN  = 0;  // binary over the trim bits
  localparam int K_UP   = 1;  // code c+1
  localparam int K_ZERO = 2;  // code 0, when no binary count kept one
  localparam int K_RL   = 3;  // relock: c-1, c, c+1 (integer mode)
  localparam int K_OVR  = 4;  // band override
endpackage
