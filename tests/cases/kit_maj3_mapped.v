// hand-written test case: a netlist of kit cells in the form that Yosys writes after ABC
module kit_maj3(A, B, C, X, XN);
  input A;
  wire A;
  input B;
  wire B;
  input C;
  wire C;
  output X;
  wire X;
  output XN;
  wire XN;
  wire _0_;
  wire _1_;
  sg13g2_nand2_1 _2_ (
    .A(A),
    .B(C),
    .Y(_0_)
  );
  sg13g2_o21ai_1 _3_ (
    .A1(A),
    .A2(C),
    .B1(B),
    .Y(_1_)
  );
  sg13g2_and2_1 _4_ (
    .A(_0_),
    .B(_1_),
    .X(XN)
  );
  sg13g2_nand2_1 _5_ (
    .A(_0_),
    .B(_1_),
    .Y(X)
  );
endmodule
