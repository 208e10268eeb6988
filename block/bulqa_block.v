// ------------------------------------------------------------------------------
// bulqa_block.v : routed block of the hardened row cells
// ------------------------------------------------------------------------------

module bulqa_block (a, y);
  input  a;
  output y;

  wire n1, n2, n3, n4, n5, n6, n7, n8, n9, n10, n11, n12, n13, n14, n15;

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

endmodule
