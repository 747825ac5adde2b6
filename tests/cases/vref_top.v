// ============================================================================
// vref_top.v: vref as a macro beside a few buffers
// ============================================================================

// The buffers sit on opposite sides of the block, and so do the ports of the
// feedthrough, so the shortest path of cross_h, cross_v and thru runs over it.
module vref_top (in_h, out_h, in_v, out_v, thru_in, thru_out, vref);
  input  in_h;
  output out_h;
  input  in_v;
  output out_v;
  input  thru_in;
  output thru_out;
  output vref;

  wire cross_h;
  wire cross_v;

  assign thru_out = thru_in;

  vref u_vref (.VREF(vref));

  sg13g2_buf_1 u_left  (.A(in_h),    .X(cross_h));
  sg13g2_buf_1 u_right (.A(cross_h), .X(out_h));
  sg13g2_buf_1 u_below (.A(in_v),    .X(cross_v));
  sg13g2_buf_1 u_above (.A(cross_v), .X(out_v));
endmodule
