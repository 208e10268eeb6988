// ------------------------------------------------------------------------------
// bulqa_block.v : routed block of the hardened row cells
// ------------------------------------------------------------------------------

module bulqa_block (a, y, clk, d, q);
  input  a, clk, d;
  output y, q;

  wire n1, n2, n3, n4, n5, n6, n7, n8, n9, n10, n11, n12, n13, n14, n15;
  wire c0, c1, s1, s2, s3;

  // Inverter chain
  INV_X1 u_inv0  (.A(a),   .Y(n1));
  INV_X1 u_inv1  (.A(n1),  .Y(n2));
  INV_X1 u_inv2  (.A(n2),  .Y(n3));
  INV_X1 u_inv3  (.A(n3),  .Y(n4));
  INV_X1 u_inv4  (.A(n4),  .Y(n5));
  INV_X1 u_inv5  (.A(n5),  .Y(n6));
  INV_X1 u_inv6  (.A(n6),  .Y(n7));
  INV_X1 u_inv7  (.A(n7),  .Y(n8));
  INV_X1 u_inv8  (.A(n8),  .Y(n9));
  INV_X1 u_inv9  (.A(n9),  .Y(n10));
  INV_X1 u_inv10 (.A(n10), .Y(n11));
  INV_X1 u_inv11 (.A(n11), .Y(n12));
  INV_X1 u_inv12 (.A(n12), .Y(n13));
  INV_X1 u_inv13 (.A(n13), .Y(n14));
  INV_X1 u_inv14 (.A(n14), .Y(n15));
  INV_X1 u_inv15 (.A(n15), .Y(y));

  // C-element pair, a loop on two chain nodes
  MULLERC2_X1 u_muller0 (.A(n4), .B(c1), .Y(c0));
  MULLERC2_X1 u_muller1 (.A(c0), .B(n12), .Y(c1));

  // Shift chain
  DFF_X1 u_dff0 (.D(d),  .CLK(clk), .Q(s1));
  DFF_X1 u_dff1 (.D(s1), .CLK(clk), .Q(s2));
  DFF_X1 u_dff2 (.D(s2), .CLK(clk), .Q(s3));
  DFF_X1 u_dff3 (.D(s3), .CLK(clk), .Q(q));

endmodule
