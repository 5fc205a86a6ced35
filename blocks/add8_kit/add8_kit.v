// 8-bit adder with carry in and out, synthesised from the kit's cells by the stock platform.
module add8_kit (
    input  [7:0] A,
    input  [7:0] B,
    input        CI,
    output [7:0] S,
    output       CO
);
  assign {CO, S} = A + B + CI;
endmodule
