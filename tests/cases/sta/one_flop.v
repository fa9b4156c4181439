module one_flop (CLK, D, Q);
  input CLK, D;
  output Q;
  sky130_fd_sc_hd__dfxtp_4 flop (.CLK(CLK), .D(D), .Q(Q));
endmodule
