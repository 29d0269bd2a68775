// 4-bit ripple-carry adder, one full adder a bit
module full_adder (input a, input b, input ci, output s, output co);
  assign s = a ^ b ^ ci;
  assign co = (a & b) | (ci & (a ^ b));
endmodule

module rca4 (input [3:0] a, input [3:0] b, input ci, output [3:0] s, output co);
  wire [4:0] carry;
  assign carry[0] = ci;
  genvar i;
  generate
    for (i = 0; i < 4; i = i + 1) begin : stage
      full_adder adder (.a(a[i]), .b(b[i]), .ci(carry[i]), .s(s[i]), .co(carry[i + 1]));
    end
  endgenerate
  assign co = carry[4];
endmodule
