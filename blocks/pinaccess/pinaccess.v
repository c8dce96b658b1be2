// ------------------------------------------------------------------------------
// pinaccess.v : pin-access array, written by blocks/pinaccess/pinaccess.tcl
// ------------------------------------------------------------------------------

module pinaccess (
    r28_s00_Y,
    r28_s00_A,
    r28_s01_G_N,
    r28_s01_P_N,
    r28_s01_A_N,
    r28_s01_B_N,
    r28_s02_G_N,
    r28_s02_P_N,
    r28_s02_A_N,
    r28_s02_B_N,
    r28_s03_Y,
    r28_s03_A,
    r28_s03_B,
    r28_s04_G_N,
    r28_s04_P_N,
    r28_s04_A_N,
    r28_s04_B_N,
    r28_s05_A,
    r28_s05_B,
    r28_s05_X,
    r28_s06_G_N,
    r28_s06_P_N,
    r28_s06_A_N,
    r28_s06_B_N,
    r28_s07_Y,
    r28_s07_A,
    r28_s08_G_N,
    r28_s08_P_N,
    r28_s08_A_N,
    r28_s08_B_N,
    r28_s09_G_N,
    r28_s09_P_N,
    r28_s09_A_N,
    r28_s09_B_N,
    r28_s10_Y,
    r28_s10_A,
    r28_s10_B,
    r28_s11_G_N,
    r28_s11_P_N,
    r28_s11_A_N,
    r28_s11_B_N,
    r28_s12_A,
    r28_s12_B,
    r28_s12_X,
    r28_s13_G_N,
    r28_s13_P_N,
    r28_s13_A_N,
    r28_s13_B_N,
    r28_s14_Y,
    r28_s14_A,
    r28_s15_G_N,
    r28_s15_P_N,
    r28_s15_A_N,
    r28_s15_B_N,
    r28_s16_G_N,
    r28_s16_P_N,
    r28_s16_A_N,
    r28_s16_B_N,
    r28_s17_G_N,
    r28_s17_P_N,
    r28_s17_A_N,
    r28_s17_B_N,
    r29_s00_Y,
    r29_s00_A,
    r29_s01_G_N,
    r29_s01_P_N,
    r29_s01_A_N,
    r29_s01_B_N,
    r29_s02_G_N,
    r29_s02_P_N,
    r29_s02_A_N,
    r29_s02_B_N,
    r29_s03_Y,
    r29_s03_A,
    r29_s03_B,
    r29_s04_G_N,
    r29_s04_P_N,
    r29_s04_A_N,
    r29_s04_B_N,
    r29_s05_A,
    r29_s05_B,
    r29_s05_X,
    r29_s06_G_N,
    r29_s06_P_N,
    r29_s06_A_N,
    r29_s06_B_N,
    r29_s07_Y,
    r29_s07_A,
    r29_s08_G_N,
    r29_s08_P_N,
    r29_s08_A_N,
    r29_s08_B_N,
    r29_s09_G_N,
    r29_s09_P_N,
    r29_s09_A_N,
    r29_s09_B_N,
    r29_s10_Y,
    r29_s10_A,
    r29_s10_B,
    r29_s11_G_N,
    r29_s11_P_N,
    r29_s11_A_N,
    r29_s11_B_N,
    r29_s12_A,
    r29_s12_B,
    r29_s12_X,
    r29_s13_G_N,
    r29_s13_P_N,
    r29_s13_A_N,
    r29_s13_B_N,
    r29_s14_Y,
    r29_s14_A,
    r29_s15_G_N,
    r29_s15_P_N,
    r29_s15_A_N,
    r29_s15_B_N,
    r29_s16_G_N,
    r29_s16_P_N,
    r29_s16_A_N,
    r29_s16_B_N,
    r29_s17_G_N,
    r29_s17_P_N,
    r29_s17_A_N,
    r29_s17_B_N,
    r32_s00_Y,
    r32_s00_A,
    r32_s01_GG_N,
    r32_s01_GP_N,
    r32_s01_G_N,
    r32_s01_P_N,
    r32_s01_GPREV_N,
    r32_s01_PPREV_N,
    r32_s02_GG_N,
    r32_s02_GP_N,
    r32_s02_G_N,
    r32_s02_P_N,
    r32_s02_GPREV_N,
    r32_s02_PPREV_N,
    r32_s03_Y,
    r32_s03_A,
    r32_s03_B,
    r32_s04_GG_N,
    r32_s04_GP_N,
    r32_s04_G_N,
    r32_s04_P_N,
    r32_s04_GPREV_N,
    r32_s04_PPREV_N,
    r32_s05_A,
    r32_s05_B,
    r32_s05_X,
    r32_s06_GG_N,
    r32_s06_GP_N,
    r32_s06_G_N,
    r32_s06_P_N,
    r32_s06_GPREV_N,
    r32_s06_PPREV_N,
    r32_s07_Y,
    r32_s07_A,
    r32_s08_GG_N,
    r32_s08_GP_N,
    r32_s08_G_N,
    r32_s08_P_N,
    r32_s08_GPREV_N,
    r32_s08_PPREV_N,
    r32_s09_GG_N,
    r32_s09_GP_N,
    r32_s09_G_N,
    r32_s09_P_N,
    r32_s09_GPREV_N,
    r32_s09_PPREV_N,
    r32_s10_Y,
    r32_s10_A,
    r32_s10_B,
    r32_s11_GG_N,
    r32_s11_GP_N,
    r32_s11_G_N,
    r32_s11_P_N,
    r32_s11_GPREV_N,
    r32_s11_PPREV_N,
    r32_s12_A,
    r32_s12_B,
    r32_s12_X,
    r32_s13_GG_N,
    r32_s13_GP_N,
    r32_s13_G_N,
    r32_s13_P_N,
    r32_s13_GPREV_N,
    r32_s13_PPREV_N,
    r32_s14_Y,
    r32_s14_A,
    r32_s15_GG_N,
    r32_s15_GP_N,
    r32_s15_G_N,
    r32_s15_P_N,
    r32_s15_GPREV_N,
    r32_s15_PPREV_N,
    r32_s16_GG_N,
    r32_s16_GP_N,
    r32_s16_G_N,
    r32_s16_P_N,
    r32_s16_GPREV_N,
    r32_s16_PPREV_N,
    r32_s17_GG_N,
    r32_s17_GP_N,
    r32_s17_G_N,
    r32_s17_P_N,
    r32_s17_GPREV_N,
    r32_s17_PPREV_N,
    r33_s00_Y,
    r33_s00_A,
    r33_s01_GG_N,
    r33_s01_GP_N,
    r33_s01_G_N,
    r33_s01_P_N,
    r33_s01_GPREV_N,
    r33_s01_PPREV_N,
    r33_s02_GG_N,
    r33_s02_GP_N,
    r33_s02_G_N,
    r33_s02_P_N,
    r33_s02_GPREV_N,
    r33_s02_PPREV_N,
    r33_s03_Y,
    r33_s03_A,
    r33_s03_B,
    r33_s04_GG_N,
    r33_s04_GP_N,
    r33_s04_G_N,
    r33_s04_P_N,
    r33_s04_GPREV_N,
    r33_s04_PPREV_N,
    r33_s05_A,
    r33_s05_B,
    r33_s05_X,
    r33_s06_GG_N,
    r33_s06_GP_N,
    r33_s06_G_N,
    r33_s06_P_N,
    r33_s06_GPREV_N,
    r33_s06_PPREV_N,
    r33_s07_Y,
    r33_s07_A,
    r33_s08_GG_N,
    r33_s08_GP_N,
    r33_s08_G_N,
    r33_s08_P_N,
    r33_s08_GPREV_N,
    r33_s08_PPREV_N,
    r33_s09_GG_N,
    r33_s09_GP_N,
    r33_s09_G_N,
    r33_s09_P_N,
    r33_s09_GPREV_N,
    r33_s09_PPREV_N,
    r33_s10_Y,
    r33_s10_A,
    r33_s10_B,
    r33_s11_GG_N,
    r33_s11_GP_N,
    r33_s11_G_N,
    r33_s11_P_N,
    r33_s11_GPREV_N,
    r33_s11_PPREV_N,
    r33_s12_A,
    r33_s12_B,
    r33_s12_X,
    r33_s13_GG_N,
    r33_s13_GP_N,
    r33_s13_G_N,
    r33_s13_P_N,
    r33_s13_GPREV_N,
    r33_s13_PPREV_N,
    r33_s14_Y,
    r33_s14_A,
    r33_s15_GG_N,
    r33_s15_GP_N,
    r33_s15_G_N,
    r33_s15_P_N,
    r33_s15_GPREV_N,
    r33_s15_PPREV_N,
    r33_s16_GG_N,
    r33_s16_GP_N,
    r33_s16_G_N,
    r33_s16_P_N,
    r33_s16_GPREV_N,
    r33_s16_PPREV_N,
    r33_s17_GG_N,
    r33_s17_GP_N,
    r33_s17_G_N,
    r33_s17_P_N,
    r33_s17_GPREV_N,
    r33_s17_PPREV_N,
    r36_s00_Y,
    r36_s00_A,
    r36_s01_GG_N,
    r36_s01_GP_N,
    r36_s01_G_N,
    r36_s01_P_N,
    r36_s01_GPREV_N,
    r36_s01_PPREV_N,
    r36_s02_GG_N,
    r36_s02_GP_N,
    r36_s02_G_N,
    r36_s02_P_N,
    r36_s02_GPREV_N,
    r36_s02_PPREV_N,
    r36_s03_Y,
    r36_s03_A,
    r36_s03_B,
    r36_s04_GG_N,
    r36_s04_GP_N,
    r36_s04_G_N,
    r36_s04_P_N,
    r36_s04_GPREV_N,
    r36_s04_PPREV_N,
    r36_s05_A,
    r36_s05_B,
    r36_s05_X,
    r36_s06_GG_N,
    r36_s06_GP_N,
    r36_s06_G_N,
    r36_s06_P_N,
    r36_s06_GPREV_N,
    r36_s06_PPREV_N,
    r36_s07_Y,
    r36_s07_A,
    r36_s08_GG_N,
    r36_s08_GP_N,
    r36_s08_G_N,
    r36_s08_P_N,
    r36_s08_GPREV_N,
    r36_s08_PPREV_N,
    r36_s09_GG_N,
    r36_s09_GP_N,
    r36_s09_G_N,
    r36_s09_P_N,
    r36_s09_GPREV_N,
    r36_s09_PPREV_N,
    r36_s10_Y,
    r36_s10_A,
    r36_s10_B,
    r36_s11_GG_N,
    r36_s11_GP_N,
    r36_s11_G_N,
    r36_s11_P_N,
    r36_s11_GPREV_N,
    r36_s11_PPREV_N,
    r36_s12_A,
    r36_s12_B,
    r36_s12_X,
    r36_s13_GG_N,
    r36_s13_GP_N,
    r36_s13_G_N,
    r36_s13_P_N,
    r36_s13_GPREV_N,
    r36_s13_PPREV_N,
    r36_s14_Y,
    r36_s14_A,
    r36_s15_GG_N,
    r36_s15_GP_N,
    r36_s15_G_N,
    r36_s15_P_N,
    r36_s15_GPREV_N,
    r36_s15_PPREV_N,
    r36_s16_GG_N,
    r36_s16_GP_N,
    r36_s16_G_N,
    r36_s16_P_N,
    r36_s16_GPREV_N,
    r36_s16_PPREV_N,
    r36_s17_GG_N,
    r36_s17_GP_N,
    r36_s17_G_N,
    r36_s17_P_N,
    r36_s17_GPREV_N,
    r36_s17_PPREV_N,
    r37_s00_Y,
    r37_s00_A,
    r37_s01_GG_N,
    r37_s01_GP_N,
    r37_s01_G_N,
    r37_s01_P_N,
    r37_s01_GPREV_N,
    r37_s01_PPREV_N,
    r37_s02_GG_N,
    r37_s02_GP_N,
    r37_s02_G_N,
    r37_s02_P_N,
    r37_s02_GPREV_N,
    r37_s02_PPREV_N,
    r37_s03_Y,
    r37_s03_A,
    r37_s03_B,
    r37_s04_GG_N,
    r37_s04_GP_N,
    r37_s04_G_N,
    r37_s04_P_N,
    r37_s04_GPREV_N,
    r37_s04_PPREV_N,
    r37_s05_A,
    r37_s05_B,
    r37_s05_X,
    r37_s06_GG_N,
    r37_s06_GP_N,
    r37_s06_G_N,
    r37_s06_P_N,
    r37_s06_GPREV_N,
    r37_s06_PPREV_N,
    r37_s07_Y,
    r37_s07_A,
    r37_s08_GG_N,
    r37_s08_GP_N,
    r37_s08_G_N,
    r37_s08_P_N,
    r37_s08_GPREV_N,
    r37_s08_PPREV_N,
    r37_s09_GG_N,
    r37_s09_GP_N,
    r37_s09_G_N,
    r37_s09_P_N,
    r37_s09_GPREV_N,
    r37_s09_PPREV_N,
    r37_s10_Y,
    r37_s10_A,
    r37_s10_B,
    r37_s11_GG_N,
    r37_s11_GP_N,
    r37_s11_G_N,
    r37_s11_P_N,
    r37_s11_GPREV_N,
    r37_s11_PPREV_N,
    r37_s12_A,
    r37_s12_B,
    r37_s12_X,
    r37_s13_GG_N,
    r37_s13_GP_N,
    r37_s13_G_N,
    r37_s13_P_N,
    r37_s13_GPREV_N,
    r37_s13_PPREV_N,
    r37_s14_Y,
    r37_s14_A,
    r37_s15_GG_N,
    r37_s15_GP_N,
    r37_s15_G_N,
    r37_s15_P_N,
    r37_s15_GPREV_N,
    r37_s15_PPREV_N,
    r37_s16_GG_N,
    r37_s16_GP_N,
    r37_s16_G_N,
    r37_s16_P_N,
    r37_s16_GPREV_N,
    r37_s16_PPREV_N,
    r37_s17_GG_N,
    r37_s17_GP_N,
    r37_s17_G_N,
    r37_s17_P_N,
    r37_s17_GPREV_N,
    r37_s17_PPREV_N,
    r40_s00_Y,
    r40_s00_A,
    r40_s01_CO_N,
    r40_s01_S_N,
    r40_s01_A,
    r40_s01_B,
    r40_s01_CI,
    r40_s02_CO_N,
    r40_s02_S_N,
    r40_s02_A,
    r40_s02_B,
    r40_s02_CI,
    r40_s03_Y,
    r40_s03_A,
    r40_s03_B,
    r40_s04_CO_N,
    r40_s04_S_N,
    r40_s04_A,
    r40_s04_B,
    r40_s04_CI,
    r40_s05_A,
    r40_s05_B,
    r40_s05_X,
    r40_s06_CO_N,
    r40_s06_S_N,
    r40_s06_A,
    r40_s06_B,
    r40_s06_CI,
    r40_s07_Y,
    r40_s07_A,
    r40_s08_CO_N,
    r40_s08_S_N,
    r40_s08_A,
    r40_s08_B,
    r40_s08_CI,
    r40_s09_CO_N,
    r40_s09_S_N,
    r40_s09_A,
    r40_s09_B,
    r40_s09_CI,
    r40_s10_Y,
    r40_s10_A,
    r40_s10_B,
    r40_s11_CO_N,
    r40_s11_S_N,
    r40_s11_A,
    r40_s11_B,
    r40_s11_CI,
    r40_s12_A,
    r40_s12_B,
    r40_s12_X,
    r40_s13_CO_N,
    r40_s13_S_N,
    r40_s13_A,
    r40_s13_B,
    r40_s13_CI,
    r40_s14_Y,
    r40_s14_A,
    r40_s15_CO_N,
    r40_s15_S_N,
    r40_s15_A,
    r40_s15_B,
    r40_s15_CI,
    r40_s16_CO_N,
    r40_s16_S_N,
    r40_s16_A,
    r40_s16_B,
    r40_s16_CI,
    r40_s17_CO_N,
    r40_s17_S_N,
    r40_s17_A,
    r40_s17_B,
    r40_s17_CI,
    r41_s00_Y,
    r41_s00_A,
    r41_s01_CO_N,
    r41_s01_S_N,
    r41_s01_A,
    r41_s01_B,
    r41_s01_CI,
    r41_s02_CO_N,
    r41_s02_S_N,
    r41_s02_A,
    r41_s02_B,
    r41_s02_CI,
    r41_s03_Y,
    r41_s03_A,
    r41_s03_B,
    r41_s04_CO_N,
    r41_s04_S_N,
    r41_s04_A,
    r41_s04_B,
    r41_s04_CI,
    r41_s05_A,
    r41_s05_B,
    r41_s05_X,
    r41_s06_CO_N,
    r41_s06_S_N,
    r41_s06_A,
    r41_s06_B,
    r41_s06_CI,
    r41_s07_Y,
    r41_s07_A,
    r41_s08_CO_N,
    r41_s08_S_N,
    r41_s08_A,
    r41_s08_B,
    r41_s08_CI,
    r41_s09_CO_N,
    r41_s09_S_N,
    r41_s09_A,
    r41_s09_B,
    r41_s09_CI,
    r41_s10_Y,
    r41_s10_A,
    r41_s10_B,
    r41_s11_CO_N,
    r41_s11_S_N,
    r41_s11_A,
    r41_s11_B,
    r41_s11_CI,
    r41_s12_A,
    r41_s12_B,
    r41_s12_X,
    r41_s13_CO_N,
    r41_s13_S_N,
    r41_s13_A,
    r41_s13_B,
    r41_s13_CI,
    r41_s14_Y,
    r41_s14_A,
    r41_s15_CO_N,
    r41_s15_S_N,
    r41_s15_A,
    r41_s15_B,
    r41_s15_CI,
    r41_s16_CO_N,
    r41_s16_S_N,
    r41_s16_A,
    r41_s16_B,
    r41_s16_CI,
    r41_s17_CO_N,
    r41_s17_S_N,
    r41_s17_A,
    r41_s17_B,
    r41_s17_CI,
    r44_s00_Y,
    r44_s00_A,
    r44_s01_X,
    r44_s01_A0,
    r44_s01_A1,
    r44_s01_S,
    r44_s02_X,
    r44_s02_A0,
    r44_s02_A1,
    r44_s02_S,
    r44_s03_Y,
    r44_s03_A,
    r44_s03_B,
    r44_s04_X,
    r44_s04_A0,
    r44_s04_A1,
    r44_s04_S,
    r44_s05_A,
    r44_s05_B,
    r44_s05_X,
    r44_s06_X,
    r44_s06_A0,
    r44_s06_A1,
    r44_s06_S,
    r44_s07_Y,
    r44_s07_A,
    r44_s08_X,
    r44_s08_A0,
    r44_s08_A1,
    r44_s08_S,
    r44_s09_X,
    r44_s09_A0,
    r44_s09_A1,
    r44_s09_S,
    r44_s10_Y,
    r44_s10_A,
    r44_s10_B,
    r44_s11_X,
    r44_s11_A0,
    r44_s11_A1,
    r44_s11_S,
    r44_s12_A,
    r44_s12_B,
    r44_s12_X,
    r44_s13_X,
    r44_s13_A0,
    r44_s13_A1,
    r44_s13_S,
    r44_s14_Y,
    r44_s14_A,
    r44_s15_X,
    r44_s15_A0,
    r44_s15_A1,
    r44_s15_S,
    r44_s16_X,
    r44_s16_A0,
    r44_s16_A1,
    r44_s16_S,
    r44_s17_X,
    r44_s17_A0,
    r44_s17_A1,
    r44_s17_S,
    r45_s00_Y,
    r45_s00_A,
    r45_s01_X,
    r45_s01_A0,
    r45_s01_A1,
    r45_s01_S,
    r45_s02_X,
    r45_s02_A0,
    r45_s02_A1,
    r45_s02_S,
    r45_s03_Y,
    r45_s03_A,
    r45_s03_B,
    r45_s04_X,
    r45_s04_A0,
    r45_s04_A1,
    r45_s04_S,
    r45_s05_A,
    r45_s05_B,
    r45_s05_X,
    r45_s06_X,
    r45_s06_A0,
    r45_s06_A1,
    r45_s06_S,
    r45_s07_Y,
    r45_s07_A,
    r45_s08_X,
    r45_s08_A0,
    r45_s08_A1,
    r45_s08_S,
    r45_s09_X,
    r45_s09_A0,
    r45_s09_A1,
    r45_s09_S,
    r45_s10_Y,
    r45_s10_A,
    r45_s10_B,
    r45_s11_X,
    r45_s11_A0,
    r45_s11_A1,
    r45_s11_S,
    r45_s12_A,
    r45_s12_B,
    r45_s12_X,
    r45_s13_X,
    r45_s13_A0,
    r45_s13_A1,
    r45_s13_S,
    r45_s14_Y,
    r45_s14_A,
    r45_s15_X,
    r45_s15_A0,
    r45_s15_A1,
    r45_s15_S,
    r45_s16_X,
    r45_s16_A0,
    r45_s16_A1,
    r45_s16_S,
    r45_s17_X,
    r45_s17_A0,
    r45_s17_A1,
    r45_s17_S
);
    output r28_s00_Y;
    input  r28_s00_A;
    output r28_s01_G_N;
    output r28_s01_P_N;
    input  r28_s01_A_N;
    input  r28_s01_B_N;
    output r28_s02_G_N;
    output r28_s02_P_N;
    input  r28_s02_A_N;
    input  r28_s02_B_N;
    output r28_s03_Y;
    input  r28_s03_A;
    input  r28_s03_B;
    output r28_s04_G_N;
    output r28_s04_P_N;
    input  r28_s04_A_N;
    input  r28_s04_B_N;
    input  r28_s05_A;
    input  r28_s05_B;
    output r28_s05_X;
    output r28_s06_G_N;
    output r28_s06_P_N;
    input  r28_s06_A_N;
    input  r28_s06_B_N;
    output r28_s07_Y;
    input  r28_s07_A;
    output r28_s08_G_N;
    output r28_s08_P_N;
    input  r28_s08_A_N;
    input  r28_s08_B_N;
    output r28_s09_G_N;
    output r28_s09_P_N;
    input  r28_s09_A_N;
    input  r28_s09_B_N;
    output r28_s10_Y;
    input  r28_s10_A;
    input  r28_s10_B;
    output r28_s11_G_N;
    output r28_s11_P_N;
    input  r28_s11_A_N;
    input  r28_s11_B_N;
    input  r28_s12_A;
    input  r28_s12_B;
    output r28_s12_X;
    output r28_s13_G_N;
    output r28_s13_P_N;
    input  r28_s13_A_N;
    input  r28_s13_B_N;
    output r28_s14_Y;
    input  r28_s14_A;
    output r28_s15_G_N;
    output r28_s15_P_N;
    input  r28_s15_A_N;
    input  r28_s15_B_N;
    output r28_s16_G_N;
    output r28_s16_P_N;
    input  r28_s16_A_N;
    input  r28_s16_B_N;
    output r28_s17_G_N;
    output r28_s17_P_N;
    input  r28_s17_A_N;
    input  r28_s17_B_N;
    output r29_s00_Y;
    input  r29_s00_A;
    output r29_s01_G_N;
    output r29_s01_P_N;
    input  r29_s01_A_N;
    input  r29_s01_B_N;
    output r29_s02_G_N;
    output r29_s02_P_N;
    input  r29_s02_A_N;
    input  r29_s02_B_N;
    output r29_s03_Y;
    input  r29_s03_A;
    input  r29_s03_B;
    output r29_s04_G_N;
    output r29_s04_P_N;
    input  r29_s04_A_N;
    input  r29_s04_B_N;
    input  r29_s05_A;
    input  r29_s05_B;
    output r29_s05_X;
    output r29_s06_G_N;
    output r29_s06_P_N;
    input  r29_s06_A_N;
    input  r29_s06_B_N;
    output r29_s07_Y;
    input  r29_s07_A;
    output r29_s08_G_N;
    output r29_s08_P_N;
    input  r29_s08_A_N;
    input  r29_s08_B_N;
    output r29_s09_G_N;
    output r29_s09_P_N;
    input  r29_s09_A_N;
    input  r29_s09_B_N;
    output r29_s10_Y;
    input  r29_s10_A;
    input  r29_s10_B;
    output r29_s11_G_N;
    output r29_s11_P_N;
    input  r29_s11_A_N;
    input  r29_s11_B_N;
    input  r29_s12_A;
    input  r29_s12_B;
    output r29_s12_X;
    output r29_s13_G_N;
    output r29_s13_P_N;
    input  r29_s13_A_N;
    input  r29_s13_B_N;
    output r29_s14_Y;
    input  r29_s14_A;
    output r29_s15_G_N;
    output r29_s15_P_N;
    input  r29_s15_A_N;
    input  r29_s15_B_N;
    output r29_s16_G_N;
    output r29_s16_P_N;
    input  r29_s16_A_N;
    input  r29_s16_B_N;
    output r29_s17_G_N;
    output r29_s17_P_N;
    input  r29_s17_A_N;
    input  r29_s17_B_N;
    output r32_s00_Y;
    input  r32_s00_A;
    output r32_s01_GG_N;
    output r32_s01_GP_N;
    input  r32_s01_G_N;
    input  r32_s01_P_N;
    input  r32_s01_GPREV_N;
    input  r32_s01_PPREV_N;
    output r32_s02_GG_N;
    output r32_s02_GP_N;
    input  r32_s02_G_N;
    input  r32_s02_P_N;
    input  r32_s02_GPREV_N;
    input  r32_s02_PPREV_N;
    output r32_s03_Y;
    input  r32_s03_A;
    input  r32_s03_B;
    output r32_s04_GG_N;
    output r32_s04_GP_N;
    input  r32_s04_G_N;
    input  r32_s04_P_N;
    input  r32_s04_GPREV_N;
    input  r32_s04_PPREV_N;
    input  r32_s05_A;
    input  r32_s05_B;
    output r32_s05_X;
    output r32_s06_GG_N;
    output r32_s06_GP_N;
    input  r32_s06_G_N;
    input  r32_s06_P_N;
    input  r32_s06_GPREV_N;
    input  r32_s06_PPREV_N;
    output r32_s07_Y;
    input  r32_s07_A;
    output r32_s08_GG_N;
    output r32_s08_GP_N;
    input  r32_s08_G_N;
    input  r32_s08_P_N;
    input  r32_s08_GPREV_N;
    input  r32_s08_PPREV_N;
    output r32_s09_GG_N;
    output r32_s09_GP_N;
    input  r32_s09_G_N;
    input  r32_s09_P_N;
    input  r32_s09_GPREV_N;
    input  r32_s09_PPREV_N;
    output r32_s10_Y;
    input  r32_s10_A;
    input  r32_s10_B;
    output r32_s11_GG_N;
    output r32_s11_GP_N;
    input  r32_s11_G_N;
    input  r32_s11_P_N;
    input  r32_s11_GPREV_N;
    input  r32_s11_PPREV_N;
    input  r32_s12_A;
    input  r32_s12_B;
    output r32_s12_X;
    output r32_s13_GG_N;
    output r32_s13_GP_N;
    input  r32_s13_G_N;
    input  r32_s13_P_N;
    input  r32_s13_GPREV_N;
    input  r32_s13_PPREV_N;
    output r32_s14_Y;
    input  r32_s14_A;
    output r32_s15_GG_N;
    output r32_s15_GP_N;
    input  r32_s15_G_N;
    input  r32_s15_P_N;
    input  r32_s15_GPREV_N;
    input  r32_s15_PPREV_N;
    output r32_s16_GG_N;
    output r32_s16_GP_N;
    input  r32_s16_G_N;
    input  r32_s16_P_N;
    input  r32_s16_GPREV_N;
    input  r32_s16_PPREV_N;
    output r32_s17_GG_N;
    output r32_s17_GP_N;
    input  r32_s17_G_N;
    input  r32_s17_P_N;
    input  r32_s17_GPREV_N;
    input  r32_s17_PPREV_N;
    output r33_s00_Y;
    input  r33_s00_A;
    output r33_s01_GG_N;
    output r33_s01_GP_N;
    input  r33_s01_G_N;
    input  r33_s01_P_N;
    input  r33_s01_GPREV_N;
    input  r33_s01_PPREV_N;
    output r33_s02_GG_N;
    output r33_s02_GP_N;
    input  r33_s02_G_N;
    input  r33_s02_P_N;
    input  r33_s02_GPREV_N;
    input  r33_s02_PPREV_N;
    output r33_s03_Y;
    input  r33_s03_A;
    input  r33_s03_B;
    output r33_s04_GG_N;
    output r33_s04_GP_N;
    input  r33_s04_G_N;
    input  r33_s04_P_N;
    input  r33_s04_GPREV_N;
    input  r33_s04_PPREV_N;
    input  r33_s05_A;
    input  r33_s05_B;
    output r33_s05_X;
    output r33_s06_GG_N;
    output r33_s06_GP_N;
    input  r33_s06_G_N;
    input  r33_s06_P_N;
    input  r33_s06_GPREV_N;
    input  r33_s06_PPREV_N;
    output r33_s07_Y;
    input  r33_s07_A;
    output r33_s08_GG_N;
    output r33_s08_GP_N;
    input  r33_s08_G_N;
    input  r33_s08_P_N;
    input  r33_s08_GPREV_N;
    input  r33_s08_PPREV_N;
    output r33_s09_GG_N;
    output r33_s09_GP_N;
    input  r33_s09_G_N;
    input  r33_s09_P_N;
    input  r33_s09_GPREV_N;
    input  r33_s09_PPREV_N;
    output r33_s10_Y;
    input  r33_s10_A;
    input  r33_s10_B;
    output r33_s11_GG_N;
    output r33_s11_GP_N;
    input  r33_s11_G_N;
    input  r33_s11_P_N;
    input  r33_s11_GPREV_N;
    input  r33_s11_PPREV_N;
    input  r33_s12_A;
    input  r33_s12_B;
    output r33_s12_X;
    output r33_s13_GG_N;
    output r33_s13_GP_N;
    input  r33_s13_G_N;
    input  r33_s13_P_N;
    input  r33_s13_GPREV_N;
    input  r33_s13_PPREV_N;
    output r33_s14_Y;
    input  r33_s14_A;
    output r33_s15_GG_N;
    output r33_s15_GP_N;
    input  r33_s15_G_N;
    input  r33_s15_P_N;
    input  r33_s15_GPREV_N;
    input  r33_s15_PPREV_N;
    output r33_s16_GG_N;
    output r33_s16_GP_N;
    input  r33_s16_G_N;
    input  r33_s16_P_N;
    input  r33_s16_GPREV_N;
    input  r33_s16_PPREV_N;
    output r33_s17_GG_N;
    output r33_s17_GP_N;
    input  r33_s17_G_N;
    input  r33_s17_P_N;
    input  r33_s17_GPREV_N;
    input  r33_s17_PPREV_N;
    output r36_s00_Y;
    input  r36_s00_A;
    output r36_s01_GG_N;
    output r36_s01_GP_N;
    input  r36_s01_G_N;
    input  r36_s01_P_N;
    input  r36_s01_GPREV_N;
    input  r36_s01_PPREV_N;
    output r36_s02_GG_N;
    output r36_s02_GP_N;
    input  r36_s02_G_N;
    input  r36_s02_P_N;
    input  r36_s02_GPREV_N;
    input  r36_s02_PPREV_N;
    output r36_s03_Y;
    input  r36_s03_A;
    input  r36_s03_B;
    output r36_s04_GG_N;
    output r36_s04_GP_N;
    input  r36_s04_G_N;
    input  r36_s04_P_N;
    input  r36_s04_GPREV_N;
    input  r36_s04_PPREV_N;
    input  r36_s05_A;
    input  r36_s05_B;
    output r36_s05_X;
    output r36_s06_GG_N;
    output r36_s06_GP_N;
    input  r36_s06_G_N;
    input  r36_s06_P_N;
    input  r36_s06_GPREV_N;
    input  r36_s06_PPREV_N;
    output r36_s07_Y;
    input  r36_s07_A;
    output r36_s08_GG_N;
    output r36_s08_GP_N;
    input  r36_s08_G_N;
    input  r36_s08_P_N;
    input  r36_s08_GPREV_N;
    input  r36_s08_PPREV_N;
    output r36_s09_GG_N;
    output r36_s09_GP_N;
    input  r36_s09_G_N;
    input  r36_s09_P_N;
    input  r36_s09_GPREV_N;
    input  r36_s09_PPREV_N;
    output r36_s10_Y;
    input  r36_s10_A;
    input  r36_s10_B;
    output r36_s11_GG_N;
    output r36_s11_GP_N;
    input  r36_s11_G_N;
    input  r36_s11_P_N;
    input  r36_s11_GPREV_N;
    input  r36_s11_PPREV_N;
    input  r36_s12_A;
    input  r36_s12_B;
    output r36_s12_X;
    output r36_s13_GG_N;
    output r36_s13_GP_N;
    input  r36_s13_G_N;
    input  r36_s13_P_N;
    input  r36_s13_GPREV_N;
    input  r36_s13_PPREV_N;
    output r36_s14_Y;
    input  r36_s14_A;
    output r36_s15_GG_N;
    output r36_s15_GP_N;
    input  r36_s15_G_N;
    input  r36_s15_P_N;
    input  r36_s15_GPREV_N;
    input  r36_s15_PPREV_N;
    output r36_s16_GG_N;
    output r36_s16_GP_N;
    input  r36_s16_G_N;
    input  r36_s16_P_N;
    input  r36_s16_GPREV_N;
    input  r36_s16_PPREV_N;
    output r36_s17_GG_N;
    output r36_s17_GP_N;
    input  r36_s17_G_N;
    input  r36_s17_P_N;
    input  r36_s17_GPREV_N;
    input  r36_s17_PPREV_N;
    output r37_s00_Y;
    input  r37_s00_A;
    output r37_s01_GG_N;
    output r37_s01_GP_N;
    input  r37_s01_G_N;
    input  r37_s01_P_N;
    input  r37_s01_GPREV_N;
    input  r37_s01_PPREV_N;
    output r37_s02_GG_N;
    output r37_s02_GP_N;
    input  r37_s02_G_N;
    input  r37_s02_P_N;
    input  r37_s02_GPREV_N;
    input  r37_s02_PPREV_N;
    output r37_s03_Y;
    input  r37_s03_A;
    input  r37_s03_B;
    output r37_s04_GG_N;
    output r37_s04_GP_N;
    input  r37_s04_G_N;
    input  r37_s04_P_N;
    input  r37_s04_GPREV_N;
    input  r37_s04_PPREV_N;
    input  r37_s05_A;
    input  r37_s05_B;
    output r37_s05_X;
    output r37_s06_GG_N;
    output r37_s06_GP_N;
    input  r37_s06_G_N;
    input  r37_s06_P_N;
    input  r37_s06_GPREV_N;
    input  r37_s06_PPREV_N;
    output r37_s07_Y;
    input  r37_s07_A;
    output r37_s08_GG_N;
    output r37_s08_GP_N;
    input  r37_s08_G_N;
    input  r37_s08_P_N;
    input  r37_s08_GPREV_N;
    input  r37_s08_PPREV_N;
    output r37_s09_GG_N;
    output r37_s09_GP_N;
    input  r37_s09_G_N;
    input  r37_s09_P_N;
    input  r37_s09_GPREV_N;
    input  r37_s09_PPREV_N;
    output r37_s10_Y;
    input  r37_s10_A;
    input  r37_s10_B;
    output r37_s11_GG_N;
    output r37_s11_GP_N;
    input  r37_s11_G_N;
    input  r37_s11_P_N;
    input  r37_s11_GPREV_N;
    input  r37_s11_PPREV_N;
    input  r37_s12_A;
    input  r37_s12_B;
    output r37_s12_X;
    output r37_s13_GG_N;
    output r37_s13_GP_N;
    input  r37_s13_G_N;
    input  r37_s13_P_N;
    input  r37_s13_GPREV_N;
    input  r37_s13_PPREV_N;
    output r37_s14_Y;
    input  r37_s14_A;
    output r37_s15_GG_N;
    output r37_s15_GP_N;
    input  r37_s15_G_N;
    input  r37_s15_P_N;
    input  r37_s15_GPREV_N;
    input  r37_s15_PPREV_N;
    output r37_s16_GG_N;
    output r37_s16_GP_N;
    input  r37_s16_G_N;
    input  r37_s16_P_N;
    input  r37_s16_GPREV_N;
    input  r37_s16_PPREV_N;
    output r37_s17_GG_N;
    output r37_s17_GP_N;
    input  r37_s17_G_N;
    input  r37_s17_P_N;
    input  r37_s17_GPREV_N;
    input  r37_s17_PPREV_N;
    output r40_s00_Y;
    input  r40_s00_A;
    output r40_s01_CO_N;
    output r40_s01_S_N;
    input  r40_s01_A;
    input  r40_s01_B;
    input  r40_s01_CI;
    output r40_s02_CO_N;
    output r40_s02_S_N;
    input  r40_s02_A;
    input  r40_s02_B;
    input  r40_s02_CI;
    output r40_s03_Y;
    input  r40_s03_A;
    input  r40_s03_B;
    output r40_s04_CO_N;
    output r40_s04_S_N;
    input  r40_s04_A;
    input  r40_s04_B;
    input  r40_s04_CI;
    input  r40_s05_A;
    input  r40_s05_B;
    output r40_s05_X;
    output r40_s06_CO_N;
    output r40_s06_S_N;
    input  r40_s06_A;
    input  r40_s06_B;
    input  r40_s06_CI;
    output r40_s07_Y;
    input  r40_s07_A;
    output r40_s08_CO_N;
    output r40_s08_S_N;
    input  r40_s08_A;
    input  r40_s08_B;
    input  r40_s08_CI;
    output r40_s09_CO_N;
    output r40_s09_S_N;
    input  r40_s09_A;
    input  r40_s09_B;
    input  r40_s09_CI;
    output r40_s10_Y;
    input  r40_s10_A;
    input  r40_s10_B;
    output r40_s11_CO_N;
    output r40_s11_S_N;
    input  r40_s11_A;
    input  r40_s11_B;
    input  r40_s11_CI;
    input  r40_s12_A;
    input  r40_s12_B;
    output r40_s12_X;
    output r40_s13_CO_N;
    output r40_s13_S_N;
    input  r40_s13_A;
    input  r40_s13_B;
    input  r40_s13_CI;
    output r40_s14_Y;
    input  r40_s14_A;
    output r40_s15_CO_N;
    output r40_s15_S_N;
    input  r40_s15_A;
    input  r40_s15_B;
    input  r40_s15_CI;
    output r40_s16_CO_N;
    output r40_s16_S_N;
    input  r40_s16_A;
    input  r40_s16_B;
    input  r40_s16_CI;
    output r40_s17_CO_N;
    output r40_s17_S_N;
    input  r40_s17_A;
    input  r40_s17_B;
    input  r40_s17_CI;
    output r41_s00_Y;
    input  r41_s00_A;
    output r41_s01_CO_N;
    output r41_s01_S_N;
    input  r41_s01_A;
    input  r41_s01_B;
    input  r41_s01_CI;
    output r41_s02_CO_N;
    output r41_s02_S_N;
    input  r41_s02_A;
    input  r41_s02_B;
    input  r41_s02_CI;
    output r41_s03_Y;
    input  r41_s03_A;
    input  r41_s03_B;
    output r41_s04_CO_N;
    output r41_s04_S_N;
    input  r41_s04_A;
    input  r41_s04_B;
    input  r41_s04_CI;
    input  r41_s05_A;
    input  r41_s05_B;
    output r41_s05_X;
    output r41_s06_CO_N;
    output r41_s06_S_N;
    input  r41_s06_A;
    input  r41_s06_B;
    input  r41_s06_CI;
    output r41_s07_Y;
    input  r41_s07_A;
    output r41_s08_CO_N;
    output r41_s08_S_N;
    input  r41_s08_A;
    input  r41_s08_B;
    input  r41_s08_CI;
    output r41_s09_CO_N;
    output r41_s09_S_N;
    input  r41_s09_A;
    input  r41_s09_B;
    input  r41_s09_CI;
    output r41_s10_Y;
    input  r41_s10_A;
    input  r41_s10_B;
    output r41_s11_CO_N;
    output r41_s11_S_N;
    input  r41_s11_A;
    input  r41_s11_B;
    input  r41_s11_CI;
    input  r41_s12_A;
    input  r41_s12_B;
    output r41_s12_X;
    output r41_s13_CO_N;
    output r41_s13_S_N;
    input  r41_s13_A;
    input  r41_s13_B;
    input  r41_s13_CI;
    output r41_s14_Y;
    input  r41_s14_A;
    output r41_s15_CO_N;
    output r41_s15_S_N;
    input  r41_s15_A;
    input  r41_s15_B;
    input  r41_s15_CI;
    output r41_s16_CO_N;
    output r41_s16_S_N;
    input  r41_s16_A;
    input  r41_s16_B;
    input  r41_s16_CI;
    output r41_s17_CO_N;
    output r41_s17_S_N;
    input  r41_s17_A;
    input  r41_s17_B;
    input  r41_s17_CI;
    output r44_s00_Y;
    input  r44_s00_A;
    output r44_s01_X;
    input  r44_s01_A0;
    input  r44_s01_A1;
    input  r44_s01_S;
    output r44_s02_X;
    input  r44_s02_A0;
    input  r44_s02_A1;
    input  r44_s02_S;
    output r44_s03_Y;
    input  r44_s03_A;
    input  r44_s03_B;
    output r44_s04_X;
    input  r44_s04_A0;
    input  r44_s04_A1;
    input  r44_s04_S;
    input  r44_s05_A;
    input  r44_s05_B;
    output r44_s05_X;
    output r44_s06_X;
    input  r44_s06_A0;
    input  r44_s06_A1;
    input  r44_s06_S;
    output r44_s07_Y;
    input  r44_s07_A;
    output r44_s08_X;
    input  r44_s08_A0;
    input  r44_s08_A1;
    input  r44_s08_S;
    output r44_s09_X;
    input  r44_s09_A0;
    input  r44_s09_A1;
    input  r44_s09_S;
    output r44_s10_Y;
    input  r44_s10_A;
    input  r44_s10_B;
    output r44_s11_X;
    input  r44_s11_A0;
    input  r44_s11_A1;
    input  r44_s11_S;
    input  r44_s12_A;
    input  r44_s12_B;
    output r44_s12_X;
    output r44_s13_X;
    input  r44_s13_A0;
    input  r44_s13_A1;
    input  r44_s13_S;
    output r44_s14_Y;
    input  r44_s14_A;
    output r44_s15_X;
    input  r44_s15_A0;
    input  r44_s15_A1;
    input  r44_s15_S;
    output r44_s16_X;
    input  r44_s16_A0;
    input  r44_s16_A1;
    input  r44_s16_S;
    output r44_s17_X;
    input  r44_s17_A0;
    input  r44_s17_A1;
    input  r44_s17_S;
    output r45_s00_Y;
    input  r45_s00_A;
    output r45_s01_X;
    input  r45_s01_A0;
    input  r45_s01_A1;
    input  r45_s01_S;
    output r45_s02_X;
    input  r45_s02_A0;
    input  r45_s02_A1;
    input  r45_s02_S;
    output r45_s03_Y;
    input  r45_s03_A;
    input  r45_s03_B;
    output r45_s04_X;
    input  r45_s04_A0;
    input  r45_s04_A1;
    input  r45_s04_S;
    input  r45_s05_A;
    input  r45_s05_B;
    output r45_s05_X;
    output r45_s06_X;
    input  r45_s06_A0;
    input  r45_s06_A1;
    input  r45_s06_S;
    output r45_s07_Y;
    input  r45_s07_A;
    output r45_s08_X;
    input  r45_s08_A0;
    input  r45_s08_A1;
    input  r45_s08_S;
    output r45_s09_X;
    input  r45_s09_A0;
    input  r45_s09_A1;
    input  r45_s09_S;
    output r45_s10_Y;
    input  r45_s10_A;
    input  r45_s10_B;
    output r45_s11_X;
    input  r45_s11_A0;
    input  r45_s11_A1;
    input  r45_s11_S;
    input  r45_s12_A;
    input  r45_s12_B;
    output r45_s12_X;
    output r45_s13_X;
    input  r45_s13_A0;
    input  r45_s13_A1;
    input  r45_s13_S;
    output r45_s14_Y;
    input  r45_s14_A;
    output r45_s15_X;
    input  r45_s15_A0;
    input  r45_s15_A1;
    input  r45_s15_S;
    output r45_s16_X;
    input  r45_s16_A0;
    input  r45_s16_A1;
    input  r45_s16_S;
    output r45_s17_X;
    input  r45_s17_A0;
    input  r45_s17_A1;
    input  r45_s17_S;

    sg13g2_inv_1 r28_s00 (.Y(r28_s00_Y), .A(r28_s00_A));
    ogsp_pg_1 r28_s01 (.G_N(r28_s01_G_N), .P_N(r28_s01_P_N), .A_N(r28_s01_A_N), .B_N(r28_s01_B_N));
    ogsp_pg_1 r28_s02 (.G_N(r28_s02_G_N), .P_N(r28_s02_P_N), .A_N(r28_s02_A_N), .B_N(r28_s02_B_N));
    sg13g2_nand2_1 r28_s03 (.Y(r28_s03_Y), .A(r28_s03_A), .B(r28_s03_B));
    ogsp_pg_1 r28_s04 (.G_N(r28_s04_G_N), .P_N(r28_s04_P_N), .A_N(r28_s04_A_N), .B_N(r28_s04_B_N));
    sg13g2_and2_1 r28_s05 (.A(r28_s05_A), .B(r28_s05_B), .X(r28_s05_X));
    ogsp_pg_1 r28_s06 (.G_N(r28_s06_G_N), .P_N(r28_s06_P_N), .A_N(r28_s06_A_N), .B_N(r28_s06_B_N));
    sg13g2_inv_1 r28_s07 (.Y(r28_s07_Y), .A(r28_s07_A));
    ogsp_pg_1 r28_s08 (.G_N(r28_s08_G_N), .P_N(r28_s08_P_N), .A_N(r28_s08_A_N), .B_N(r28_s08_B_N));
    ogsp_pg_1 r28_s09 (.G_N(r28_s09_G_N), .P_N(r28_s09_P_N), .A_N(r28_s09_A_N), .B_N(r28_s09_B_N));
    sg13g2_nand2_1 r28_s10 (.Y(r28_s10_Y), .A(r28_s10_A), .B(r28_s10_B));
    ogsp_pg_1 r28_s11 (.G_N(r28_s11_G_N), .P_N(r28_s11_P_N), .A_N(r28_s11_A_N), .B_N(r28_s11_B_N));
    sg13g2_and2_1 r28_s12 (.A(r28_s12_A), .B(r28_s12_B), .X(r28_s12_X));
    ogsp_pg_1 r28_s13 (.G_N(r28_s13_G_N), .P_N(r28_s13_P_N), .A_N(r28_s13_A_N), .B_N(r28_s13_B_N));
    sg13g2_inv_1 r28_s14 (.Y(r28_s14_Y), .A(r28_s14_A));
    ogsp_pg_1 r28_s15 (.G_N(r28_s15_G_N), .P_N(r28_s15_P_N), .A_N(r28_s15_A_N), .B_N(r28_s15_B_N));
    ogsp_pg_1 r28_s16 (.G_N(r28_s16_G_N), .P_N(r28_s16_P_N), .A_N(r28_s16_A_N), .B_N(r28_s16_B_N));
    ogsp_pg_1 r28_s17 (.G_N(r28_s17_G_N), .P_N(r28_s17_P_N), .A_N(r28_s17_A_N), .B_N(r28_s17_B_N));
    sg13g2_inv_1 r29_s00 (.Y(r29_s00_Y), .A(r29_s00_A));
    ogsp_pg_1 r29_s01 (.G_N(r29_s01_G_N), .P_N(r29_s01_P_N), .A_N(r29_s01_A_N), .B_N(r29_s01_B_N));
    ogsp_pg_1 r29_s02 (.G_N(r29_s02_G_N), .P_N(r29_s02_P_N), .A_N(r29_s02_A_N), .B_N(r29_s02_B_N));
    sg13g2_nand2_1 r29_s03 (.Y(r29_s03_Y), .A(r29_s03_A), .B(r29_s03_B));
    ogsp_pg_1 r29_s04 (.G_N(r29_s04_G_N), .P_N(r29_s04_P_N), .A_N(r29_s04_A_N), .B_N(r29_s04_B_N));
    sg13g2_and2_1 r29_s05 (.A(r29_s05_A), .B(r29_s05_B), .X(r29_s05_X));
    ogsp_pg_1 r29_s06 (.G_N(r29_s06_G_N), .P_N(r29_s06_P_N), .A_N(r29_s06_A_N), .B_N(r29_s06_B_N));
    sg13g2_inv_1 r29_s07 (.Y(r29_s07_Y), .A(r29_s07_A));
    ogsp_pg_1 r29_s08 (.G_N(r29_s08_G_N), .P_N(r29_s08_P_N), .A_N(r29_s08_A_N), .B_N(r29_s08_B_N));
    ogsp_pg_1 r29_s09 (.G_N(r29_s09_G_N), .P_N(r29_s09_P_N), .A_N(r29_s09_A_N), .B_N(r29_s09_B_N));
    sg13g2_nand2_1 r29_s10 (.Y(r29_s10_Y), .A(r29_s10_A), .B(r29_s10_B));
    ogsp_pg_1 r29_s11 (.G_N(r29_s11_G_N), .P_N(r29_s11_P_N), .A_N(r29_s11_A_N), .B_N(r29_s11_B_N));
    sg13g2_and2_1 r29_s12 (.A(r29_s12_A), .B(r29_s12_B), .X(r29_s12_X));
    ogsp_pg_1 r29_s13 (.G_N(r29_s13_G_N), .P_N(r29_s13_P_N), .A_N(r29_s13_A_N), .B_N(r29_s13_B_N));
    sg13g2_inv_1 r29_s14 (.Y(r29_s14_Y), .A(r29_s14_A));
    ogsp_pg_1 r29_s15 (.G_N(r29_s15_G_N), .P_N(r29_s15_P_N), .A_N(r29_s15_A_N), .B_N(r29_s15_B_N));
    ogsp_pg_1 r29_s16 (.G_N(r29_s16_G_N), .P_N(r29_s16_P_N), .A_N(r29_s16_A_N), .B_N(r29_s16_B_N));
    ogsp_pg_1 r29_s17 (.G_N(r29_s17_G_N), .P_N(r29_s17_P_N), .A_N(r29_s17_A_N), .B_N(r29_s17_B_N));
    sg13g2_inv_1 r32_s00 (.Y(r32_s00_Y), .A(r32_s00_A));
    ogsp_cm2_1 r32_s01 (.GG_N(r32_s01_GG_N), .GP_N(r32_s01_GP_N), .G_N(r32_s01_G_N), .P_N(r32_s01_P_N), .GPREV_N(r32_s01_GPREV_N), .PPREV_N(r32_s01_PPREV_N));
    ogsp_cm2_1 r32_s02 (.GG_N(r32_s02_GG_N), .GP_N(r32_s02_GP_N), .G_N(r32_s02_G_N), .P_N(r32_s02_P_N), .GPREV_N(r32_s02_GPREV_N), .PPREV_N(r32_s02_PPREV_N));
    sg13g2_nand2_1 r32_s03 (.Y(r32_s03_Y), .A(r32_s03_A), .B(r32_s03_B));
    ogsp_cm2_1 r32_s04 (.GG_N(r32_s04_GG_N), .GP_N(r32_s04_GP_N), .G_N(r32_s04_G_N), .P_N(r32_s04_P_N), .GPREV_N(r32_s04_GPREV_N), .PPREV_N(r32_s04_PPREV_N));
    sg13g2_and2_1 r32_s05 (.A(r32_s05_A), .B(r32_s05_B), .X(r32_s05_X));
    ogsp_cm2_1 r32_s06 (.GG_N(r32_s06_GG_N), .GP_N(r32_s06_GP_N), .G_N(r32_s06_G_N), .P_N(r32_s06_P_N), .GPREV_N(r32_s06_GPREV_N), .PPREV_N(r32_s06_PPREV_N));
    sg13g2_inv_1 r32_s07 (.Y(r32_s07_Y), .A(r32_s07_A));
    ogsp_cm2_1 r32_s08 (.GG_N(r32_s08_GG_N), .GP_N(r32_s08_GP_N), .G_N(r32_s08_G_N), .P_N(r32_s08_P_N), .GPREV_N(r32_s08_GPREV_N), .PPREV_N(r32_s08_PPREV_N));
    ogsp_cm2_1 r32_s09 (.GG_N(r32_s09_GG_N), .GP_N(r32_s09_GP_N), .G_N(r32_s09_G_N), .P_N(r32_s09_P_N), .GPREV_N(r32_s09_GPREV_N), .PPREV_N(r32_s09_PPREV_N));
    sg13g2_nand2_1 r32_s10 (.Y(r32_s10_Y), .A(r32_s10_A), .B(r32_s10_B));
    ogsp_cm2_1 r32_s11 (.GG_N(r32_s11_GG_N), .GP_N(r32_s11_GP_N), .G_N(r32_s11_G_N), .P_N(r32_s11_P_N), .GPREV_N(r32_s11_GPREV_N), .PPREV_N(r32_s11_PPREV_N));
    sg13g2_and2_1 r32_s12 (.A(r32_s12_A), .B(r32_s12_B), .X(r32_s12_X));
    ogsp_cm2_1 r32_s13 (.GG_N(r32_s13_GG_N), .GP_N(r32_s13_GP_N), .G_N(r32_s13_G_N), .P_N(r32_s13_P_N), .GPREV_N(r32_s13_GPREV_N), .PPREV_N(r32_s13_PPREV_N));
    sg13g2_inv_1 r32_s14 (.Y(r32_s14_Y), .A(r32_s14_A));
    ogsp_cm2_1 r32_s15 (.GG_N(r32_s15_GG_N), .GP_N(r32_s15_GP_N), .G_N(r32_s15_G_N), .P_N(r32_s15_P_N), .GPREV_N(r32_s15_GPREV_N), .PPREV_N(r32_s15_PPREV_N));
    ogsp_cm2_1 r32_s16 (.GG_N(r32_s16_GG_N), .GP_N(r32_s16_GP_N), .G_N(r32_s16_G_N), .P_N(r32_s16_P_N), .GPREV_N(r32_s16_GPREV_N), .PPREV_N(r32_s16_PPREV_N));
    ogsp_cm2_1 r32_s17 (.GG_N(r32_s17_GG_N), .GP_N(r32_s17_GP_N), .G_N(r32_s17_G_N), .P_N(r32_s17_P_N), .GPREV_N(r32_s17_GPREV_N), .PPREV_N(r32_s17_PPREV_N));
    sg13g2_inv_1 r33_s00 (.Y(r33_s00_Y), .A(r33_s00_A));
    ogsp_cm2_1 r33_s01 (.GG_N(r33_s01_GG_N), .GP_N(r33_s01_GP_N), .G_N(r33_s01_G_N), .P_N(r33_s01_P_N), .GPREV_N(r33_s01_GPREV_N), .PPREV_N(r33_s01_PPREV_N));
    ogsp_cm2_1 r33_s02 (.GG_N(r33_s02_GG_N), .GP_N(r33_s02_GP_N), .G_N(r33_s02_G_N), .P_N(r33_s02_P_N), .GPREV_N(r33_s02_GPREV_N), .PPREV_N(r33_s02_PPREV_N));
    sg13g2_nand2_1 r33_s03 (.Y(r33_s03_Y), .A(r33_s03_A), .B(r33_s03_B));
    ogsp_cm2_1 r33_s04 (.GG_N(r33_s04_GG_N), .GP_N(r33_s04_GP_N), .G_N(r33_s04_G_N), .P_N(r33_s04_P_N), .GPREV_N(r33_s04_GPREV_N), .PPREV_N(r33_s04_PPREV_N));
    sg13g2_and2_1 r33_s05 (.A(r33_s05_A), .B(r33_s05_B), .X(r33_s05_X));
    ogsp_cm2_1 r33_s06 (.GG_N(r33_s06_GG_N), .GP_N(r33_s06_GP_N), .G_N(r33_s06_G_N), .P_N(r33_s06_P_N), .GPREV_N(r33_s06_GPREV_N), .PPREV_N(r33_s06_PPREV_N));
    sg13g2_inv_1 r33_s07 (.Y(r33_s07_Y), .A(r33_s07_A));
    ogsp_cm2_1 r33_s08 (.GG_N(r33_s08_GG_N), .GP_N(r33_s08_GP_N), .G_N(r33_s08_G_N), .P_N(r33_s08_P_N), .GPREV_N(r33_s08_GPREV_N), .PPREV_N(r33_s08_PPREV_N));
    ogsp_cm2_1 r33_s09 (.GG_N(r33_s09_GG_N), .GP_N(r33_s09_GP_N), .G_N(r33_s09_G_N), .P_N(r33_s09_P_N), .GPREV_N(r33_s09_GPREV_N), .PPREV_N(r33_s09_PPREV_N));
    sg13g2_nand2_1 r33_s10 (.Y(r33_s10_Y), .A(r33_s10_A), .B(r33_s10_B));
    ogsp_cm2_1 r33_s11 (.GG_N(r33_s11_GG_N), .GP_N(r33_s11_GP_N), .G_N(r33_s11_G_N), .P_N(r33_s11_P_N), .GPREV_N(r33_s11_GPREV_N), .PPREV_N(r33_s11_PPREV_N));
    sg13g2_and2_1 r33_s12 (.A(r33_s12_A), .B(r33_s12_B), .X(r33_s12_X));
    ogsp_cm2_1 r33_s13 (.GG_N(r33_s13_GG_N), .GP_N(r33_s13_GP_N), .G_N(r33_s13_G_N), .P_N(r33_s13_P_N), .GPREV_N(r33_s13_GPREV_N), .PPREV_N(r33_s13_PPREV_N));
    sg13g2_inv_1 r33_s14 (.Y(r33_s14_Y), .A(r33_s14_A));
    ogsp_cm2_1 r33_s15 (.GG_N(r33_s15_GG_N), .GP_N(r33_s15_GP_N), .G_N(r33_s15_G_N), .P_N(r33_s15_P_N), .GPREV_N(r33_s15_GPREV_N), .PPREV_N(r33_s15_PPREV_N));
    ogsp_cm2_1 r33_s16 (.GG_N(r33_s16_GG_N), .GP_N(r33_s16_GP_N), .G_N(r33_s16_G_N), .P_N(r33_s16_P_N), .GPREV_N(r33_s16_GPREV_N), .PPREV_N(r33_s16_PPREV_N));
    ogsp_cm2_1 r33_s17 (.GG_N(r33_s17_GG_N), .GP_N(r33_s17_GP_N), .G_N(r33_s17_G_N), .P_N(r33_s17_P_N), .GPREV_N(r33_s17_GPREV_N), .PPREV_N(r33_s17_PPREV_N));
    sg13g2_inv_1 r36_s00 (.Y(r36_s00_Y), .A(r36_s00_A));
    ogsp_cm2_2 r36_s01 (.GG_N(r36_s01_GG_N), .GP_N(r36_s01_GP_N), .G_N(r36_s01_G_N), .P_N(r36_s01_P_N), .GPREV_N(r36_s01_GPREV_N), .PPREV_N(r36_s01_PPREV_N));
    ogsp_cm2_2 r36_s02 (.GG_N(r36_s02_GG_N), .GP_N(r36_s02_GP_N), .G_N(r36_s02_G_N), .P_N(r36_s02_P_N), .GPREV_N(r36_s02_GPREV_N), .PPREV_N(r36_s02_PPREV_N));
    sg13g2_nand2_1 r36_s03 (.Y(r36_s03_Y), .A(r36_s03_A), .B(r36_s03_B));
    ogsp_cm2_2 r36_s04 (.GG_N(r36_s04_GG_N), .GP_N(r36_s04_GP_N), .G_N(r36_s04_G_N), .P_N(r36_s04_P_N), .GPREV_N(r36_s04_GPREV_N), .PPREV_N(r36_s04_PPREV_N));
    sg13g2_and2_1 r36_s05 (.A(r36_s05_A), .B(r36_s05_B), .X(r36_s05_X));
    ogsp_cm2_2 r36_s06 (.GG_N(r36_s06_GG_N), .GP_N(r36_s06_GP_N), .G_N(r36_s06_G_N), .P_N(r36_s06_P_N), .GPREV_N(r36_s06_GPREV_N), .PPREV_N(r36_s06_PPREV_N));
    sg13g2_inv_1 r36_s07 (.Y(r36_s07_Y), .A(r36_s07_A));
    ogsp_cm2_2 r36_s08 (.GG_N(r36_s08_GG_N), .GP_N(r36_s08_GP_N), .G_N(r36_s08_G_N), .P_N(r36_s08_P_N), .GPREV_N(r36_s08_GPREV_N), .PPREV_N(r36_s08_PPREV_N));
    ogsp_cm2_2 r36_s09 (.GG_N(r36_s09_GG_N), .GP_N(r36_s09_GP_N), .G_N(r36_s09_G_N), .P_N(r36_s09_P_N), .GPREV_N(r36_s09_GPREV_N), .PPREV_N(r36_s09_PPREV_N));
    sg13g2_nand2_1 r36_s10 (.Y(r36_s10_Y), .A(r36_s10_A), .B(r36_s10_B));
    ogsp_cm2_2 r36_s11 (.GG_N(r36_s11_GG_N), .GP_N(r36_s11_GP_N), .G_N(r36_s11_G_N), .P_N(r36_s11_P_N), .GPREV_N(r36_s11_GPREV_N), .PPREV_N(r36_s11_PPREV_N));
    sg13g2_and2_1 r36_s12 (.A(r36_s12_A), .B(r36_s12_B), .X(r36_s12_X));
    ogsp_cm2_2 r36_s13 (.GG_N(r36_s13_GG_N), .GP_N(r36_s13_GP_N), .G_N(r36_s13_G_N), .P_N(r36_s13_P_N), .GPREV_N(r36_s13_GPREV_N), .PPREV_N(r36_s13_PPREV_N));
    sg13g2_inv_1 r36_s14 (.Y(r36_s14_Y), .A(r36_s14_A));
    ogsp_cm2_2 r36_s15 (.GG_N(r36_s15_GG_N), .GP_N(r36_s15_GP_N), .G_N(r36_s15_G_N), .P_N(r36_s15_P_N), .GPREV_N(r36_s15_GPREV_N), .PPREV_N(r36_s15_PPREV_N));
    ogsp_cm2_2 r36_s16 (.GG_N(r36_s16_GG_N), .GP_N(r36_s16_GP_N), .G_N(r36_s16_G_N), .P_N(r36_s16_P_N), .GPREV_N(r36_s16_GPREV_N), .PPREV_N(r36_s16_PPREV_N));
    ogsp_cm2_2 r36_s17 (.GG_N(r36_s17_GG_N), .GP_N(r36_s17_GP_N), .G_N(r36_s17_G_N), .P_N(r36_s17_P_N), .GPREV_N(r36_s17_GPREV_N), .PPREV_N(r36_s17_PPREV_N));
    sg13g2_inv_1 r37_s00 (.Y(r37_s00_Y), .A(r37_s00_A));
    ogsp_cm2_2 r37_s01 (.GG_N(r37_s01_GG_N), .GP_N(r37_s01_GP_N), .G_N(r37_s01_G_N), .P_N(r37_s01_P_N), .GPREV_N(r37_s01_GPREV_N), .PPREV_N(r37_s01_PPREV_N));
    ogsp_cm2_2 r37_s02 (.GG_N(r37_s02_GG_N), .GP_N(r37_s02_GP_N), .G_N(r37_s02_G_N), .P_N(r37_s02_P_N), .GPREV_N(r37_s02_GPREV_N), .PPREV_N(r37_s02_PPREV_N));
    sg13g2_nand2_1 r37_s03 (.Y(r37_s03_Y), .A(r37_s03_A), .B(r37_s03_B));
    ogsp_cm2_2 r37_s04 (.GG_N(r37_s04_GG_N), .GP_N(r37_s04_GP_N), .G_N(r37_s04_G_N), .P_N(r37_s04_P_N), .GPREV_N(r37_s04_GPREV_N), .PPREV_N(r37_s04_PPREV_N));
    sg13g2_and2_1 r37_s05 (.A(r37_s05_A), .B(r37_s05_B), .X(r37_s05_X));
    ogsp_cm2_2 r37_s06 (.GG_N(r37_s06_GG_N), .GP_N(r37_s06_GP_N), .G_N(r37_s06_G_N), .P_N(r37_s06_P_N), .GPREV_N(r37_s06_GPREV_N), .PPREV_N(r37_s06_PPREV_N));
    sg13g2_inv_1 r37_s07 (.Y(r37_s07_Y), .A(r37_s07_A));
    ogsp_cm2_2 r37_s08 (.GG_N(r37_s08_GG_N), .GP_N(r37_s08_GP_N), .G_N(r37_s08_G_N), .P_N(r37_s08_P_N), .GPREV_N(r37_s08_GPREV_N), .PPREV_N(r37_s08_PPREV_N));
    ogsp_cm2_2 r37_s09 (.GG_N(r37_s09_GG_N), .GP_N(r37_s09_GP_N), .G_N(r37_s09_G_N), .P_N(r37_s09_P_N), .GPREV_N(r37_s09_GPREV_N), .PPREV_N(r37_s09_PPREV_N));
    sg13g2_nand2_1 r37_s10 (.Y(r37_s10_Y), .A(r37_s10_A), .B(r37_s10_B));
    ogsp_cm2_2 r37_s11 (.GG_N(r37_s11_GG_N), .GP_N(r37_s11_GP_N), .G_N(r37_s11_G_N), .P_N(r37_s11_P_N), .GPREV_N(r37_s11_GPREV_N), .PPREV_N(r37_s11_PPREV_N));
    sg13g2_and2_1 r37_s12 (.A(r37_s12_A), .B(r37_s12_B), .X(r37_s12_X));
    ogsp_cm2_2 r37_s13 (.GG_N(r37_s13_GG_N), .GP_N(r37_s13_GP_N), .G_N(r37_s13_G_N), .P_N(r37_s13_P_N), .GPREV_N(r37_s13_GPREV_N), .PPREV_N(r37_s13_PPREV_N));
    sg13g2_inv_1 r37_s14 (.Y(r37_s14_Y), .A(r37_s14_A));
    ogsp_cm2_2 r37_s15 (.GG_N(r37_s15_GG_N), .GP_N(r37_s15_GP_N), .G_N(r37_s15_G_N), .P_N(r37_s15_P_N), .GPREV_N(r37_s15_GPREV_N), .PPREV_N(r37_s15_PPREV_N));
    ogsp_cm2_2 r37_s16 (.GG_N(r37_s16_GG_N), .GP_N(r37_s16_GP_N), .G_N(r37_s16_G_N), .P_N(r37_s16_P_N), .GPREV_N(r37_s16_GPREV_N), .PPREV_N(r37_s16_PPREV_N));
    ogsp_cm2_2 r37_s17 (.GG_N(r37_s17_GG_N), .GP_N(r37_s17_GP_N), .G_N(r37_s17_G_N), .P_N(r37_s17_P_N), .GPREV_N(r37_s17_GPREV_N), .PPREV_N(r37_s17_PPREV_N));
    sg13g2_inv_1 r40_s00 (.Y(r40_s00_Y), .A(r40_s00_A));
    ogsp_fa_1 r40_s01 (.CO_N(r40_s01_CO_N), .S_N(r40_s01_S_N), .A(r40_s01_A), .B(r40_s01_B), .CI(r40_s01_CI));
    ogsp_fa_1 r40_s02 (.CO_N(r40_s02_CO_N), .S_N(r40_s02_S_N), .A(r40_s02_A), .B(r40_s02_B), .CI(r40_s02_CI));
    sg13g2_nand2_1 r40_s03 (.Y(r40_s03_Y), .A(r40_s03_A), .B(r40_s03_B));
    ogsp_fa_1 r40_s04 (.CO_N(r40_s04_CO_N), .S_N(r40_s04_S_N), .A(r40_s04_A), .B(r40_s04_B), .CI(r40_s04_CI));
    sg13g2_and2_1 r40_s05 (.A(r40_s05_A), .B(r40_s05_B), .X(r40_s05_X));
    ogsp_fa_1 r40_s06 (.CO_N(r40_s06_CO_N), .S_N(r40_s06_S_N), .A(r40_s06_A), .B(r40_s06_B), .CI(r40_s06_CI));
    sg13g2_inv_1 r40_s07 (.Y(r40_s07_Y), .A(r40_s07_A));
    ogsp_fa_1 r40_s08 (.CO_N(r40_s08_CO_N), .S_N(r40_s08_S_N), .A(r40_s08_A), .B(r40_s08_B), .CI(r40_s08_CI));
    ogsp_fa_1 r40_s09 (.CO_N(r40_s09_CO_N), .S_N(r40_s09_S_N), .A(r40_s09_A), .B(r40_s09_B), .CI(r40_s09_CI));
    sg13g2_nand2_1 r40_s10 (.Y(r40_s10_Y), .A(r40_s10_A), .B(r40_s10_B));
    ogsp_fa_1 r40_s11 (.CO_N(r40_s11_CO_N), .S_N(r40_s11_S_N), .A(r40_s11_A), .B(r40_s11_B), .CI(r40_s11_CI));
    sg13g2_and2_1 r40_s12 (.A(r40_s12_A), .B(r40_s12_B), .X(r40_s12_X));
    ogsp_fa_1 r40_s13 (.CO_N(r40_s13_CO_N), .S_N(r40_s13_S_N), .A(r40_s13_A), .B(r40_s13_B), .CI(r40_s13_CI));
    sg13g2_inv_1 r40_s14 (.Y(r40_s14_Y), .A(r40_s14_A));
    ogsp_fa_1 r40_s15 (.CO_N(r40_s15_CO_N), .S_N(r40_s15_S_N), .A(r40_s15_A), .B(r40_s15_B), .CI(r40_s15_CI));
    ogsp_fa_1 r40_s16 (.CO_N(r40_s16_CO_N), .S_N(r40_s16_S_N), .A(r40_s16_A), .B(r40_s16_B), .CI(r40_s16_CI));
    ogsp_fa_1 r40_s17 (.CO_N(r40_s17_CO_N), .S_N(r40_s17_S_N), .A(r40_s17_A), .B(r40_s17_B), .CI(r40_s17_CI));
    sg13g2_inv_1 r41_s00 (.Y(r41_s00_Y), .A(r41_s00_A));
    ogsp_fa_1 r41_s01 (.CO_N(r41_s01_CO_N), .S_N(r41_s01_S_N), .A(r41_s01_A), .B(r41_s01_B), .CI(r41_s01_CI));
    ogsp_fa_1 r41_s02 (.CO_N(r41_s02_CO_N), .S_N(r41_s02_S_N), .A(r41_s02_A), .B(r41_s02_B), .CI(r41_s02_CI));
    sg13g2_nand2_1 r41_s03 (.Y(r41_s03_Y), .A(r41_s03_A), .B(r41_s03_B));
    ogsp_fa_1 r41_s04 (.CO_N(r41_s04_CO_N), .S_N(r41_s04_S_N), .A(r41_s04_A), .B(r41_s04_B), .CI(r41_s04_CI));
    sg13g2_and2_1 r41_s05 (.A(r41_s05_A), .B(r41_s05_B), .X(r41_s05_X));
    ogsp_fa_1 r41_s06 (.CO_N(r41_s06_CO_N), .S_N(r41_s06_S_N), .A(r41_s06_A), .B(r41_s06_B), .CI(r41_s06_CI));
    sg13g2_inv_1 r41_s07 (.Y(r41_s07_Y), .A(r41_s07_A));
    ogsp_fa_1 r41_s08 (.CO_N(r41_s08_CO_N), .S_N(r41_s08_S_N), .A(r41_s08_A), .B(r41_s08_B), .CI(r41_s08_CI));
    ogsp_fa_1 r41_s09 (.CO_N(r41_s09_CO_N), .S_N(r41_s09_S_N), .A(r41_s09_A), .B(r41_s09_B), .CI(r41_s09_CI));
    sg13g2_nand2_1 r41_s10 (.Y(r41_s10_Y), .A(r41_s10_A), .B(r41_s10_B));
    ogsp_fa_1 r41_s11 (.CO_N(r41_s11_CO_N), .S_N(r41_s11_S_N), .A(r41_s11_A), .B(r41_s11_B), .CI(r41_s11_CI));
    sg13g2_and2_1 r41_s12 (.A(r41_s12_A), .B(r41_s12_B), .X(r41_s12_X));
    ogsp_fa_1 r41_s13 (.CO_N(r41_s13_CO_N), .S_N(r41_s13_S_N), .A(r41_s13_A), .B(r41_s13_B), .CI(r41_s13_CI));
    sg13g2_inv_1 r41_s14 (.Y(r41_s14_Y), .A(r41_s14_A));
    ogsp_fa_1 r41_s15 (.CO_N(r41_s15_CO_N), .S_N(r41_s15_S_N), .A(r41_s15_A), .B(r41_s15_B), .CI(r41_s15_CI));
    ogsp_fa_1 r41_s16 (.CO_N(r41_s16_CO_N), .S_N(r41_s16_S_N), .A(r41_s16_A), .B(r41_s16_B), .CI(r41_s16_CI));
    ogsp_fa_1 r41_s17 (.CO_N(r41_s17_CO_N), .S_N(r41_s17_S_N), .A(r41_s17_A), .B(r41_s17_B), .CI(r41_s17_CI));
    sg13g2_inv_1 r44_s00 (.Y(r44_s00_Y), .A(r44_s00_A));
    ogsp_tgmux2_1 r44_s01 (.X(r44_s01_X), .A0(r44_s01_A0), .A1(r44_s01_A1), .S(r44_s01_S));
    ogsp_tgmux2_1 r44_s02 (.X(r44_s02_X), .A0(r44_s02_A0), .A1(r44_s02_A1), .S(r44_s02_S));
    sg13g2_nand2_1 r44_s03 (.Y(r44_s03_Y), .A(r44_s03_A), .B(r44_s03_B));
    ogsp_tgmux2_1 r44_s04 (.X(r44_s04_X), .A0(r44_s04_A0), .A1(r44_s04_A1), .S(r44_s04_S));
    sg13g2_and2_1 r44_s05 (.A(r44_s05_A), .B(r44_s05_B), .X(r44_s05_X));
    ogsp_tgmux2_1 r44_s06 (.X(r44_s06_X), .A0(r44_s06_A0), .A1(r44_s06_A1), .S(r44_s06_S));
    sg13g2_inv_1 r44_s07 (.Y(r44_s07_Y), .A(r44_s07_A));
    ogsp_tgmux2_1 r44_s08 (.X(r44_s08_X), .A0(r44_s08_A0), .A1(r44_s08_A1), .S(r44_s08_S));
    ogsp_tgmux2_1 r44_s09 (.X(r44_s09_X), .A0(r44_s09_A0), .A1(r44_s09_A1), .S(r44_s09_S));
    sg13g2_nand2_1 r44_s10 (.Y(r44_s10_Y), .A(r44_s10_A), .B(r44_s10_B));
    ogsp_tgmux2_1 r44_s11 (.X(r44_s11_X), .A0(r44_s11_A0), .A1(r44_s11_A1), .S(r44_s11_S));
    sg13g2_and2_1 r44_s12 (.A(r44_s12_A), .B(r44_s12_B), .X(r44_s12_X));
    ogsp_tgmux2_1 r44_s13 (.X(r44_s13_X), .A0(r44_s13_A0), .A1(r44_s13_A1), .S(r44_s13_S));
    sg13g2_inv_1 r44_s14 (.Y(r44_s14_Y), .A(r44_s14_A));
    ogsp_tgmux2_1 r44_s15 (.X(r44_s15_X), .A0(r44_s15_A0), .A1(r44_s15_A1), .S(r44_s15_S));
    ogsp_tgmux2_1 r44_s16 (.X(r44_s16_X), .A0(r44_s16_A0), .A1(r44_s16_A1), .S(r44_s16_S));
    ogsp_tgmux2_1 r44_s17 (.X(r44_s17_X), .A0(r44_s17_A0), .A1(r44_s17_A1), .S(r44_s17_S));
    sg13g2_inv_1 r45_s00 (.Y(r45_s00_Y), .A(r45_s00_A));
    ogsp_tgmux2_1 r45_s01 (.X(r45_s01_X), .A0(r45_s01_A0), .A1(r45_s01_A1), .S(r45_s01_S));
    ogsp_tgmux2_1 r45_s02 (.X(r45_s02_X), .A0(r45_s02_A0), .A1(r45_s02_A1), .S(r45_s02_S));
    sg13g2_nand2_1 r45_s03 (.Y(r45_s03_Y), .A(r45_s03_A), .B(r45_s03_B));
    ogsp_tgmux2_1 r45_s04 (.X(r45_s04_X), .A0(r45_s04_A0), .A1(r45_s04_A1), .S(r45_s04_S));
    sg13g2_and2_1 r45_s05 (.A(r45_s05_A), .B(r45_s05_B), .X(r45_s05_X));
    ogsp_tgmux2_1 r45_s06 (.X(r45_s06_X), .A0(r45_s06_A0), .A1(r45_s06_A1), .S(r45_s06_S));
    sg13g2_inv_1 r45_s07 (.Y(r45_s07_Y), .A(r45_s07_A));
    ogsp_tgmux2_1 r45_s08 (.X(r45_s08_X), .A0(r45_s08_A0), .A1(r45_s08_A1), .S(r45_s08_S));
    ogsp_tgmux2_1 r45_s09 (.X(r45_s09_X), .A0(r45_s09_A0), .A1(r45_s09_A1), .S(r45_s09_S));
    sg13g2_nand2_1 r45_s10 (.Y(r45_s10_Y), .A(r45_s10_A), .B(r45_s10_B));
    ogsp_tgmux2_1 r45_s11 (.X(r45_s11_X), .A0(r45_s11_A0), .A1(r45_s11_A1), .S(r45_s11_S));
    sg13g2_and2_1 r45_s12 (.A(r45_s12_A), .B(r45_s12_B), .X(r45_s12_X));
    ogsp_tgmux2_1 r45_s13 (.X(r45_s13_X), .A0(r45_s13_A0), .A1(r45_s13_A1), .S(r45_s13_S));
    sg13g2_inv_1 r45_s14 (.Y(r45_s14_Y), .A(r45_s14_A));
    ogsp_tgmux2_1 r45_s15 (.X(r45_s15_X), .A0(r45_s15_A0), .A1(r45_s15_A1), .S(r45_s15_S));
    ogsp_tgmux2_1 r45_s16 (.X(r45_s16_X), .A0(r45_s16_A0), .A1(r45_s16_A1), .S(r45_s16_S));
    ogsp_tgmux2_1 r45_s17 (.X(r45_s17_X), .A0(r45_s17_A0), .A1(r45_s17_A1), .S(r45_s17_S));

endmodule
