/* Netlist of Yosys 0.69 for half_adder with sg13g2_nand2b_1 renamed sg13g2_and2_1, a cell that the library lacks */

module half_adder(a, b, s, c);
  input a;
  wire a;
  input b;
  wire b;
  output s;
  wire s;
  output c;
  wire c;
  wire _0_;
  wire _1_;
  sg13g2_inv_8 _2_ (
    .A(a),
    .Y(_0_)
  );
  sg13g2_and2_1 _3_ (
    .A_N(_0_),
    .B(b),
    .Y(_1_)
  );
  sg13g2_inv_8 _4_ (
    .A(_1_),
    .Y(c)
  );
  sg13g2_xor2_1 _5_ (
    .A(a),
    .B(b),
    .X(s)
  );
endmodule
