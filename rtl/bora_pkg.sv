// BORA control package
package bora_pkg;
  // reference cycles
  localparam int W  = 64;  // count window
  localparam int B  = 80;  // bias settle, PRE high (settling run, ss)
  localparam int S0 = 16;  // first search step settle (VCTRL and C1 to VPRE)
  localparam int S  = 16;  // later search step settle
  localparam int L  = 2;   // lock windows
endpackage
