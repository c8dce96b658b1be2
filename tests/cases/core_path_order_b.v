// ------------------------------------------------------------------------------
// core_path_order_b.v : a long and a short core path, the long one from lp1
// ------------------------------------------------------------------------------

module core_path_order (CLK, A, B, S, T);
    input  CLK;
    input  A;
    input  B;
    output S;
    output T;

    wire q0, q1, a1, a2, b1, b2, b3, b4, one;

    sg13g2_tiehi   tie (.L_HI(one));
    sg13g2_dlhq_1  lp0 (.D(A), .GATE(CLK), .Q(q0));
    sg13g2_dlhq_1  lp1 (.D(B), .GATE(CLK), .Q(q1));
    sg13g2_inv_1   a1i (.A(q0), .Y(a1));
    sg13g2_inv_1   a2i (.A(a1), .Y(a2));
    sg13g2_inv_1   b1i (.A(q1), .Y(b1));
    sg13g2_inv_1   b2i (.A(b1), .Y(b2));
    sg13g2_inv_1   b3i (.A(b2), .Y(b3));
    sg13g2_inv_1   b4i (.A(b3), .Y(b4));
    sg13g2_dllrq_1 lo0 (.D(a2), .GATE_N(CLK), .RESET_B(one), .Q(S));
    sg13g2_dllrq_1 lo1 (.D(b4), .GATE_N(CLK), .RESET_B(one), .Q(T));
endmodule
