// A half adder with a syntax error, which Yosys refuses
module broken (input a, input b, output s);
  assign s = a ^ ;
endmodule
