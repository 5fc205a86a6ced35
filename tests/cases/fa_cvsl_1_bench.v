// Bench written for the tests: fa_cvsl_1's Verilog model against a + b + c on both rails.
`timescale 1ns/1ps
module fa_cvsl_1_bench;
  reg a, b, c;
  wire s, s_n, co, co_n;
  integer k, wrong;

  fa_cvsl_1 dut (.A(a), .A_N(~a), .B(b), .B_N(~b), .C(c), .C_N(~c), .S(s), .S_N(s_n), .CO(co), .CO_N(co_n));

  initial begin
    wrong = 0;
    for (k = 0; k < 8; k = k + 1) begin
      {a, b, c} = k;
      #5;
      if ({co, s} !== a + b + c || s_n !== ~s || co_n !== ~co) begin
        wrong = wrong + 1;
        $display("wrong at a=%b b=%b c=%b: co=%b s=%b co_n=%b s_n=%b", a, b, c, co, s, co_n, s_n);
      end
    end
    $display("checked = 8");
    $display("wrong = %0d", wrong);
    $finish;
  end
endmodule
