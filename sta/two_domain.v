// ==================================================================================================
// two_domain.v: low-rail input through isolation to an always-on output
// ==================================================================================================
// Only signal pins are connected: OpenSTA links each cell's rails by its Liberty pg_pins. pils
// leaves an instance out while its cell has no Liberty at the corner and flavour being timed.

module two_domain (A_L, SLEEP, SLEEP_B, Y);
  input  A_L;
  input  SLEEP;
  input  SLEEP_B;
  output Y;

  wire   x_shift;
  wire   x_iso1p;
  wire   x_isosrc;
  wire   q_latch;

  // ---- low rail to VPWR -------------------------------------------------------------------------
  sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 u_shift (.A(A_L), .X(x_shift));

  // ---- isolation --------------------------------------------------------------------------------
  sky130_fd_sc_hd__lpflow_inputiso1p_1 u_iso1p  (.A(x_shift), .SLEEP(SLEEP), .X(x_iso1p));
  sky130_fd_sc_hd__lpflow_isobufsrc_8  u_isosrc (.A(x_iso1p), .SLEEP(SLEEP), .X(x_isosrc));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 u_latch (.D(x_isosrc), .SLEEP_B(SLEEP_B), .Q(q_latch));

  // ---- always-on output on KAPWR ----------------------------------------------------------------
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 u_inv (.A(q_latch), .Y(Y));
endmodule
