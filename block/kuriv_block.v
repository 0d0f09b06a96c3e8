// One adder slice per CLA cell drawn: four kuriv_pgn_1, the CLA cell and four kit sg13g2_xor2_1 sums,
// between kit flip-flops on the operands, C0 and the outputs.
module kuriv_block (
  input  wire       clk,
  input  wire       rst_n,
  input  wire [3:0] a,
  input  wire [3:0] b,
  input  wire       c0,
  output reg  [3:0] s,
  output reg        c4
);
  reg [3:0] a_q, b_q;
  reg       c0_q;
  wire [3:0] p, g, gb, n, nb, sum;
  wire [4:1] c;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      a_q <= 4'b0;
      b_q <= 4'b0;
      c0_q <= 1'b0;
      s <= 4'b0;
      c4 <= 1'b0;
    end else begin
      a_q <= a;
      b_q <= b;
      c0_q <= c0;
      s <= sum;
      c4 <= c[4];
    end

  genvar k;
  generate
    for (k = 0; k < 4; k = k + 1) begin : bit_
      kuriv_pgn_1 u_pgn (.A(a_q[k]), .B(b_q[k]), .P(p[k]), .G(g[k]), .GB(gb[k]), .N(n[k]), .NB(nb[k]));
    end
  endgenerate

  kuriv_cla1_4 u_cla1 (
    .C0(c0_q),
    .P1(p[0]), .G1(g[0]), .NB1(nb[0]),
    .P2(p[1]), .G2(g[1]), .NB2(nb[1]),
    .P3(p[2]), .G3(g[2]), .NB3(nb[2]),
    .P4(p[3]), .G4(g[3]), .NB4(nb[3]),
    .C1(c[1]), .C2(c[2]), .C3(c[3]), .C4(c[4])
  );

  sg13g2_xor2_1 u_sum0 (.A(p[0]), .B(c0_q), .X(sum[0]));
  sg13g2_xor2_1 u_sum1 (.A(p[1]), .B(c[1]), .X(sum[1]));
  sg13g2_xor2_1 u_sum2 (.A(p[2]), .B(c[2]), .X(sum[2]));
  sg13g2_xor2_1 u_sum3 (.A(p[3]), .B(c[3]), .X(sum[3]));
endmodule
