// PILS test case (sta_netlist_garbled.v): an instance whose connection lacks its pin name.
module two_domain (A_L, Y);
  input  A_L;
  output Y;
  wire   x_shift;
  sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 u_shift (.A(A_L), .X(x_shift));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 u_inv (.A(x_shift),
     (Y));
endmodule
