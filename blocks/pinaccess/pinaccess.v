// ------------------------------------------------------------------------------
// pinaccess.v : pin-access array, written by blocks/pinaccess/pinaccess.tcl
// ------------------------------------------------------------------------------

module pinaccess (
    r14_s00_Y,
    r14_s00_A,
    r14_s01_G_N,
    r14_s01_P_N,
    r14_s01_A_N,
    r14_s01_B_N,
    r14_s02_G_N,
    r14_s02_P_N,
    r14_s02_A_N,
    r14_s02_B_N,
    r14_s03_Y,
    r14_s03_A,
    r14_s03_B,
    r14_s04_G_N,
    r14_s04_P_N,
    r14_s04_A_N,
    r14_s04_B_N,
    r14_s05_A,
    r14_s05_B,
    r14_s05_X,
    r14_s06_G_N,
    r14_s06_P_N,
    r14_s06_A_N,
    r14_s06_B_N,
    r14_s07_Y,
    r14_s07_A,
    r14_s08_G_N,
    r14_s08_P_N,
    r14_s08_A_N,
    r14_s08_B_N,
    r14_s09_G_N,
    r14_s09_P_N,
    r14_s09_A_N,
    r14_s09_B_N,
    r14_s10_Y,
    r14_s10_A,
    r14_s10_B,
    r14_s11_G_N,
    r14_s11_P_N,
    r14_s11_A_N,
    r14_s11_B_N,
    r14_s12_A,
    r14_s12_B,
    r14_s12_X,
    r14_s13_G_N,
    r14_s13_P_N,
    r14_s13_A_N,
    r14_s13_B_N,
    r14_s14_Y,
    r14_s14_A,
    r14_s15_G_N,
    r14_s15_P_N,
    r14_s15_A_N,
    r14_s15_B_N,
    r14_s16_G_N,
    r14_s16_P_N,
    r14_s16_A_N,
    r14_s16_B_N,
    r14_s17_G_N,
    r14_s17_P_N,
    r14_s17_A_N,
    r14_s17_B_N,
    r15_s00_Y,
    r15_s00_A,
    r15_s01_G_N,
    r15_s01_P_N,
    r15_s01_A_N,
    r15_s01_B_N,
    r15_s02_G_N,
    r15_s02_P_N,
    r15_s02_A_N,
    r15_s02_B_N,
    r15_s03_Y,
    r15_s03_A,
    r15_s03_B,
    r15_s04_G_N,
    r15_s04_P_N,
    r15_s04_A_N,
    r15_s04_B_N,
    r15_s05_A,
    r15_s05_B,
    r15_s05_X,
    r15_s06_G_N,
    r15_s06_P_N,
    r15_s06_A_N,
    r15_s06_B_N,
    r15_s07_Y,
    r15_s07_A,
    r15_s08_G_N,
    r15_s08_P_N,
    r15_s08_A_N,
    r15_s08_B_N,
    r15_s09_G_N,
    r15_s09_P_N,
    r15_s09_A_N,
    r15_s09_B_N,
    r15_s10_Y,
    r15_s10_A,
    r15_s10_B,
    r15_s11_G_N,
    r15_s11_P_N,
    r15_s11_A_N,
    r15_s11_B_N,
    r15_s12_A,
    r15_s12_B,
    r15_s12_X,
    r15_s13_G_N,
    r15_s13_P_N,
    r15_s13_A_N,
    r15_s13_B_N,
    r15_s14_Y,
    r15_s14_A,
    r15_s15_G_N,
    r15_s15_P_N,
    r15_s15_A_N,
    r15_s15_B_N,
    r15_s16_G_N,
    r15_s16_P_N,
    r15_s16_A_N,
    r15_s16_B_N,
    r15_s17_G_N,
    r15_s17_P_N,
    r15_s17_A_N,
    r15_s17_B_N,
    r18_s00_Y,
    r18_s00_A,
    r18_s01_GG_N,
    r18_s01_GP_N,
    r18_s01_G_N,
    r18_s01_P_N,
    r18_s01_GPREV_N,
    r18_s01_PPREV_N,
    r18_s02_GG_N,
    r18_s02_GP_N,
    r18_s02_G_N,
    r18_s02_P_N,
    r18_s02_GPREV_N,
    r18_s02_PPREV_N,
    r18_s03_Y,
    r18_s03_A,
    r18_s03_B,
    r18_s04_GG_N,
    r18_s04_GP_N,
    r18_s04_G_N,
    r18_s04_P_N,
    r18_s04_GPREV_N,
    r18_s04_PPREV_N,
    r18_s05_A,
    r18_s05_B,
    r18_s05_X,
    r18_s06_GG_N,
    r18_s06_GP_N,
    r18_s06_G_N,
    r18_s06_P_N,
    r18_s06_GPREV_N,
    r18_s06_PPREV_N,
    r18_s07_Y,
    r18_s07_A,
    r18_s08_GG_N,
    r18_s08_GP_N,
    r18_s08_G_N,
    r18_s08_P_N,
    r18_s08_GPREV_N,
    r18_s08_PPREV_N,
    r18_s09_GG_N,
    r18_s09_GP_N,
    r18_s09_G_N,
    r18_s09_P_N,
    r18_s09_GPREV_N,
    r18_s09_PPREV_N,
    r18_s10_Y,
    r18_s10_A,
    r18_s10_B,
    r18_s11_GG_N,
    r18_s11_GP_N,
    r18_s11_G_N,
    r18_s11_P_N,
    r18_s11_GPREV_N,
    r18_s11_PPREV_N,
    r18_s12_A,
    r18_s12_B,
    r18_s12_X,
    r18_s13_GG_N,
    r18_s13_GP_N,
    r18_s13_G_N,
    r18_s13_P_N,
    r18_s13_GPREV_N,
    r18_s13_PPREV_N,
    r18_s14_Y,
    r18_s14_A,
    r18_s15_GG_N,
    r18_s15_GP_N,
    r18_s15_G_N,
    r18_s15_P_N,
    r18_s15_GPREV_N,
    r18_s15_PPREV_N,
    r18_s16_GG_N,
    r18_s16_GP_N,
    r18_s16_G_N,
    r18_s16_P_N,
    r18_s16_GPREV_N,
    r18_s16_PPREV_N,
    r18_s17_GG_N,
    r18_s17_GP_N,
    r18_s17_G_N,
    r18_s17_P_N,
    r18_s17_GPREV_N,
    r18_s17_PPREV_N,
    r19_s00_Y,
    r19_s00_A,
    r19_s01_GG_N,
    r19_s01_GP_N,
    r19_s01_G_N,
    r19_s01_P_N,
    r19_s01_GPREV_N,
    r19_s01_PPREV_N,
    r19_s02_GG_N,
    r19_s02_GP_N,
    r19_s02_G_N,
    r19_s02_P_N,
    r19_s02_GPREV_N,
    r19_s02_PPREV_N,
    r19_s03_Y,
    r19_s03_A,
    r19_s03_B,
    r19_s04_GG_N,
    r19_s04_GP_N,
    r19_s04_G_N,
    r19_s04_P_N,
    r19_s04_GPREV_N,
    r19_s04_PPREV_N,
    r19_s05_A,
    r19_s05_B,
    r19_s05_X,
    r19_s06_GG_N,
    r19_s06_GP_N,
    r19_s06_G_N,
    r19_s06_P_N,
    r19_s06_GPREV_N,
    r19_s06_PPREV_N,
    r19_s07_Y,
    r19_s07_A,
    r19_s08_GG_N,
    r19_s08_GP_N,
    r19_s08_G_N,
    r19_s08_P_N,
    r19_s08_GPREV_N,
    r19_s08_PPREV_N,
    r19_s09_GG_N,
    r19_s09_GP_N,
    r19_s09_G_N,
    r19_s09_P_N,
    r19_s09_GPREV_N,
    r19_s09_PPREV_N,
    r19_s10_Y,
    r19_s10_A,
    r19_s10_B,
    r19_s11_GG_N,
    r19_s11_GP_N,
    r19_s11_G_N,
    r19_s11_P_N,
    r19_s11_GPREV_N,
    r19_s11_PPREV_N,
    r19_s12_A,
    r19_s12_B,
    r19_s12_X,
    r19_s13_GG_N,
    r19_s13_GP_N,
    r19_s13_G_N,
    r19_s13_P_N,
    r19_s13_GPREV_N,
    r19_s13_PPREV_N,
    r19_s14_Y,
    r19_s14_A,
    r19_s15_GG_N,
    r19_s15_GP_N,
    r19_s15_G_N,
    r19_s15_P_N,
    r19_s15_GPREV_N,
    r19_s15_PPREV_N,
    r19_s16_GG_N,
    r19_s16_GP_N,
    r19_s16_G_N,
    r19_s16_P_N,
    r19_s16_GPREV_N,
    r19_s16_PPREV_N,
    r19_s17_GG_N,
    r19_s17_GP_N,
    r19_s17_G_N,
    r19_s17_P_N,
    r19_s17_GPREV_N,
    r19_s17_PPREV_N,
    r22_s00_Y,
    r22_s00_A,
    r22_s01_GG_N,
    r22_s01_GP_N,
    r22_s01_G_N,
    r22_s01_P_N,
    r22_s01_GPREV_N,
    r22_s01_PPREV_N,
    r22_s02_GG_N,
    r22_s02_GP_N,
    r22_s02_G_N,
    r22_s02_P_N,
    r22_s02_GPREV_N,
    r22_s02_PPREV_N,
    r22_s03_Y,
    r22_s03_A,
    r22_s03_B,
    r22_s04_GG_N,
    r22_s04_GP_N,
    r22_s04_G_N,
    r22_s04_P_N,
    r22_s04_GPREV_N,
    r22_s04_PPREV_N,
    r22_s05_A,
    r22_s05_B,
    r22_s05_X,
    r22_s06_GG_N,
    r22_s06_GP_N,
    r22_s06_G_N,
    r22_s06_P_N,
    r22_s06_GPREV_N,
    r22_s06_PPREV_N,
    r22_s07_Y,
    r22_s07_A,
    r22_s08_GG_N,
    r22_s08_GP_N,
    r22_s08_G_N,
    r22_s08_P_N,
    r22_s08_GPREV_N,
    r22_s08_PPREV_N,
    r22_s09_GG_N,
    r22_s09_GP_N,
    r22_s09_G_N,
    r22_s09_P_N,
    r22_s09_GPREV_N,
    r22_s09_PPREV_N,
    r22_s10_Y,
    r22_s10_A,
    r22_s10_B,
    r22_s11_GG_N,
    r22_s11_GP_N,
    r22_s11_G_N,
    r22_s11_P_N,
    r22_s11_GPREV_N,
    r22_s11_PPREV_N,
    r22_s12_A,
    r22_s12_B,
    r22_s12_X,
    r22_s13_GG_N,
    r22_s13_GP_N,
    r22_s13_G_N,
    r22_s13_P_N,
    r22_s13_GPREV_N,
    r22_s13_PPREV_N,
    r22_s14_Y,
    r22_s14_A,
    r22_s15_GG_N,
    r22_s15_GP_N,
    r22_s15_G_N,
    r22_s15_P_N,
    r22_s15_GPREV_N,
    r22_s15_PPREV_N,
    r22_s16_GG_N,
    r22_s16_GP_N,
    r22_s16_G_N,
    r22_s16_P_N,
    r22_s16_GPREV_N,
    r22_s16_PPREV_N,
    r22_s17_GG_N,
    r22_s17_GP_N,
    r22_s17_G_N,
    r22_s17_P_N,
    r22_s17_GPREV_N,
    r22_s17_PPREV_N,
    r23_s00_Y,
    r23_s00_A,
    r23_s01_GG_N,
    r23_s01_GP_N,
    r23_s01_G_N,
    r23_s01_P_N,
    r23_s01_GPREV_N,
    r23_s01_PPREV_N,
    r23_s02_GG_N,
    r23_s02_GP_N,
    r23_s02_G_N,
    r23_s02_P_N,
    r23_s02_GPREV_N,
    r23_s02_PPREV_N,
    r23_s03_Y,
    r23_s03_A,
    r23_s03_B,
    r23_s04_GG_N,
    r23_s04_GP_N,
    r23_s04_G_N,
    r23_s04_P_N,
    r23_s04_GPREV_N,
    r23_s04_PPREV_N,
    r23_s05_A,
    r23_s05_B,
    r23_s05_X,
    r23_s06_GG_N,
    r23_s06_GP_N,
    r23_s06_G_N,
    r23_s06_P_N,
    r23_s06_GPREV_N,
    r23_s06_PPREV_N,
    r23_s07_Y,
    r23_s07_A,
    r23_s08_GG_N,
    r23_s08_GP_N,
    r23_s08_G_N,
    r23_s08_P_N,
    r23_s08_GPREV_N,
    r23_s08_PPREV_N,
    r23_s09_GG_N,
    r23_s09_GP_N,
    r23_s09_G_N,
    r23_s09_P_N,
    r23_s09_GPREV_N,
    r23_s09_PPREV_N,
    r23_s10_Y,
    r23_s10_A,
    r23_s10_B,
    r23_s11_GG_N,
    r23_s11_GP_N,
    r23_s11_G_N,
    r23_s11_P_N,
    r23_s11_GPREV_N,
    r23_s11_PPREV_N,
    r23_s12_A,
    r23_s12_B,
    r23_s12_X,
    r23_s13_GG_N,
    r23_s13_GP_N,
    r23_s13_G_N,
    r23_s13_P_N,
    r23_s13_GPREV_N,
    r23_s13_PPREV_N,
    r23_s14_Y,
    r23_s14_A,
    r23_s15_GG_N,
    r23_s15_GP_N,
    r23_s15_G_N,
    r23_s15_P_N,
    r23_s15_GPREV_N,
    r23_s15_PPREV_N,
    r23_s16_GG_N,
    r23_s16_GP_N,
    r23_s16_G_N,
    r23_s16_P_N,
    r23_s16_GPREV_N,
    r23_s16_PPREV_N,
    r23_s17_GG_N,
    r23_s17_GP_N,
    r23_s17_G_N,
    r23_s17_P_N,
    r23_s17_GPREV_N,
    r23_s17_PPREV_N
);
    output r14_s00_Y;
    input  r14_s00_A;
    output r14_s01_G_N;
    output r14_s01_P_N;
    input  r14_s01_A_N;
    input  r14_s01_B_N;
    output r14_s02_G_N;
    output r14_s02_P_N;
    input  r14_s02_A_N;
    input  r14_s02_B_N;
    output r14_s03_Y;
    input  r14_s03_A;
    input  r14_s03_B;
    output r14_s04_G_N;
    output r14_s04_P_N;
    input  r14_s04_A_N;
    input  r14_s04_B_N;
    input  r14_s05_A;
    input  r14_s05_B;
    output r14_s05_X;
    output r14_s06_G_N;
    output r14_s06_P_N;
    input  r14_s06_A_N;
    input  r14_s06_B_N;
    output r14_s07_Y;
    input  r14_s07_A;
    output r14_s08_G_N;
    output r14_s08_P_N;
    input  r14_s08_A_N;
    input  r14_s08_B_N;
    output r14_s09_G_N;
    output r14_s09_P_N;
    input  r14_s09_A_N;
    input  r14_s09_B_N;
    output r14_s10_Y;
    input  r14_s10_A;
    input  r14_s10_B;
    output r14_s11_G_N;
    output r14_s11_P_N;
    input  r14_s11_A_N;
    input  r14_s11_B_N;
    input  r14_s12_A;
    input  r14_s12_B;
    output r14_s12_X;
    output r14_s13_G_N;
    output r14_s13_P_N;
    input  r14_s13_A_N;
    input  r14_s13_B_N;
    output r14_s14_Y;
    input  r14_s14_A;
    output r14_s15_G_N;
    output r14_s15_P_N;
    input  r14_s15_A_N;
    input  r14_s15_B_N;
    output r14_s16_G_N;
    output r14_s16_P_N;
    input  r14_s16_A_N;
    input  r14_s16_B_N;
    output r14_s17_G_N;
    output r14_s17_P_N;
    input  r14_s17_A_N;
    input  r14_s17_B_N;
    output r15_s00_Y;
    input  r15_s00_A;
    output r15_s01_G_N;
    output r15_s01_P_N;
    input  r15_s01_A_N;
    input  r15_s01_B_N;
    output r15_s02_G_N;
    output r15_s02_P_N;
    input  r15_s02_A_N;
    input  r15_s02_B_N;
    output r15_s03_Y;
    input  r15_s03_A;
    input  r15_s03_B;
    output r15_s04_G_N;
    output r15_s04_P_N;
    input  r15_s04_A_N;
    input  r15_s04_B_N;
    input  r15_s05_A;
    input  r15_s05_B;
    output r15_s05_X;
    output r15_s06_G_N;
    output r15_s06_P_N;
    input  r15_s06_A_N;
    input  r15_s06_B_N;
    output r15_s07_Y;
    input  r15_s07_A;
    output r15_s08_G_N;
    output r15_s08_P_N;
    input  r15_s08_A_N;
    input  r15_s08_B_N;
    output r15_s09_G_N;
    output r15_s09_P_N;
    input  r15_s09_A_N;
    input  r15_s09_B_N;
    output r15_s10_Y;
    input  r15_s10_A;
    input  r15_s10_B;
    output r15_s11_G_N;
    output r15_s11_P_N;
    input  r15_s11_A_N;
    input  r15_s11_B_N;
    input  r15_s12_A;
    input  r15_s12_B;
    output r15_s12_X;
    output r15_s13_G_N;
    output r15_s13_P_N;
    input  r15_s13_A_N;
    input  r15_s13_B_N;
    output r15_s14_Y;
    input  r15_s14_A;
    output r15_s15_G_N;
    output r15_s15_P_N;
    input  r15_s15_A_N;
    input  r15_s15_B_N;
    output r15_s16_G_N;
    output r15_s16_P_N;
    input  r15_s16_A_N;
    input  r15_s16_B_N;
    output r15_s17_G_N;
    output r15_s17_P_N;
    input  r15_s17_A_N;
    input  r15_s17_B_N;
    output r18_s00_Y;
    input  r18_s00_A;
    output r18_s01_GG_N;
    output r18_s01_GP_N;
    input  r18_s01_G_N;
    input  r18_s01_P_N;
    input  r18_s01_GPREV_N;
    input  r18_s01_PPREV_N;
    output r18_s02_GG_N;
    output r18_s02_GP_N;
    input  r18_s02_G_N;
    input  r18_s02_P_N;
    input  r18_s02_GPREV_N;
    input  r18_s02_PPREV_N;
    output r18_s03_Y;
    input  r18_s03_A;
    input  r18_s03_B;
    output r18_s04_GG_N;
    output r18_s04_GP_N;
    input  r18_s04_G_N;
    input  r18_s04_P_N;
    input  r18_s04_GPREV_N;
    input  r18_s04_PPREV_N;
    input  r18_s05_A;
    input  r18_s05_B;
    output r18_s05_X;
    output r18_s06_GG_N;
    output r18_s06_GP_N;
    input  r18_s06_G_N;
    input  r18_s06_P_N;
    input  r18_s06_GPREV_N;
    input  r18_s06_PPREV_N;
    output r18_s07_Y;
    input  r18_s07_A;
    output r18_s08_GG_N;
    output r18_s08_GP_N;
    input  r18_s08_G_N;
    input  r18_s08_P_N;
    input  r18_s08_GPREV_N;
    input  r18_s08_PPREV_N;
    output r18_s09_GG_N;
    output r18_s09_GP_N;
    input  r18_s09_G_N;
    input  r18_s09_P_N;
    input  r18_s09_GPREV_N;
    input  r18_s09_PPREV_N;
    output r18_s10_Y;
    input  r18_s10_A;
    input  r18_s10_B;
    output r18_s11_GG_N;
    output r18_s11_GP_N;
    input  r18_s11_G_N;
    input  r18_s11_P_N;
    input  r18_s11_GPREV_N;
    input  r18_s11_PPREV_N;
    input  r18_s12_A;
    input  r18_s12_B;
    output r18_s12_X;
    output r18_s13_GG_N;
    output r18_s13_GP_N;
    input  r18_s13_G_N;
    input  r18_s13_P_N;
    input  r18_s13_GPREV_N;
    input  r18_s13_PPREV_N;
    output r18_s14_Y;
    input  r18_s14_A;
    output r18_s15_GG_N;
    output r18_s15_GP_N;
    input  r18_s15_G_N;
    input  r18_s15_P_N;
    input  r18_s15_GPREV_N;
    input  r18_s15_PPREV_N;
    output r18_s16_GG_N;
    output r18_s16_GP_N;
    input  r18_s16_G_N;
    input  r18_s16_P_N;
    input  r18_s16_GPREV_N;
    input  r18_s16_PPREV_N;
    output r18_s17_GG_N;
    output r18_s17_GP_N;
    input  r18_s17_G_N;
    input  r18_s17_P_N;
    input  r18_s17_GPREV_N;
    input  r18_s17_PPREV_N;
    output r19_s00_Y;
    input  r19_s00_A;
    output r19_s01_GG_N;
    output r19_s01_GP_N;
    input  r19_s01_G_N;
    input  r19_s01_P_N;
    input  r19_s01_GPREV_N;
    input  r19_s01_PPREV_N;
    output r19_s02_GG_N;
    output r19_s02_GP_N;
    input  r19_s02_G_N;
    input  r19_s02_P_N;
    input  r19_s02_GPREV_N;
    input  r19_s02_PPREV_N;
    output r19_s03_Y;
    input  r19_s03_A;
    input  r19_s03_B;
    output r19_s04_GG_N;
    output r19_s04_GP_N;
    input  r19_s04_G_N;
    input  r19_s04_P_N;
    input  r19_s04_GPREV_N;
    input  r19_s04_PPREV_N;
    input  r19_s05_A;
    input  r19_s05_B;
    output r19_s05_X;
    output r19_s06_GG_N;
    output r19_s06_GP_N;
    input  r19_s06_G_N;
    input  r19_s06_P_N;
    input  r19_s06_GPREV_N;
    input  r19_s06_PPREV_N;
    output r19_s07_Y;
    input  r19_s07_A;
    output r19_s08_GG_N;
    output r19_s08_GP_N;
    input  r19_s08_G_N;
    input  r19_s08_P_N;
    input  r19_s08_GPREV_N;
    input  r19_s08_PPREV_N;
    output r19_s09_GG_N;
    output r19_s09_GP_N;
    input  r19_s09_G_N;
    input  r19_s09_P_N;
    input  r19_s09_GPREV_N;
    input  r19_s09_PPREV_N;
    output r19_s10_Y;
    input  r19_s10_A;
    input  r19_s10_B;
    output r19_s11_GG_N;
    output r19_s11_GP_N;
    input  r19_s11_G_N;
    input  r19_s11_P_N;
    input  r19_s11_GPREV_N;
    input  r19_s11_PPREV_N;
    input  r19_s12_A;
    input  r19_s12_B;
    output r19_s12_X;
    output r19_s13_GG_N;
    output r19_s13_GP_N;
    input  r19_s13_G_N;
    input  r19_s13_P_N;
    input  r19_s13_GPREV_N;
    input  r19_s13_PPREV_N;
    output r19_s14_Y;
    input  r19_s14_A;
    output r19_s15_GG_N;
    output r19_s15_GP_N;
    input  r19_s15_G_N;
    input  r19_s15_P_N;
    input  r19_s15_GPREV_N;
    input  r19_s15_PPREV_N;
    output r19_s16_GG_N;
    output r19_s16_GP_N;
    input  r19_s16_G_N;
    input  r19_s16_P_N;
    input  r19_s16_GPREV_N;
    input  r19_s16_PPREV_N;
    output r19_s17_GG_N;
    output r19_s17_GP_N;
    input  r19_s17_G_N;
    input  r19_s17_P_N;
    input  r19_s17_GPREV_N;
    input  r19_s17_PPREV_N;
    output r22_s00_Y;
    input  r22_s00_A;
    output r22_s01_GG_N;
    output r22_s01_GP_N;
    input  r22_s01_G_N;
    input  r22_s01_P_N;
    input  r22_s01_GPREV_N;
    input  r22_s01_PPREV_N;
    output r22_s02_GG_N;
    output r22_s02_GP_N;
    input  r22_s02_G_N;
    input  r22_s02_P_N;
    input  r22_s02_GPREV_N;
    input  r22_s02_PPREV_N;
    output r22_s03_Y;
    input  r22_s03_A;
    input  r22_s03_B;
    output r22_s04_GG_N;
    output r22_s04_GP_N;
    input  r22_s04_G_N;
    input  r22_s04_P_N;
    input  r22_s04_GPREV_N;
    input  r22_s04_PPREV_N;
    input  r22_s05_A;
    input  r22_s05_B;
    output r22_s05_X;
    output r22_s06_GG_N;
    output r22_s06_GP_N;
    input  r22_s06_G_N;
    input  r22_s06_P_N;
    input  r22_s06_GPREV_N;
    input  r22_s06_PPREV_N;
    output r22_s07_Y;
    input  r22_s07_A;
    output r22_s08_GG_N;
    output r22_s08_GP_N;
    input  r22_s08_G_N;
    input  r22_s08_P_N;
    input  r22_s08_GPREV_N;
    input  r22_s08_PPREV_N;
    output r22_s09_GG_N;
    output r22_s09_GP_N;
    input  r22_s09_G_N;
    input  r22_s09_P_N;
    input  r22_s09_GPREV_N;
    input  r22_s09_PPREV_N;
    output r22_s10_Y;
    input  r22_s10_A;
    input  r22_s10_B;
    output r22_s11_GG_N;
    output r22_s11_GP_N;
    input  r22_s11_G_N;
    input  r22_s11_P_N;
    input  r22_s11_GPREV_N;
    input  r22_s11_PPREV_N;
    input  r22_s12_A;
    input  r22_s12_B;
    output r22_s12_X;
    output r22_s13_GG_N;
    output r22_s13_GP_N;
    input  r22_s13_G_N;
    input  r22_s13_P_N;
    input  r22_s13_GPREV_N;
    input  r22_s13_PPREV_N;
    output r22_s14_Y;
    input  r22_s14_A;
    output r22_s15_GG_N;
    output r22_s15_GP_N;
    input  r22_s15_G_N;
    input  r22_s15_P_N;
    input  r22_s15_GPREV_N;
    input  r22_s15_PPREV_N;
    output r22_s16_GG_N;
    output r22_s16_GP_N;
    input  r22_s16_G_N;
    input  r22_s16_P_N;
    input  r22_s16_GPREV_N;
    input  r22_s16_PPREV_N;
    output r22_s17_GG_N;
    output r22_s17_GP_N;
    input  r22_s17_G_N;
    input  r22_s17_P_N;
    input  r22_s17_GPREV_N;
    input  r22_s17_PPREV_N;
    output r23_s00_Y;
    input  r23_s00_A;
    output r23_s01_GG_N;
    output r23_s01_GP_N;
    input  r23_s01_G_N;
    input  r23_s01_P_N;
    input  r23_s01_GPREV_N;
    input  r23_s01_PPREV_N;
    output r23_s02_GG_N;
    output r23_s02_GP_N;
    input  r23_s02_G_N;
    input  r23_s02_P_N;
    input  r23_s02_GPREV_N;
    input  r23_s02_PPREV_N;
    output r23_s03_Y;
    input  r23_s03_A;
    input  r23_s03_B;
    output r23_s04_GG_N;
    output r23_s04_GP_N;
    input  r23_s04_G_N;
    input  r23_s04_P_N;
    input  r23_s04_GPREV_N;
    input  r23_s04_PPREV_N;
    input  r23_s05_A;
    input  r23_s05_B;
    output r23_s05_X;
    output r23_s06_GG_N;
    output r23_s06_GP_N;
    input  r23_s06_G_N;
    input  r23_s06_P_N;
    input  r23_s06_GPREV_N;
    input  r23_s06_PPREV_N;
    output r23_s07_Y;
    input  r23_s07_A;
    output r23_s08_GG_N;
    output r23_s08_GP_N;
    input  r23_s08_G_N;
    input  r23_s08_P_N;
    input  r23_s08_GPREV_N;
    input  r23_s08_PPREV_N;
    output r23_s09_GG_N;
    output r23_s09_GP_N;
    input  r23_s09_G_N;
    input  r23_s09_P_N;
    input  r23_s09_GPREV_N;
    input  r23_s09_PPREV_N;
    output r23_s10_Y;
    input  r23_s10_A;
    input  r23_s10_B;
    output r23_s11_GG_N;
    output r23_s11_GP_N;
    input  r23_s11_G_N;
    input  r23_s11_P_N;
    input  r23_s11_GPREV_N;
    input  r23_s11_PPREV_N;
    input  r23_s12_A;
    input  r23_s12_B;
    output r23_s12_X;
    output r23_s13_GG_N;
    output r23_s13_GP_N;
    input  r23_s13_G_N;
    input  r23_s13_P_N;
    input  r23_s13_GPREV_N;
    input  r23_s13_PPREV_N;
    output r23_s14_Y;
    input  r23_s14_A;
    output r23_s15_GG_N;
    output r23_s15_GP_N;
    input  r23_s15_G_N;
    input  r23_s15_P_N;
    input  r23_s15_GPREV_N;
    input  r23_s15_PPREV_N;
    output r23_s16_GG_N;
    output r23_s16_GP_N;
    input  r23_s16_G_N;
    input  r23_s16_P_N;
    input  r23_s16_GPREV_N;
    input  r23_s16_PPREV_N;
    output r23_s17_GG_N;
    output r23_s17_GP_N;
    input  r23_s17_G_N;
    input  r23_s17_P_N;
    input  r23_s17_GPREV_N;
    input  r23_s17_PPREV_N;

    sg13g2_inv_1 r14_s00 (.Y(r14_s00_Y), .A(r14_s00_A));
    ogsp_pg_1 r14_s01 (.G_N(r14_s01_G_N), .P_N(r14_s01_P_N), .A_N(r14_s01_A_N), .B_N(r14_s01_B_N));
    ogsp_pg_1 r14_s02 (.G_N(r14_s02_G_N), .P_N(r14_s02_P_N), .A_N(r14_s02_A_N), .B_N(r14_s02_B_N));
    sg13g2_nand2_1 r14_s03 (.Y(r14_s03_Y), .A(r14_s03_A), .B(r14_s03_B));
    ogsp_pg_1 r14_s04 (.G_N(r14_s04_G_N), .P_N(r14_s04_P_N), .A_N(r14_s04_A_N), .B_N(r14_s04_B_N));
    sg13g2_and2_1 r14_s05 (.A(r14_s05_A), .B(r14_s05_B), .X(r14_s05_X));
    ogsp_pg_1 r14_s06 (.G_N(r14_s06_G_N), .P_N(r14_s06_P_N), .A_N(r14_s06_A_N), .B_N(r14_s06_B_N));
    sg13g2_inv_1 r14_s07 (.Y(r14_s07_Y), .A(r14_s07_A));
    ogsp_pg_1 r14_s08 (.G_N(r14_s08_G_N), .P_N(r14_s08_P_N), .A_N(r14_s08_A_N), .B_N(r14_s08_B_N));
    ogsp_pg_1 r14_s09 (.G_N(r14_s09_G_N), .P_N(r14_s09_P_N), .A_N(r14_s09_A_N), .B_N(r14_s09_B_N));
    sg13g2_nand2_1 r14_s10 (.Y(r14_s10_Y), .A(r14_s10_A), .B(r14_s10_B));
    ogsp_pg_1 r14_s11 (.G_N(r14_s11_G_N), .P_N(r14_s11_P_N), .A_N(r14_s11_A_N), .B_N(r14_s11_B_N));
    sg13g2_and2_1 r14_s12 (.A(r14_s12_A), .B(r14_s12_B), .X(r14_s12_X));
    ogsp_pg_1 r14_s13 (.G_N(r14_s13_G_N), .P_N(r14_s13_P_N), .A_N(r14_s13_A_N), .B_N(r14_s13_B_N));
    sg13g2_inv_1 r14_s14 (.Y(r14_s14_Y), .A(r14_s14_A));
    ogsp_pg_1 r14_s15 (.G_N(r14_s15_G_N), .P_N(r14_s15_P_N), .A_N(r14_s15_A_N), .B_N(r14_s15_B_N));
    ogsp_pg_1 r14_s16 (.G_N(r14_s16_G_N), .P_N(r14_s16_P_N), .A_N(r14_s16_A_N), .B_N(r14_s16_B_N));
    ogsp_pg_1 r14_s17 (.G_N(r14_s17_G_N), .P_N(r14_s17_P_N), .A_N(r14_s17_A_N), .B_N(r14_s17_B_N));
    sg13g2_inv_1 r15_s00 (.Y(r15_s00_Y), .A(r15_s00_A));
    ogsp_pg_1 r15_s01 (.G_N(r15_s01_G_N), .P_N(r15_s01_P_N), .A_N(r15_s01_A_N), .B_N(r15_s01_B_N));
    ogsp_pg_1 r15_s02 (.G_N(r15_s02_G_N), .P_N(r15_s02_P_N), .A_N(r15_s02_A_N), .B_N(r15_s02_B_N));
    sg13g2_nand2_1 r15_s03 (.Y(r15_s03_Y), .A(r15_s03_A), .B(r15_s03_B));
    ogsp_pg_1 r15_s04 (.G_N(r15_s04_G_N), .P_N(r15_s04_P_N), .A_N(r15_s04_A_N), .B_N(r15_s04_B_N));
    sg13g2_and2_1 r15_s05 (.A(r15_s05_A), .B(r15_s05_B), .X(r15_s05_X));
    ogsp_pg_1 r15_s06 (.G_N(r15_s06_G_N), .P_N(r15_s06_P_N), .A_N(r15_s06_A_N), .B_N(r15_s06_B_N));
    sg13g2_inv_1 r15_s07 (.Y(r15_s07_Y), .A(r15_s07_A));
    ogsp_pg_1 r15_s08 (.G_N(r15_s08_G_N), .P_N(r15_s08_P_N), .A_N(r15_s08_A_N), .B_N(r15_s08_B_N));
    ogsp_pg_1 r15_s09 (.G_N(r15_s09_G_N), .P_N(r15_s09_P_N), .A_N(r15_s09_A_N), .B_N(r15_s09_B_N));
    sg13g2_nand2_1 r15_s10 (.Y(r15_s10_Y), .A(r15_s10_A), .B(r15_s10_B));
    ogsp_pg_1 r15_s11 (.G_N(r15_s11_G_N), .P_N(r15_s11_P_N), .A_N(r15_s11_A_N), .B_N(r15_s11_B_N));
    sg13g2_and2_1 r15_s12 (.A(r15_s12_A), .B(r15_s12_B), .X(r15_s12_X));
    ogsp_pg_1 r15_s13 (.G_N(r15_s13_G_N), .P_N(r15_s13_P_N), .A_N(r15_s13_A_N), .B_N(r15_s13_B_N));
    sg13g2_inv_1 r15_s14 (.Y(r15_s14_Y), .A(r15_s14_A));
    ogsp_pg_1 r15_s15 (.G_N(r15_s15_G_N), .P_N(r15_s15_P_N), .A_N(r15_s15_A_N), .B_N(r15_s15_B_N));
    ogsp_pg_1 r15_s16 (.G_N(r15_s16_G_N), .P_N(r15_s16_P_N), .A_N(r15_s16_A_N), .B_N(r15_s16_B_N));
    ogsp_pg_1 r15_s17 (.G_N(r15_s17_G_N), .P_N(r15_s17_P_N), .A_N(r15_s17_A_N), .B_N(r15_s17_B_N));
    sg13g2_inv_1 r18_s00 (.Y(r18_s00_Y), .A(r18_s00_A));
    ogsp_cm2_1 r18_s01 (.GG_N(r18_s01_GG_N), .GP_N(r18_s01_GP_N), .G_N(r18_s01_G_N), .P_N(r18_s01_P_N), .GPREV_N(r18_s01_GPREV_N), .PPREV_N(r18_s01_PPREV_N));
    ogsp_cm2_1 r18_s02 (.GG_N(r18_s02_GG_N), .GP_N(r18_s02_GP_N), .G_N(r18_s02_G_N), .P_N(r18_s02_P_N), .GPREV_N(r18_s02_GPREV_N), .PPREV_N(r18_s02_PPREV_N));
    sg13g2_nand2_1 r18_s03 (.Y(r18_s03_Y), .A(r18_s03_A), .B(r18_s03_B));
    ogsp_cm2_1 r18_s04 (.GG_N(r18_s04_GG_N), .GP_N(r18_s04_GP_N), .G_N(r18_s04_G_N), .P_N(r18_s04_P_N), .GPREV_N(r18_s04_GPREV_N), .PPREV_N(r18_s04_PPREV_N));
    sg13g2_and2_1 r18_s05 (.A(r18_s05_A), .B(r18_s05_B), .X(r18_s05_X));
    ogsp_cm2_1 r18_s06 (.GG_N(r18_s06_GG_N), .GP_N(r18_s06_GP_N), .G_N(r18_s06_G_N), .P_N(r18_s06_P_N), .GPREV_N(r18_s06_GPREV_N), .PPREV_N(r18_s06_PPREV_N));
    sg13g2_inv_1 r18_s07 (.Y(r18_s07_Y), .A(r18_s07_A));
    ogsp_cm2_1 r18_s08 (.GG_N(r18_s08_GG_N), .GP_N(r18_s08_GP_N), .G_N(r18_s08_G_N), .P_N(r18_s08_P_N), .GPREV_N(r18_s08_GPREV_N), .PPREV_N(r18_s08_PPREV_N));
    ogsp_cm2_1 r18_s09 (.GG_N(r18_s09_GG_N), .GP_N(r18_s09_GP_N), .G_N(r18_s09_G_N), .P_N(r18_s09_P_N), .GPREV_N(r18_s09_GPREV_N), .PPREV_N(r18_s09_PPREV_N));
    sg13g2_nand2_1 r18_s10 (.Y(r18_s10_Y), .A(r18_s10_A), .B(r18_s10_B));
    ogsp_cm2_1 r18_s11 (.GG_N(r18_s11_GG_N), .GP_N(r18_s11_GP_N), .G_N(r18_s11_G_N), .P_N(r18_s11_P_N), .GPREV_N(r18_s11_GPREV_N), .PPREV_N(r18_s11_PPREV_N));
    sg13g2_and2_1 r18_s12 (.A(r18_s12_A), .B(r18_s12_B), .X(r18_s12_X));
    ogsp_cm2_1 r18_s13 (.GG_N(r18_s13_GG_N), .GP_N(r18_s13_GP_N), .G_N(r18_s13_G_N), .P_N(r18_s13_P_N), .GPREV_N(r18_s13_GPREV_N), .PPREV_N(r18_s13_PPREV_N));
    sg13g2_inv_1 r18_s14 (.Y(r18_s14_Y), .A(r18_s14_A));
    ogsp_cm2_1 r18_s15 (.GG_N(r18_s15_GG_N), .GP_N(r18_s15_GP_N), .G_N(r18_s15_G_N), .P_N(r18_s15_P_N), .GPREV_N(r18_s15_GPREV_N), .PPREV_N(r18_s15_PPREV_N));
    ogsp_cm2_1 r18_s16 (.GG_N(r18_s16_GG_N), .GP_N(r18_s16_GP_N), .G_N(r18_s16_G_N), .P_N(r18_s16_P_N), .GPREV_N(r18_s16_GPREV_N), .PPREV_N(r18_s16_PPREV_N));
    ogsp_cm2_1 r18_s17 (.GG_N(r18_s17_GG_N), .GP_N(r18_s17_GP_N), .G_N(r18_s17_G_N), .P_N(r18_s17_P_N), .GPREV_N(r18_s17_GPREV_N), .PPREV_N(r18_s17_PPREV_N));
    sg13g2_inv_1 r19_s00 (.Y(r19_s00_Y), .A(r19_s00_A));
    ogsp_cm2_1 r19_s01 (.GG_N(r19_s01_GG_N), .GP_N(r19_s01_GP_N), .G_N(r19_s01_G_N), .P_N(r19_s01_P_N), .GPREV_N(r19_s01_GPREV_N), .PPREV_N(r19_s01_PPREV_N));
    ogsp_cm2_1 r19_s02 (.GG_N(r19_s02_GG_N), .GP_N(r19_s02_GP_N), .G_N(r19_s02_G_N), .P_N(r19_s02_P_N), .GPREV_N(r19_s02_GPREV_N), .PPREV_N(r19_s02_PPREV_N));
    sg13g2_nand2_1 r19_s03 (.Y(r19_s03_Y), .A(r19_s03_A), .B(r19_s03_B));
    ogsp_cm2_1 r19_s04 (.GG_N(r19_s04_GG_N), .GP_N(r19_s04_GP_N), .G_N(r19_s04_G_N), .P_N(r19_s04_P_N), .GPREV_N(r19_s04_GPREV_N), .PPREV_N(r19_s04_PPREV_N));
    sg13g2_and2_1 r19_s05 (.A(r19_s05_A), .B(r19_s05_B), .X(r19_s05_X));
    ogsp_cm2_1 r19_s06 (.GG_N(r19_s06_GG_N), .GP_N(r19_s06_GP_N), .G_N(r19_s06_G_N), .P_N(r19_s06_P_N), .GPREV_N(r19_s06_GPREV_N), .PPREV_N(r19_s06_PPREV_N));
    sg13g2_inv_1 r19_s07 (.Y(r19_s07_Y), .A(r19_s07_A));
    ogsp_cm2_1 r19_s08 (.GG_N(r19_s08_GG_N), .GP_N(r19_s08_GP_N), .G_N(r19_s08_G_N), .P_N(r19_s08_P_N), .GPREV_N(r19_s08_GPREV_N), .PPREV_N(r19_s08_PPREV_N));
    ogsp_cm2_1 r19_s09 (.GG_N(r19_s09_GG_N), .GP_N(r19_s09_GP_N), .G_N(r19_s09_G_N), .P_N(r19_s09_P_N), .GPREV_N(r19_s09_GPREV_N), .PPREV_N(r19_s09_PPREV_N));
    sg13g2_nand2_1 r19_s10 (.Y(r19_s10_Y), .A(r19_s10_A), .B(r19_s10_B));
    ogsp_cm2_1 r19_s11 (.GG_N(r19_s11_GG_N), .GP_N(r19_s11_GP_N), .G_N(r19_s11_G_N), .P_N(r19_s11_P_N), .GPREV_N(r19_s11_GPREV_N), .PPREV_N(r19_s11_PPREV_N));
    sg13g2_and2_1 r19_s12 (.A(r19_s12_A), .B(r19_s12_B), .X(r19_s12_X));
    ogsp_cm2_1 r19_s13 (.GG_N(r19_s13_GG_N), .GP_N(r19_s13_GP_N), .G_N(r19_s13_G_N), .P_N(r19_s13_P_N), .GPREV_N(r19_s13_GPREV_N), .PPREV_N(r19_s13_PPREV_N));
    sg13g2_inv_1 r19_s14 (.Y(r19_s14_Y), .A(r19_s14_A));
    ogsp_cm2_1 r19_s15 (.GG_N(r19_s15_GG_N), .GP_N(r19_s15_GP_N), .G_N(r19_s15_G_N), .P_N(r19_s15_P_N), .GPREV_N(r19_s15_GPREV_N), .PPREV_N(r19_s15_PPREV_N));
    ogsp_cm2_1 r19_s16 (.GG_N(r19_s16_GG_N), .GP_N(r19_s16_GP_N), .G_N(r19_s16_G_N), .P_N(r19_s16_P_N), .GPREV_N(r19_s16_GPREV_N), .PPREV_N(r19_s16_PPREV_N));
    ogsp_cm2_1 r19_s17 (.GG_N(r19_s17_GG_N), .GP_N(r19_s17_GP_N), .G_N(r19_s17_G_N), .P_N(r19_s17_P_N), .GPREV_N(r19_s17_GPREV_N), .PPREV_N(r19_s17_PPREV_N));
    sg13g2_inv_1 r22_s00 (.Y(r22_s00_Y), .A(r22_s00_A));
    ogsp_cm2_2 r22_s01 (.GG_N(r22_s01_GG_N), .GP_N(r22_s01_GP_N), .G_N(r22_s01_G_N), .P_N(r22_s01_P_N), .GPREV_N(r22_s01_GPREV_N), .PPREV_N(r22_s01_PPREV_N));
    ogsp_cm2_2 r22_s02 (.GG_N(r22_s02_GG_N), .GP_N(r22_s02_GP_N), .G_N(r22_s02_G_N), .P_N(r22_s02_P_N), .GPREV_N(r22_s02_GPREV_N), .PPREV_N(r22_s02_PPREV_N));
    sg13g2_nand2_1 r22_s03 (.Y(r22_s03_Y), .A(r22_s03_A), .B(r22_s03_B));
    ogsp_cm2_2 r22_s04 (.GG_N(r22_s04_GG_N), .GP_N(r22_s04_GP_N), .G_N(r22_s04_G_N), .P_N(r22_s04_P_N), .GPREV_N(r22_s04_GPREV_N), .PPREV_N(r22_s04_PPREV_N));
    sg13g2_and2_1 r22_s05 (.A(r22_s05_A), .B(r22_s05_B), .X(r22_s05_X));
    ogsp_cm2_2 r22_s06 (.GG_N(r22_s06_GG_N), .GP_N(r22_s06_GP_N), .G_N(r22_s06_G_N), .P_N(r22_s06_P_N), .GPREV_N(r22_s06_GPREV_N), .PPREV_N(r22_s06_PPREV_N));
    sg13g2_inv_1 r22_s07 (.Y(r22_s07_Y), .A(r22_s07_A));
    ogsp_cm2_2 r22_s08 (.GG_N(r22_s08_GG_N), .GP_N(r22_s08_GP_N), .G_N(r22_s08_G_N), .P_N(r22_s08_P_N), .GPREV_N(r22_s08_GPREV_N), .PPREV_N(r22_s08_PPREV_N));
    ogsp_cm2_2 r22_s09 (.GG_N(r22_s09_GG_N), .GP_N(r22_s09_GP_N), .G_N(r22_s09_G_N), .P_N(r22_s09_P_N), .GPREV_N(r22_s09_GPREV_N), .PPREV_N(r22_s09_PPREV_N));
    sg13g2_nand2_1 r22_s10 (.Y(r22_s10_Y), .A(r22_s10_A), .B(r22_s10_B));
    ogsp_cm2_2 r22_s11 (.GG_N(r22_s11_GG_N), .GP_N(r22_s11_GP_N), .G_N(r22_s11_G_N), .P_N(r22_s11_P_N), .GPREV_N(r22_s11_GPREV_N), .PPREV_N(r22_s11_PPREV_N));
    sg13g2_and2_1 r22_s12 (.A(r22_s12_A), .B(r22_s12_B), .X(r22_s12_X));
    ogsp_cm2_2 r22_s13 (.GG_N(r22_s13_GG_N), .GP_N(r22_s13_GP_N), .G_N(r22_s13_G_N), .P_N(r22_s13_P_N), .GPREV_N(r22_s13_GPREV_N), .PPREV_N(r22_s13_PPREV_N));
    sg13g2_inv_1 r22_s14 (.Y(r22_s14_Y), .A(r22_s14_A));
    ogsp_cm2_2 r22_s15 (.GG_N(r22_s15_GG_N), .GP_N(r22_s15_GP_N), .G_N(r22_s15_G_N), .P_N(r22_s15_P_N), .GPREV_N(r22_s15_GPREV_N), .PPREV_N(r22_s15_PPREV_N));
    ogsp_cm2_2 r22_s16 (.GG_N(r22_s16_GG_N), .GP_N(r22_s16_GP_N), .G_N(r22_s16_G_N), .P_N(r22_s16_P_N), .GPREV_N(r22_s16_GPREV_N), .PPREV_N(r22_s16_PPREV_N));
    ogsp_cm2_2 r22_s17 (.GG_N(r22_s17_GG_N), .GP_N(r22_s17_GP_N), .G_N(r22_s17_G_N), .P_N(r22_s17_P_N), .GPREV_N(r22_s17_GPREV_N), .PPREV_N(r22_s17_PPREV_N));
    sg13g2_inv_1 r23_s00 (.Y(r23_s00_Y), .A(r23_s00_A));
    ogsp_cm2_2 r23_s01 (.GG_N(r23_s01_GG_N), .GP_N(r23_s01_GP_N), .G_N(r23_s01_G_N), .P_N(r23_s01_P_N), .GPREV_N(r23_s01_GPREV_N), .PPREV_N(r23_s01_PPREV_N));
    ogsp_cm2_2 r23_s02 (.GG_N(r23_s02_GG_N), .GP_N(r23_s02_GP_N), .G_N(r23_s02_G_N), .P_N(r23_s02_P_N), .GPREV_N(r23_s02_GPREV_N), .PPREV_N(r23_s02_PPREV_N));
    sg13g2_nand2_1 r23_s03 (.Y(r23_s03_Y), .A(r23_s03_A), .B(r23_s03_B));
    ogsp_cm2_2 r23_s04 (.GG_N(r23_s04_GG_N), .GP_N(r23_s04_GP_N), .G_N(r23_s04_G_N), .P_N(r23_s04_P_N), .GPREV_N(r23_s04_GPREV_N), .PPREV_N(r23_s04_PPREV_N));
    sg13g2_and2_1 r23_s05 (.A(r23_s05_A), .B(r23_s05_B), .X(r23_s05_X));
    ogsp_cm2_2 r23_s06 (.GG_N(r23_s06_GG_N), .GP_N(r23_s06_GP_N), .G_N(r23_s06_G_N), .P_N(r23_s06_P_N), .GPREV_N(r23_s06_GPREV_N), .PPREV_N(r23_s06_PPREV_N));
    sg13g2_inv_1 r23_s07 (.Y(r23_s07_Y), .A(r23_s07_A));
    ogsp_cm2_2 r23_s08 (.GG_N(r23_s08_GG_N), .GP_N(r23_s08_GP_N), .G_N(r23_s08_G_N), .P_N(r23_s08_P_N), .GPREV_N(r23_s08_GPREV_N), .PPREV_N(r23_s08_PPREV_N));
    ogsp_cm2_2 r23_s09 (.GG_N(r23_s09_GG_N), .GP_N(r23_s09_GP_N), .G_N(r23_s09_G_N), .P_N(r23_s09_P_N), .GPREV_N(r23_s09_GPREV_N), .PPREV_N(r23_s09_PPREV_N));
    sg13g2_nand2_1 r23_s10 (.Y(r23_s10_Y), .A(r23_s10_A), .B(r23_s10_B));
    ogsp_cm2_2 r23_s11 (.GG_N(r23_s11_GG_N), .GP_N(r23_s11_GP_N), .G_N(r23_s11_G_N), .P_N(r23_s11_P_N), .GPREV_N(r23_s11_GPREV_N), .PPREV_N(r23_s11_PPREV_N));
    sg13g2_and2_1 r23_s12 (.A(r23_s12_A), .B(r23_s12_B), .X(r23_s12_X));
    ogsp_cm2_2 r23_s13 (.GG_N(r23_s13_GG_N), .GP_N(r23_s13_GP_N), .G_N(r23_s13_G_N), .P_N(r23_s13_P_N), .GPREV_N(r23_s13_GPREV_N), .PPREV_N(r23_s13_PPREV_N));
    sg13g2_inv_1 r23_s14 (.Y(r23_s14_Y), .A(r23_s14_A));
    ogsp_cm2_2 r23_s15 (.GG_N(r23_s15_GG_N), .GP_N(r23_s15_GP_N), .G_N(r23_s15_G_N), .P_N(r23_s15_P_N), .GPREV_N(r23_s15_GPREV_N), .PPREV_N(r23_s15_PPREV_N));
    ogsp_cm2_2 r23_s16 (.GG_N(r23_s16_GG_N), .GP_N(r23_s16_GP_N), .G_N(r23_s16_G_N), .P_N(r23_s16_P_N), .GPREV_N(r23_s16_GPREV_N), .PPREV_N(r23_s16_PPREV_N));
    ogsp_cm2_2 r23_s17 (.GG_N(r23_s17_GG_N), .GP_N(r23_s17_GP_N), .G_N(r23_s17_G_N), .P_N(r23_s17_P_N), .GPREV_N(r23_s17_GPREV_N), .PPREV_N(r23_s17_PPREV_N));

endmodule
