// Sequential cells that the typical Liberty does not hold yet, as black boxes for synthesis.
(* blackbox *)
module obc_dlat_x1 (D, CLK, Q);
  input D;
  input CLK;
  output Q;
endmodule
