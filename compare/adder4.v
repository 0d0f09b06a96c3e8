module kit_adder4 (A0, A1, A2, A3, B0, B1, B2, B3, C0, S0, S1, S2, S3, C4);
  input A0, A1, A2, A3, B0, B1, B2, B3, C0;
  output S0, S1, S2, S3, C4;

  assign {C4, S3, S2, S1, S0} = {A3, A2, A1, A0} + {B3, B2, B1, B0} + C0;
endmodule
