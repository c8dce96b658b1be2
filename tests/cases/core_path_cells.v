// ------------------------------------------------------------------------------
// core_path_cells.v : latches around the cells of core_path_cells.lib
// ------------------------------------------------------------------------------

module core_path_cells (CLK, A, B, S, T, U);
    input  CLK;
    input  A;
    input  B;
    output S;
    output T;
    output U;

    wire q0, q1, x1, y2, x3, y4, x5, one;

    sg13g2_tiehi    tie (.L_HI(one));
    sg13g2_dlhq_1   lp0 (.D(A), .GATE(CLK), .Q(q0));
    sg13g2_dlhq_1   lp1 (.D(B), .GATE(CLK), .Q(q1));
    ogsp_test_buf   u1  (.A(q0), .X(x1));
    ogsp_test_nand2 u2  (.A(x1), .B(q1), .Y(y2));
    ogsp_test_xor2  u3  (.A(y2), .B(q1), .X(x3));
    ogsp_test_nor2  u4  (.A(x1), .B(q1), .Y(y4));
    ogsp_test_buf   u5  (.A(y2), .X(x5));
    sg13g2_dllrq_1  lo0 (.D(x3), .GATE_N(CLK), .RESET_B(one), .Q(S));
    sg13g2_dllrq_1  lo1 (.D(y4), .GATE_N(CLK), .RESET_B(one), .Q(T));
    sg13g2_dllrq_1  lo2 (.D(x5), .GATE_N(CLK), .RESET_B(one), .Q(U));
endmodule
