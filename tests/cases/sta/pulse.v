// One gcs_dff_1 on a clock port, for OpenSTA's pulse-width check of its CK (written for the tests).
module pulse (CK, D, Q);
  input CK, D;
  output Q;
  gcs_dff_1 flop (.CK(CK), .D(D), .Q(Q));
endmodule
