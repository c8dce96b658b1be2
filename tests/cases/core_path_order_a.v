// ------------------------------------------------------------------------------
// core_path_order_a.v : a long and a short core path, the long one from lp0
// ------------------------------------------------------------------------------

module core_path_order (CLK, A, B, S, T);
    input  CLK;
    input  A;
    input  B;
    output S;
    output T;

    wire q0, q1, a1, a2, a3, a4, b1, b2, one;

    sg13g2_tiehi   tie (.L_HI(one));
    sg13g2_dlhq_1  lp0 (.D(A), .GATE(CLK), .Q(q0));
    sg13g2_dlhq_1  lp1 (.D(B), .GATE(CLK), .Q(q1));
    sg13g2_inv_1   a1i (.A(q0), .Y(a1));
    sg13g2_inv_1   a2i (.A(a1), .Y(a2));
    sg13g2_inv_1   a3i (.A(a2), .Y(a3));
    sg13g2_inv_1   a4i (.A(a3), .Y(a4));
    sg13g2_inv_1   b1i (.A(q1), .Y(b1));
    sg13g2_inv_1   b2i (.A(b1), .Y(b2));
    sg13g2_dllrq_1 lo0 (.D(a4), .GATE_N(CLK), .RESET_B(one), .Q(S));
    sg13g2_dllrq_1 lo1 (.D(b2), .GATE_N(CLK), .RESET_B(one), .Q(T));
endmodule
