// Captured from 6_final.v of `python -m oscvsl.add8 route` (OpenROAD-flow-scripts on the own platform).
module add8 (CI,
    CO,
    A,
    B,
    S);
 input CI;
 output CO;
 input [7:0] A;
 input [7:0] B;
 output [7:0] S;

 wire [7:0] a_n;
 wire [7:0] b_n;
 wire [7:0] c;
 wire [8:0] c_n;
 wire [7:0] s_n;

 fa_cvsl_1 fa0 (.A(A[0]),
    .A_N(a_n[0]),
    .B(B[0]),
    .B_N(b_n[0]),
    .C(CI),
    .CO(c[1]),
    .CO_N(c_n[1]),
    .C_N(c_n[0]),
    .S(S[0]),
    .S_N(s_n[0]));
 fa_cvsl_1 fa1 (.A(A[1]),
    .A_N(a_n[1]),
    .B(B[1]),
    .B_N(b_n[1]),
    .C(c[1]),
    .CO(c[2]),
    .CO_N(c_n[2]),
    .C_N(c_n[1]),
    .S(S[1]),
    .S_N(s_n[1]));
 fa_cvsl_1 fa2 (.A(A[2]),
    .A_N(a_n[2]),
    .B(B[2]),
    .B_N(b_n[2]),
    .C(c[2]),
    .CO(c[3]),
    .CO_N(c_n[3]),
    .C_N(c_n[2]),
    .S(S[2]),
    .S_N(s_n[2]));
 fa_cvsl_1 fa3 (.A(A[3]),
    .A_N(a_n[3]),
    .B(B[3]),
    .B_N(b_n[3]),
    .C(c[3]),
    .CO(c[4]),
    .CO_N(c_n[4]),
    .C_N(c_n[3]),
    .S(S[3]),
    .S_N(s_n[3]));
 fa_cvsl_1 fa4 (.A(A[4]),
    .A_N(a_n[4]),
    .B(B[4]),
    .B_N(b_n[4]),
    .C(c[4]),
    .CO(c[5]),
    .CO_N(c_n[5]),
    .C_N(c_n[4]),
    .S(S[4]),
    .S_N(s_n[4]));
 fa_cvsl_1 fa5 (.A(A[5]),
    .A_N(a_n[5]),
    .B(B[5]),
    .B_N(b_n[5]),
    .C(c[5]),
    .CO(c[6]),
    .CO_N(c_n[6]),
    .C_N(c_n[5]),
    .S(S[5]),
    .S_N(s_n[5]));
 fa_cvsl_1 fa6 (.A(A[6]),
    .A_N(a_n[6]),
    .B(B[6]),
    .B_N(b_n[6]),
    .C(c[6]),
    .CO(c[7]),
    .CO_N(c_n[7]),
    .C_N(c_n[6]),
    .S(S[6]),
    .S_N(s_n[6]));
 fa_cvsl_1 fa7 (.A(A[7]),
    .A_N(a_n[7]),
    .B(B[7]),
    .B_N(b_n[7]),
    .C(c[7]),
    .CO(CO),
    .CO_N(c_n[8]),
    .C_N(c_n[7]),
    .S(S[7]),
    .S_N(s_n[7]));
 inv_1 inv_a0 (.A(A[0]),
    .Y(a_n[0]));
 inv_1 inv_a1 (.A(A[1]),
    .Y(a_n[1]));
 inv_1 inv_a2 (.A(A[2]),
    .Y(a_n[2]));
 inv_1 inv_a3 (.A(A[3]),
    .Y(a_n[3]));
 inv_1 inv_a4 (.A(A[4]),
    .Y(a_n[4]));
 inv_1 inv_a5 (.A(A[5]),
    .Y(a_n[5]));
 inv_1 inv_a6 (.A(A[6]),
    .Y(a_n[6]));
 inv_1 inv_a7 (.A(A[7]),
    .Y(a_n[7]));
 inv_1 inv_b0 (.A(B[0]),
    .Y(b_n[0]));
 inv_1 inv_b1 (.A(B[1]),
    .Y(b_n[1]));
 inv_1 inv_b2 (.A(B[2]),
    .Y(b_n[2]));
 inv_1 inv_b3 (.A(B[3]),
    .Y(b_n[3]));
 inv_1 inv_b4 (.A(B[4]),
    .Y(b_n[4]));
 inv_1 inv_b5 (.A(B[5]),
    .Y(b_n[5]));
 inv_1 inv_b6 (.A(B[6]),
    .Y(b_n[6]));
 inv_1 inv_b7 (.A(B[7]),
    .Y(b_n[7]));
 inv_1 inv_ci (.A(CI),
    .Y(c_n[0]));
endmodule
