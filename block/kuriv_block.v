// One adder slice per CLA cell drawn: four kuriv_pgn_1, the CLA cell and four kit sg13g2_xor2_1 sums,
// between kit flip-flops on the operands, C0 and the outputs; the slices share the operand flip-flops.
// A kuriv_maj3_1 votes over three registered bits into a registered output.
module kuriv_block (
  input  wire       clk,
  input  wire       rst_n,
  input  wire [3:0] a,
  input  wire [3:0] b,
  input  wire       c0,
  output reg  [3:0] s,
  output reg        c4,
  output reg  [3:0] s2,
  output reg        c4_2,
  input  wire [2:0] v,
  output reg        vote
);
  reg [3:0] a_q, b_q;
  reg       c0_q;
  reg [2:0] v_q;
  wire      vote_d;
  wire [3:0] p, g, gb, n, nb, sum;
  wire [4:1] c;
  wire [3:0] p2, g2, gb2, n2, nb2, sum2;
  wire [4:1] c2;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      a_q <= 4'b0;
      b_q <= 4'b0;
      c0_q <= 1'b0;
      s <= 4'b0;
      c4 <= 1'b0;
      s2 <= 4'b0;
      c4_2 <= 1'b0;
      v_q <= 3'b0;
      vote <= 1'b0;
    end else begin
      a_q <= a;
      b_q <= b;
      c0_q <= c0;
      s <= sum;
      c4 <= c[4];
      s2 <= sum2;
      c4_2 <= c2[4];
      v_q <= v;
      vote <= vote_d;
    end

  genvar k;
  generate
    for (k = 0; k < 4; k = k + 1) begin : bit_
      kuriv_pgn_1 u_pgn (.A(a_q[k]), .B(b_q[k]), .P(p[k]), .G(g[k]), .GB(gb[k]), .N(n[k]), .NB(nb[k]));
      kuriv_pgn_1 u_pgn2 (.A(a_q[k]), .B(b_q[k]), .P(p2[k]), .G(g2[k]), .GB(gb2[k]), .N(n2[k]), .NB(nb2[k]));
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

  kuriv_cla2f_4 u_cla2f (
    .C0(c0_q),
    .P1(p2[0]), .GB1(gb2[0]), .N1(n2[0]),
    .P2(p2[1]), .GB2(gb2[1]), .N2(n2[1]),
    .P3(p2[2]), .GB3(gb2[2]), .N3(n2[2]),
    .P4(p2[3]), .GB4(gb2[3]), .N4(n2[3]),
    .C1(c2[1]), .C2(c2[2]), .C3(c2[3]), .C4(c2[4])
  );

  sg13g2_xor2_1 u_sum20 (.A(p2[0]), .B(c0_q), .X(sum2[0]));
  sg13g2_xor2_1 u_sum21 (.A(p2[1]), .B(c2[1]), .X(sum2[1]));
  sg13g2_xor2_1 u_sum22 (.A(p2[2]), .B(c2[2]), .X(sum2[2]));
  sg13g2_xor2_1 u_sum23 (.A(p2[3]), .B(c2[3]), .X(sum2[3]));

  kuriv_maj3_1 u_vote (.A(v_q[0]), .B(v_q[1]), .C(v_q[2]), .Y(vote_d));
endmodule
