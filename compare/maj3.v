module kit_maj3 (A, B, C, Y);
  input A, B, C;
  output Y;

  assign Y = (A & B) | (B & C) | (C & A);
endmodule
