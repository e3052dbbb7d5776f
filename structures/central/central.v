// central: the smallest routed block of the central set, for signoff's [routed] check.
// Two chains of six elINV_1 (even length: out_x = in_x), and an elCONB_1 whose HI and LO each drive
// an elINV_1 to a port (out_zero = !HI, out_one = !LO). Supplies are not ports here: the flow
// connects VPWR/VPB to net VPWR and VGND/VNB to net VGND and makes their pins.
module central (in_a, in_b, out_a, out_b, out_zero, out_one);
  input  in_a;
  input  in_b;
  output out_a;
  output out_b;
  output out_zero;
  output out_one;

  wire a1, a2, a3, a4, a5;
  wire b1, b2, b3, b4, b5;
  wire tie_hi, tie_lo;

  elINV_1 inv_a0 (.A(in_a), .Y(a1));
  elINV_1 inv_a1 (.A(a1),   .Y(a2));
  elINV_1 inv_a2 (.A(a2),   .Y(a3));
  elINV_1 inv_a3 (.A(a3),   .Y(a4));
  elINV_1 inv_a4 (.A(a4),   .Y(a5));
  elINV_1 inv_a5 (.A(a5),   .Y(out_a));

  elINV_1 inv_b0 (.A(in_b), .Y(b1));
  elINV_1 inv_b1 (.A(b1),   .Y(b2));
  elINV_1 inv_b2 (.A(b2),   .Y(b3));
  elINV_1 inv_b3 (.A(b3),   .Y(b4));
  elINV_1 inv_b4 (.A(b4),   .Y(b5));
  elINV_1 inv_b5 (.A(b5),   .Y(out_b));

  elCONB_1 tie0   (.HI(tie_hi), .LO(tie_lo));
  elINV_1  inv_hi (.A(tie_hi), .Y(out_zero));
  elINV_1  inv_lo (.A(tie_lo), .Y(out_one));
endmodule
