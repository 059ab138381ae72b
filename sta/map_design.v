// ==================================================================================================
// map_design.v: logic for the Yosys stage on the written cells
// ==================================================================================================
// The assigns need the cells' four classes (buffer, inverter, A | B, A & !B); the level shifter and
// the isolation latch are placed by name. pils leaves an instance out while its cell is not written.

module map_design (a, b, c, y_inv, y_or, y_andn, y_mix, a_l, x_l, d, sleep_b, q);
  input  a;
  input  b;
  input  c;
  output y_inv;
  output y_or;
  output y_andn;
  output y_mix;
  input  a_l;
  output x_l;
  input  d;
  input  sleep_b;
  output q;

  // ---- logic for abc ----------------------------------------------------------------------------
  assign y_inv  = ~a;
  assign y_or   = a | b;
  assign y_andn = b & ~c;
  assign y_mix  = ~((a | b) & ~c);

  // ---- placed by name ---------------------------------------------------------------------------
  sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 u_shift (.A(a_l), .X(x_l));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 u_latch (.D(d), .SLEEP_B(sleep_b), .Q(q));
endmodule
