// ------------------------------------------------------------------------------
// pinaccess.v : pin-access array, written by blocks/pinaccess/pinaccess.tcl
// ------------------------------------------------------------------------------

module pinaccess (
    r26_s00_Y,
    r26_s00_A,
    r26_s01_G_N,
    r26_s01_P_N,
    r26_s01_A_N,
    r26_s01_B_N,
    r26_s02_G_N,
    r26_s02_P_N,
    r26_s02_A_N,
    r26_s02_B_N,
    r26_s03_Y,
    r26_s03_A,
    r26_s03_B,
    r26_s04_G_N,
    r26_s04_P_N,
    r26_s04_A_N,
    r26_s04_B_N,
    r26_s05_A,
    r26_s05_B,
    r26_s05_X,
    r26_s06_G_N,
    r26_s06_P_N,
    r26_s06_A_N,
    r26_s06_B_N,
    r26_s07_Y,
    r26_s07_A,
    r26_s08_G_N,
    r26_s08_P_N,
    r26_s08_A_N,
    r26_s08_B_N,
    r26_s09_G_N,
    r26_s09_P_N,
    r26_s09_A_N,
    r26_s09_B_N,
    r26_s10_Y,
    r26_s10_A,
    r26_s10_B,
    r26_s11_G_N,
    r26_s11_P_N,
    r26_s11_A_N,
    r26_s11_B_N,
    r26_s12_A,
    r26_s12_B,
    r26_s12_X,
    r26_s13_G_N,
    r26_s13_P_N,
    r26_s13_A_N,
    r26_s13_B_N,
    r26_s14_Y,
    r26_s14_A,
    r26_s15_G_N,
    r26_s15_P_N,
    r26_s15_A_N,
    r26_s15_B_N,
    r26_s16_G_N,
    r26_s16_P_N,
    r26_s16_A_N,
    r26_s16_B_N,
    r26_s17_G_N,
    r26_s17_P_N,
    r26_s17_A_N,
    r26_s17_B_N,
    r27_s00_Y,
    r27_s00_A,
    r27_s01_G_N,
    r27_s01_P_N,
    r27_s01_A_N,
    r27_s01_B_N,
    r27_s02_G_N,
    r27_s02_P_N,
    r27_s02_A_N,
    r27_s02_B_N,
    r27_s03_Y,
    r27_s03_A,
    r27_s03_B,
    r27_s04_G_N,
    r27_s04_P_N,
    r27_s04_A_N,
    r27_s04_B_N,
    r27_s05_A,
    r27_s05_B,
    r27_s05_X,
    r27_s06_G_N,
    r27_s06_P_N,
    r27_s06_A_N,
    r27_s06_B_N,
    r27_s07_Y,
    r27_s07_A,
    r27_s08_G_N,
    r27_s08_P_N,
    r27_s08_A_N,
    r27_s08_B_N,
    r27_s09_G_N,
    r27_s09_P_N,
    r27_s09_A_N,
    r27_s09_B_N,
    r27_s10_Y,
    r27_s10_A,
    r27_s10_B,
    r27_s11_G_N,
    r27_s11_P_N,
    r27_s11_A_N,
    r27_s11_B_N,
    r27_s12_A,
    r27_s12_B,
    r27_s12_X,
    r27_s13_G_N,
    r27_s13_P_N,
    r27_s13_A_N,
    r27_s13_B_N,
    r27_s14_Y,
    r27_s14_A,
    r27_s15_G_N,
    r27_s15_P_N,
    r27_s15_A_N,
    r27_s15_B_N,
    r27_s16_G_N,
    r27_s16_P_N,
    r27_s16_A_N,
    r27_s16_B_N,
    r27_s17_G_N,
    r27_s17_P_N,
    r27_s17_A_N,
    r27_s17_B_N,
    r30_s00_Y,
    r30_s00_A,
    r30_s01_GG_N,
    r30_s01_GP_N,
    r30_s01_G_N,
    r30_s01_P_N,
    r30_s01_GPREV_N,
    r30_s01_PPREV_N,
    r30_s02_GG_N,
    r30_s02_GP_N,
    r30_s02_G_N,
    r30_s02_P_N,
    r30_s02_GPREV_N,
    r30_s02_PPREV_N,
    r30_s03_Y,
    r30_s03_A,
    r30_s03_B,
    r30_s04_GG_N,
    r30_s04_GP_N,
    r30_s04_G_N,
    r30_s04_P_N,
    r30_s04_GPREV_N,
    r30_s04_PPREV_N,
    r30_s05_A,
    r30_s05_B,
    r30_s05_X,
    r30_s06_GG_N,
    r30_s06_GP_N,
    r30_s06_G_N,
    r30_s06_P_N,
    r30_s06_GPREV_N,
    r30_s06_PPREV_N,
    r30_s07_Y,
    r30_s07_A,
    r30_s08_GG_N,
    r30_s08_GP_N,
    r30_s08_G_N,
    r30_s08_P_N,
    r30_s08_GPREV_N,
    r30_s08_PPREV_N,
    r30_s09_GG_N,
    r30_s09_GP_N,
    r30_s09_G_N,
    r30_s09_P_N,
    r30_s09_GPREV_N,
    r30_s09_PPREV_N,
    r30_s10_Y,
    r30_s10_A,
    r30_s10_B,
    r30_s11_GG_N,
    r30_s11_GP_N,
    r30_s11_G_N,
    r30_s11_P_N,
    r30_s11_GPREV_N,
    r30_s11_PPREV_N,
    r30_s12_A,
    r30_s12_B,
    r30_s12_X,
    r30_s13_GG_N,
    r30_s13_GP_N,
    r30_s13_G_N,
    r30_s13_P_N,
    r30_s13_GPREV_N,
    r30_s13_PPREV_N,
    r30_s14_Y,
    r30_s14_A,
    r30_s15_GG_N,
    r30_s15_GP_N,
    r30_s15_G_N,
    r30_s15_P_N,
    r30_s15_GPREV_N,
    r30_s15_PPREV_N,
    r30_s16_GG_N,
    r30_s16_GP_N,
    r30_s16_G_N,
    r30_s16_P_N,
    r30_s16_GPREV_N,
    r30_s16_PPREV_N,
    r30_s17_GG_N,
    r30_s17_GP_N,
    r30_s17_G_N,
    r30_s17_P_N,
    r30_s17_GPREV_N,
    r30_s17_PPREV_N,
    r31_s00_Y,
    r31_s00_A,
    r31_s01_GG_N,
    r31_s01_GP_N,
    r31_s01_G_N,
    r31_s01_P_N,
    r31_s01_GPREV_N,
    r31_s01_PPREV_N,
    r31_s02_GG_N,
    r31_s02_GP_N,
    r31_s02_G_N,
    r31_s02_P_N,
    r31_s02_GPREV_N,
    r31_s02_PPREV_N,
    r31_s03_Y,
    r31_s03_A,
    r31_s03_B,
    r31_s04_GG_N,
    r31_s04_GP_N,
    r31_s04_G_N,
    r31_s04_P_N,
    r31_s04_GPREV_N,
    r31_s04_PPREV_N,
    r31_s05_A,
    r31_s05_B,
    r31_s05_X,
    r31_s06_GG_N,
    r31_s06_GP_N,
    r31_s06_G_N,
    r31_s06_P_N,
    r31_s06_GPREV_N,
    r31_s06_PPREV_N,
    r31_s07_Y,
    r31_s07_A,
    r31_s08_GG_N,
    r31_s08_GP_N,
    r31_s08_G_N,
    r31_s08_P_N,
    r31_s08_GPREV_N,
    r31_s08_PPREV_N,
    r31_s09_GG_N,
    r31_s09_GP_N,
    r31_s09_G_N,
    r31_s09_P_N,
    r31_s09_GPREV_N,
    r31_s09_PPREV_N,
    r31_s10_Y,
    r31_s10_A,
    r31_s10_B,
    r31_s11_GG_N,
    r31_s11_GP_N,
    r31_s11_G_N,
    r31_s11_P_N,
    r31_s11_GPREV_N,
    r31_s11_PPREV_N,
    r31_s12_A,
    r31_s12_B,
    r31_s12_X,
    r31_s13_GG_N,
    r31_s13_GP_N,
    r31_s13_G_N,
    r31_s13_P_N,
    r31_s13_GPREV_N,
    r31_s13_PPREV_N,
    r31_s14_Y,
    r31_s14_A,
    r31_s15_GG_N,
    r31_s15_GP_N,
    r31_s15_G_N,
    r31_s15_P_N,
    r31_s15_GPREV_N,
    r31_s15_PPREV_N,
    r31_s16_GG_N,
    r31_s16_GP_N,
    r31_s16_G_N,
    r31_s16_P_N,
    r31_s16_GPREV_N,
    r31_s16_PPREV_N,
    r31_s17_GG_N,
    r31_s17_GP_N,
    r31_s17_G_N,
    r31_s17_P_N,
    r31_s17_GPREV_N,
    r31_s17_PPREV_N,
    r34_s00_Y,
    r34_s00_A,
    r34_s01_GG_N,
    r34_s01_GP_N,
    r34_s01_G_N,
    r34_s01_P_N,
    r34_s01_GPREV_N,
    r34_s01_PPREV_N,
    r34_s02_GG_N,
    r34_s02_GP_N,
    r34_s02_G_N,
    r34_s02_P_N,
    r34_s02_GPREV_N,
    r34_s02_PPREV_N,
    r34_s03_Y,
    r34_s03_A,
    r34_s03_B,
    r34_s04_GG_N,
    r34_s04_GP_N,
    r34_s04_G_N,
    r34_s04_P_N,
    r34_s04_GPREV_N,
    r34_s04_PPREV_N,
    r34_s05_A,
    r34_s05_B,
    r34_s05_X,
    r34_s06_GG_N,
    r34_s06_GP_N,
    r34_s06_G_N,
    r34_s06_P_N,
    r34_s06_GPREV_N,
    r34_s06_PPREV_N,
    r34_s07_Y,
    r34_s07_A,
    r34_s08_GG_N,
    r34_s08_GP_N,
    r34_s08_G_N,
    r34_s08_P_N,
    r34_s08_GPREV_N,
    r34_s08_PPREV_N,
    r34_s09_GG_N,
    r34_s09_GP_N,
    r34_s09_G_N,
    r34_s09_P_N,
    r34_s09_GPREV_N,
    r34_s09_PPREV_N,
    r34_s10_Y,
    r34_s10_A,
    r34_s10_B,
    r34_s11_GG_N,
    r34_s11_GP_N,
    r34_s11_G_N,
    r34_s11_P_N,
    r34_s11_GPREV_N,
    r34_s11_PPREV_N,
    r34_s12_A,
    r34_s12_B,
    r34_s12_X,
    r34_s13_GG_N,
    r34_s13_GP_N,
    r34_s13_G_N,
    r34_s13_P_N,
    r34_s13_GPREV_N,
    r34_s13_PPREV_N,
    r34_s14_Y,
    r34_s14_A,
    r34_s15_GG_N,
    r34_s15_GP_N,
    r34_s15_G_N,
    r34_s15_P_N,
    r34_s15_GPREV_N,
    r34_s15_PPREV_N,
    r34_s16_GG_N,
    r34_s16_GP_N,
    r34_s16_G_N,
    r34_s16_P_N,
    r34_s16_GPREV_N,
    r34_s16_PPREV_N,
    r34_s17_GG_N,
    r34_s17_GP_N,
    r34_s17_G_N,
    r34_s17_P_N,
    r34_s17_GPREV_N,
    r34_s17_PPREV_N,
    r35_s00_Y,
    r35_s00_A,
    r35_s01_GG_N,
    r35_s01_GP_N,
    r35_s01_G_N,
    r35_s01_P_N,
    r35_s01_GPREV_N,
    r35_s01_PPREV_N,
    r35_s02_GG_N,
    r35_s02_GP_N,
    r35_s02_G_N,
    r35_s02_P_N,
    r35_s02_GPREV_N,
    r35_s02_PPREV_N,
    r35_s03_Y,
    r35_s03_A,
    r35_s03_B,
    r35_s04_GG_N,
    r35_s04_GP_N,
    r35_s04_G_N,
    r35_s04_P_N,
    r35_s04_GPREV_N,
    r35_s04_PPREV_N,
    r35_s05_A,
    r35_s05_B,
    r35_s05_X,
    r35_s06_GG_N,
    r35_s06_GP_N,
    r35_s06_G_N,
    r35_s06_P_N,
    r35_s06_GPREV_N,
    r35_s06_PPREV_N,
    r35_s07_Y,
    r35_s07_A,
    r35_s08_GG_N,
    r35_s08_GP_N,
    r35_s08_G_N,
    r35_s08_P_N,
    r35_s08_GPREV_N,
    r35_s08_PPREV_N,
    r35_s09_GG_N,
    r35_s09_GP_N,
    r35_s09_G_N,
    r35_s09_P_N,
    r35_s09_GPREV_N,
    r35_s09_PPREV_N,
    r35_s10_Y,
    r35_s10_A,
    r35_s10_B,
    r35_s11_GG_N,
    r35_s11_GP_N,
    r35_s11_G_N,
    r35_s11_P_N,
    r35_s11_GPREV_N,
    r35_s11_PPREV_N,
    r35_s12_A,
    r35_s12_B,
    r35_s12_X,
    r35_s13_GG_N,
    r35_s13_GP_N,
    r35_s13_G_N,
    r35_s13_P_N,
    r35_s13_GPREV_N,
    r35_s13_PPREV_N,
    r35_s14_Y,
    r35_s14_A,
    r35_s15_GG_N,
    r35_s15_GP_N,
    r35_s15_G_N,
    r35_s15_P_N,
    r35_s15_GPREV_N,
    r35_s15_PPREV_N,
    r35_s16_GG_N,
    r35_s16_GP_N,
    r35_s16_G_N,
    r35_s16_P_N,
    r35_s16_GPREV_N,
    r35_s16_PPREV_N,
    r35_s17_GG_N,
    r35_s17_GP_N,
    r35_s17_G_N,
    r35_s17_P_N,
    r35_s17_GPREV_N,
    r35_s17_PPREV_N,
    r38_s00_Y,
    r38_s00_A,
    r38_s01_CO_N,
    r38_s01_S_N,
    r38_s01_A,
    r38_s01_B,
    r38_s01_CI,
    r38_s02_CO_N,
    r38_s02_S_N,
    r38_s02_A,
    r38_s02_B,
    r38_s02_CI,
    r38_s03_Y,
    r38_s03_A,
    r38_s03_B,
    r38_s04_CO_N,
    r38_s04_S_N,
    r38_s04_A,
    r38_s04_B,
    r38_s04_CI,
    r38_s05_A,
    r38_s05_B,
    r38_s05_X,
    r38_s06_CO_N,
    r38_s06_S_N,
    r38_s06_A,
    r38_s06_B,
    r38_s06_CI,
    r38_s07_Y,
    r38_s07_A,
    r38_s08_CO_N,
    r38_s08_S_N,
    r38_s08_A,
    r38_s08_B,
    r38_s08_CI,
    r38_s09_CO_N,
    r38_s09_S_N,
    r38_s09_A,
    r38_s09_B,
    r38_s09_CI,
    r38_s10_Y,
    r38_s10_A,
    r38_s10_B,
    r38_s11_CO_N,
    r38_s11_S_N,
    r38_s11_A,
    r38_s11_B,
    r38_s11_CI,
    r38_s12_A,
    r38_s12_B,
    r38_s12_X,
    r38_s13_CO_N,
    r38_s13_S_N,
    r38_s13_A,
    r38_s13_B,
    r38_s13_CI,
    r38_s14_Y,
    r38_s14_A,
    r38_s15_CO_N,
    r38_s15_S_N,
    r38_s15_A,
    r38_s15_B,
    r38_s15_CI,
    r38_s16_CO_N,
    r38_s16_S_N,
    r38_s16_A,
    r38_s16_B,
    r38_s16_CI,
    r38_s17_CO_N,
    r38_s17_S_N,
    r38_s17_A,
    r38_s17_B,
    r38_s17_CI,
    r39_s00_Y,
    r39_s00_A,
    r39_s01_CO_N,
    r39_s01_S_N,
    r39_s01_A,
    r39_s01_B,
    r39_s01_CI,
    r39_s02_CO_N,
    r39_s02_S_N,
    r39_s02_A,
    r39_s02_B,
    r39_s02_CI,
    r39_s03_Y,
    r39_s03_A,
    r39_s03_B,
    r39_s04_CO_N,
    r39_s04_S_N,
    r39_s04_A,
    r39_s04_B,
    r39_s04_CI,
    r39_s05_A,
    r39_s05_B,
    r39_s05_X,
    r39_s06_CO_N,
    r39_s06_S_N,
    r39_s06_A,
    r39_s06_B,
    r39_s06_CI,
    r39_s07_Y,
    r39_s07_A,
    r39_s08_CO_N,
    r39_s08_S_N,
    r39_s08_A,
    r39_s08_B,
    r39_s08_CI,
    r39_s09_CO_N,
    r39_s09_S_N,
    r39_s09_A,
    r39_s09_B,
    r39_s09_CI,
    r39_s10_Y,
    r39_s10_A,
    r39_s10_B,
    r39_s11_CO_N,
    r39_s11_S_N,
    r39_s11_A,
    r39_s11_B,
    r39_s11_CI,
    r39_s12_A,
    r39_s12_B,
    r39_s12_X,
    r39_s13_CO_N,
    r39_s13_S_N,
    r39_s13_A,
    r39_s13_B,
    r39_s13_CI,
    r39_s14_Y,
    r39_s14_A,
    r39_s15_CO_N,
    r39_s15_S_N,
    r39_s15_A,
    r39_s15_B,
    r39_s15_CI,
    r39_s16_CO_N,
    r39_s16_S_N,
    r39_s16_A,
    r39_s16_B,
    r39_s16_CI,
    r39_s17_CO_N,
    r39_s17_S_N,
    r39_s17_A,
    r39_s17_B,
    r39_s17_CI,
    r42_s00_Y,
    r42_s00_A,
    r42_s01_X,
    r42_s01_A0,
    r42_s01_A1,
    r42_s01_S,
    r42_s02_X,
    r42_s02_A0,
    r42_s02_A1,
    r42_s02_S,
    r42_s03_Y,
    r42_s03_A,
    r42_s03_B,
    r42_s04_X,
    r42_s04_A0,
    r42_s04_A1,
    r42_s04_S,
    r42_s05_A,
    r42_s05_B,
    r42_s05_X,
    r42_s06_X,
    r42_s06_A0,
    r42_s06_A1,
    r42_s06_S,
    r42_s07_Y,
    r42_s07_A,
    r42_s08_X,
    r42_s08_A0,
    r42_s08_A1,
    r42_s08_S,
    r42_s09_X,
    r42_s09_A0,
    r42_s09_A1,
    r42_s09_S,
    r42_s10_Y,
    r42_s10_A,
    r42_s10_B,
    r42_s11_X,
    r42_s11_A0,
    r42_s11_A1,
    r42_s11_S,
    r42_s12_A,
    r42_s12_B,
    r42_s12_X,
    r42_s13_X,
    r42_s13_A0,
    r42_s13_A1,
    r42_s13_S,
    r42_s14_Y,
    r42_s14_A,
    r42_s15_X,
    r42_s15_A0,
    r42_s15_A1,
    r42_s15_S,
    r42_s16_X,
    r42_s16_A0,
    r42_s16_A1,
    r42_s16_S,
    r42_s17_X,
    r42_s17_A0,
    r42_s17_A1,
    r42_s17_S,
    r43_s00_Y,
    r43_s00_A,
    r43_s01_X,
    r43_s01_A0,
    r43_s01_A1,
    r43_s01_S,
    r43_s02_X,
    r43_s02_A0,
    r43_s02_A1,
    r43_s02_S,
    r43_s03_Y,
    r43_s03_A,
    r43_s03_B,
    r43_s04_X,
    r43_s04_A0,
    r43_s04_A1,
    r43_s04_S,
    r43_s05_A,
    r43_s05_B,
    r43_s05_X,
    r43_s06_X,
    r43_s06_A0,
    r43_s06_A1,
    r43_s06_S,
    r43_s07_Y,
    r43_s07_A,
    r43_s08_X,
    r43_s08_A0,
    r43_s08_A1,
    r43_s08_S,
    r43_s09_X,
    r43_s09_A0,
    r43_s09_A1,
    r43_s09_S,
    r43_s10_Y,
    r43_s10_A,
    r43_s10_B,
    r43_s11_X,
    r43_s11_A0,
    r43_s11_A1,
    r43_s11_S,
    r43_s12_A,
    r43_s12_B,
    r43_s12_X,
    r43_s13_X,
    r43_s13_A0,
    r43_s13_A1,
    r43_s13_S,
    r43_s14_Y,
    r43_s14_A,
    r43_s15_X,
    r43_s15_A0,
    r43_s15_A1,
    r43_s15_S,
    r43_s16_X,
    r43_s16_A0,
    r43_s16_A1,
    r43_s16_S,
    r43_s17_X,
    r43_s17_A0,
    r43_s17_A1,
    r43_s17_S
);
    output r26_s00_Y;
    input  r26_s00_A;
    output r26_s01_G_N;
    output r26_s01_P_N;
    input  r26_s01_A_N;
    input  r26_s01_B_N;
    output r26_s02_G_N;
    output r26_s02_P_N;
    input  r26_s02_A_N;
    input  r26_s02_B_N;
    output r26_s03_Y;
    input  r26_s03_A;
    input  r26_s03_B;
    output r26_s04_G_N;
    output r26_s04_P_N;
    input  r26_s04_A_N;
    input  r26_s04_B_N;
    input  r26_s05_A;
    input  r26_s05_B;
    output r26_s05_X;
    output r26_s06_G_N;
    output r26_s06_P_N;
    input  r26_s06_A_N;
    input  r26_s06_B_N;
    output r26_s07_Y;
    input  r26_s07_A;
    output r26_s08_G_N;
    output r26_s08_P_N;
    input  r26_s08_A_N;
    input  r26_s08_B_N;
    output r26_s09_G_N;
    output r26_s09_P_N;
    input  r26_s09_A_N;
    input  r26_s09_B_N;
    output r26_s10_Y;
    input  r26_s10_A;
    input  r26_s10_B;
    output r26_s11_G_N;
    output r26_s11_P_N;
    input  r26_s11_A_N;
    input  r26_s11_B_N;
    input  r26_s12_A;
    input  r26_s12_B;
    output r26_s12_X;
    output r26_s13_G_N;
    output r26_s13_P_N;
    input  r26_s13_A_N;
    input  r26_s13_B_N;
    output r26_s14_Y;
    input  r26_s14_A;
    output r26_s15_G_N;
    output r26_s15_P_N;
    input  r26_s15_A_N;
    input  r26_s15_B_N;
    output r26_s16_G_N;
    output r26_s16_P_N;
    input  r26_s16_A_N;
    input  r26_s16_B_N;
    output r26_s17_G_N;
    output r26_s17_P_N;
    input  r26_s17_A_N;
    input  r26_s17_B_N;
    output r27_s00_Y;
    input  r27_s00_A;
    output r27_s01_G_N;
    output r27_s01_P_N;
    input  r27_s01_A_N;
    input  r27_s01_B_N;
    output r27_s02_G_N;
    output r27_s02_P_N;
    input  r27_s02_A_N;
    input  r27_s02_B_N;
    output r27_s03_Y;
    input  r27_s03_A;
    input  r27_s03_B;
    output r27_s04_G_N;
    output r27_s04_P_N;
    input  r27_s04_A_N;
    input  r27_s04_B_N;
    input  r27_s05_A;
    input  r27_s05_B;
    output r27_s05_X;
    output r27_s06_G_N;
    output r27_s06_P_N;
    input  r27_s06_A_N;
    input  r27_s06_B_N;
    output r27_s07_Y;
    input  r27_s07_A;
    output r27_s08_G_N;
    output r27_s08_P_N;
    input  r27_s08_A_N;
    input  r27_s08_B_N;
    output r27_s09_G_N;
    output r27_s09_P_N;
    input  r27_s09_A_N;
    input  r27_s09_B_N;
    output r27_s10_Y;
    input  r27_s10_A;
    input  r27_s10_B;
    output r27_s11_G_N;
    output r27_s11_P_N;
    input  r27_s11_A_N;
    input  r27_s11_B_N;
    input  r27_s12_A;
    input  r27_s12_B;
    output r27_s12_X;
    output r27_s13_G_N;
    output r27_s13_P_N;
    input  r27_s13_A_N;
    input  r27_s13_B_N;
    output r27_s14_Y;
    input  r27_s14_A;
    output r27_s15_G_N;
    output r27_s15_P_N;
    input  r27_s15_A_N;
    input  r27_s15_B_N;
    output r27_s16_G_N;
    output r27_s16_P_N;
    input  r27_s16_A_N;
    input  r27_s16_B_N;
    output r27_s17_G_N;
    output r27_s17_P_N;
    input  r27_s17_A_N;
    input  r27_s17_B_N;
    output r30_s00_Y;
    input  r30_s00_A;
    output r30_s01_GG_N;
    output r30_s01_GP_N;
    input  r30_s01_G_N;
    input  r30_s01_P_N;
    input  r30_s01_GPREV_N;
    input  r30_s01_PPREV_N;
    output r30_s02_GG_N;
    output r30_s02_GP_N;
    input  r30_s02_G_N;
    input  r30_s02_P_N;
    input  r30_s02_GPREV_N;
    input  r30_s02_PPREV_N;
    output r30_s03_Y;
    input  r30_s03_A;
    input  r30_s03_B;
    output r30_s04_GG_N;
    output r30_s04_GP_N;
    input  r30_s04_G_N;
    input  r30_s04_P_N;
    input  r30_s04_GPREV_N;
    input  r30_s04_PPREV_N;
    input  r30_s05_A;
    input  r30_s05_B;
    output r30_s05_X;
    output r30_s06_GG_N;
    output r30_s06_GP_N;
    input  r30_s06_G_N;
    input  r30_s06_P_N;
    input  r30_s06_GPREV_N;
    input  r30_s06_PPREV_N;
    output r30_s07_Y;
    input  r30_s07_A;
    output r30_s08_GG_N;
    output r30_s08_GP_N;
    input  r30_s08_G_N;
    input  r30_s08_P_N;
    input  r30_s08_GPREV_N;
    input  r30_s08_PPREV_N;
    output r30_s09_GG_N;
    output r30_s09_GP_N;
    input  r30_s09_G_N;
    input  r30_s09_P_N;
    input  r30_s09_GPREV_N;
    input  r30_s09_PPREV_N;
    output r30_s10_Y;
    input  r30_s10_A;
    input  r30_s10_B;
    output r30_s11_GG_N;
    output r30_s11_GP_N;
    input  r30_s11_G_N;
    input  r30_s11_P_N;
    input  r30_s11_GPREV_N;
    input  r30_s11_PPREV_N;
    input  r30_s12_A;
    input  r30_s12_B;
    output r30_s12_X;
    output r30_s13_GG_N;
    output r30_s13_GP_N;
    input  r30_s13_G_N;
    input  r30_s13_P_N;
    input  r30_s13_GPREV_N;
    input  r30_s13_PPREV_N;
    output r30_s14_Y;
    input  r30_s14_A;
    output r30_s15_GG_N;
    output r30_s15_GP_N;
    input  r30_s15_G_N;
    input  r30_s15_P_N;
    input  r30_s15_GPREV_N;
    input  r30_s15_PPREV_N;
    output r30_s16_GG_N;
    output r30_s16_GP_N;
    input  r30_s16_G_N;
    input  r30_s16_P_N;
    input  r30_s16_GPREV_N;
    input  r30_s16_PPREV_N;
    output r30_s17_GG_N;
    output r30_s17_GP_N;
    input  r30_s17_G_N;
    input  r30_s17_P_N;
    input  r30_s17_GPREV_N;
    input  r30_s17_PPREV_N;
    output r31_s00_Y;
    input  r31_s00_A;
    output r31_s01_GG_N;
    output r31_s01_GP_N;
    input  r31_s01_G_N;
    input  r31_s01_P_N;
    input  r31_s01_GPREV_N;
    input  r31_s01_PPREV_N;
    output r31_s02_GG_N;
    output r31_s02_GP_N;
    input  r31_s02_G_N;
    input  r31_s02_P_N;
    input  r31_s02_GPREV_N;
    input  r31_s02_PPREV_N;
    output r31_s03_Y;
    input  r31_s03_A;
    input  r31_s03_B;
    output r31_s04_GG_N;
    output r31_s04_GP_N;
    input  r31_s04_G_N;
    input  r31_s04_P_N;
    input  r31_s04_GPREV_N;
    input  r31_s04_PPREV_N;
    input  r31_s05_A;
    input  r31_s05_B;
    output r31_s05_X;
    output r31_s06_GG_N;
    output r31_s06_GP_N;
    input  r31_s06_G_N;
    input  r31_s06_P_N;
    input  r31_s06_GPREV_N;
    input  r31_s06_PPREV_N;
    output r31_s07_Y;
    input  r31_s07_A;
    output r31_s08_GG_N;
    output r31_s08_GP_N;
    input  r31_s08_G_N;
    input  r31_s08_P_N;
    input  r31_s08_GPREV_N;
    input  r31_s08_PPREV_N;
    output r31_s09_GG_N;
    output r31_s09_GP_N;
    input  r31_s09_G_N;
    input  r31_s09_P_N;
    input  r31_s09_GPREV_N;
    input  r31_s09_PPREV_N;
    output r31_s10_Y;
    input  r31_s10_A;
    input  r31_s10_B;
    output r31_s11_GG_N;
    output r31_s11_GP_N;
    input  r31_s11_G_N;
    input  r31_s11_P_N;
    input  r31_s11_GPREV_N;
    input  r31_s11_PPREV_N;
    input  r31_s12_A;
    input  r31_s12_B;
    output r31_s12_X;
    output r31_s13_GG_N;
    output r31_s13_GP_N;
    input  r31_s13_G_N;
    input  r31_s13_P_N;
    input  r31_s13_GPREV_N;
    input  r31_s13_PPREV_N;
    output r31_s14_Y;
    input  r31_s14_A;
    output r31_s15_GG_N;
    output r31_s15_GP_N;
    input  r31_s15_G_N;
    input  r31_s15_P_N;
    input  r31_s15_GPREV_N;
    input  r31_s15_PPREV_N;
    output r31_s16_GG_N;
    output r31_s16_GP_N;
    input  r31_s16_G_N;
    input  r31_s16_P_N;
    input  r31_s16_GPREV_N;
    input  r31_s16_PPREV_N;
    output r31_s17_GG_N;
    output r31_s17_GP_N;
    input  r31_s17_G_N;
    input  r31_s17_P_N;
    input  r31_s17_GPREV_N;
    input  r31_s17_PPREV_N;
    output r34_s00_Y;
    input  r34_s00_A;
    output r34_s01_GG_N;
    output r34_s01_GP_N;
    input  r34_s01_G_N;
    input  r34_s01_P_N;
    input  r34_s01_GPREV_N;
    input  r34_s01_PPREV_N;
    output r34_s02_GG_N;
    output r34_s02_GP_N;
    input  r34_s02_G_N;
    input  r34_s02_P_N;
    input  r34_s02_GPREV_N;
    input  r34_s02_PPREV_N;
    output r34_s03_Y;
    input  r34_s03_A;
    input  r34_s03_B;
    output r34_s04_GG_N;
    output r34_s04_GP_N;
    input  r34_s04_G_N;
    input  r34_s04_P_N;
    input  r34_s04_GPREV_N;
    input  r34_s04_PPREV_N;
    input  r34_s05_A;
    input  r34_s05_B;
    output r34_s05_X;
    output r34_s06_GG_N;
    output r34_s06_GP_N;
    input  r34_s06_G_N;
    input  r34_s06_P_N;
    input  r34_s06_GPREV_N;
    input  r34_s06_PPREV_N;
    output r34_s07_Y;
    input  r34_s07_A;
    output r34_s08_GG_N;
    output r34_s08_GP_N;
    input  r34_s08_G_N;
    input  r34_s08_P_N;
    input  r34_s08_GPREV_N;
    input  r34_s08_PPREV_N;
    output r34_s09_GG_N;
    output r34_s09_GP_N;
    input  r34_s09_G_N;
    input  r34_s09_P_N;
    input  r34_s09_GPREV_N;
    input  r34_s09_PPREV_N;
    output r34_s10_Y;
    input  r34_s10_A;
    input  r34_s10_B;
    output r34_s11_GG_N;
    output r34_s11_GP_N;
    input  r34_s11_G_N;
    input  r34_s11_P_N;
    input  r34_s11_GPREV_N;
    input  r34_s11_PPREV_N;
    input  r34_s12_A;
    input  r34_s12_B;
    output r34_s12_X;
    output r34_s13_GG_N;
    output r34_s13_GP_N;
    input  r34_s13_G_N;
    input  r34_s13_P_N;
    input  r34_s13_GPREV_N;
    input  r34_s13_PPREV_N;
    output r34_s14_Y;
    input  r34_s14_A;
    output r34_s15_GG_N;
    output r34_s15_GP_N;
    input  r34_s15_G_N;
    input  r34_s15_P_N;
    input  r34_s15_GPREV_N;
    input  r34_s15_PPREV_N;
    output r34_s16_GG_N;
    output r34_s16_GP_N;
    input  r34_s16_G_N;
    input  r34_s16_P_N;
    input  r34_s16_GPREV_N;
    input  r34_s16_PPREV_N;
    output r34_s17_GG_N;
    output r34_s17_GP_N;
    input  r34_s17_G_N;
    input  r34_s17_P_N;
    input  r34_s17_GPREV_N;
    input  r34_s17_PPREV_N;
    output r35_s00_Y;
    input  r35_s00_A;
    output r35_s01_GG_N;
    output r35_s01_GP_N;
    input  r35_s01_G_N;
    input  r35_s01_P_N;
    input  r35_s01_GPREV_N;
    input  r35_s01_PPREV_N;
    output r35_s02_GG_N;
    output r35_s02_GP_N;
    input  r35_s02_G_N;
    input  r35_s02_P_N;
    input  r35_s02_GPREV_N;
    input  r35_s02_PPREV_N;
    output r35_s03_Y;
    input  r35_s03_A;
    input  r35_s03_B;
    output r35_s04_GG_N;
    output r35_s04_GP_N;
    input  r35_s04_G_N;
    input  r35_s04_P_N;
    input  r35_s04_GPREV_N;
    input  r35_s04_PPREV_N;
    input  r35_s05_A;
    input  r35_s05_B;
    output r35_s05_X;
    output r35_s06_GG_N;
    output r35_s06_GP_N;
    input  r35_s06_G_N;
    input  r35_s06_P_N;
    input  r35_s06_GPREV_N;
    input  r35_s06_PPREV_N;
    output r35_s07_Y;
    input  r35_s07_A;
    output r35_s08_GG_N;
    output r35_s08_GP_N;
    input  r35_s08_G_N;
    input  r35_s08_P_N;
    input  r35_s08_GPREV_N;
    input  r35_s08_PPREV_N;
    output r35_s09_GG_N;
    output r35_s09_GP_N;
    input  r35_s09_G_N;
    input  r35_s09_P_N;
    input  r35_s09_GPREV_N;
    input  r35_s09_PPREV_N;
    output r35_s10_Y;
    input  r35_s10_A;
    input  r35_s10_B;
    output r35_s11_GG_N;
    output r35_s11_GP_N;
    input  r35_s11_G_N;
    input  r35_s11_P_N;
    input  r35_s11_GPREV_N;
    input  r35_s11_PPREV_N;
    input  r35_s12_A;
    input  r35_s12_B;
    output r35_s12_X;
    output r35_s13_GG_N;
    output r35_s13_GP_N;
    input  r35_s13_G_N;
    input  r35_s13_P_N;
    input  r35_s13_GPREV_N;
    input  r35_s13_PPREV_N;
    output r35_s14_Y;
    input  r35_s14_A;
    output r35_s15_GG_N;
    output r35_s15_GP_N;
    input  r35_s15_G_N;
    input  r35_s15_P_N;
    input  r35_s15_GPREV_N;
    input  r35_s15_PPREV_N;
    output r35_s16_GG_N;
    output r35_s16_GP_N;
    input  r35_s16_G_N;
    input  r35_s16_P_N;
    input  r35_s16_GPREV_N;
    input  r35_s16_PPREV_N;
    output r35_s17_GG_N;
    output r35_s17_GP_N;
    input  r35_s17_G_N;
    input  r35_s17_P_N;
    input  r35_s17_GPREV_N;
    input  r35_s17_PPREV_N;
    output r38_s00_Y;
    input  r38_s00_A;
    output r38_s01_CO_N;
    output r38_s01_S_N;
    input  r38_s01_A;
    input  r38_s01_B;
    input  r38_s01_CI;
    output r38_s02_CO_N;
    output r38_s02_S_N;
    input  r38_s02_A;
    input  r38_s02_B;
    input  r38_s02_CI;
    output r38_s03_Y;
    input  r38_s03_A;
    input  r38_s03_B;
    output r38_s04_CO_N;
    output r38_s04_S_N;
    input  r38_s04_A;
    input  r38_s04_B;
    input  r38_s04_CI;
    input  r38_s05_A;
    input  r38_s05_B;
    output r38_s05_X;
    output r38_s06_CO_N;
    output r38_s06_S_N;
    input  r38_s06_A;
    input  r38_s06_B;
    input  r38_s06_CI;
    output r38_s07_Y;
    input  r38_s07_A;
    output r38_s08_CO_N;
    output r38_s08_S_N;
    input  r38_s08_A;
    input  r38_s08_B;
    input  r38_s08_CI;
    output r38_s09_CO_N;
    output r38_s09_S_N;
    input  r38_s09_A;
    input  r38_s09_B;
    input  r38_s09_CI;
    output r38_s10_Y;
    input  r38_s10_A;
    input  r38_s10_B;
    output r38_s11_CO_N;
    output r38_s11_S_N;
    input  r38_s11_A;
    input  r38_s11_B;
    input  r38_s11_CI;
    input  r38_s12_A;
    input  r38_s12_B;
    output r38_s12_X;
    output r38_s13_CO_N;
    output r38_s13_S_N;
    input  r38_s13_A;
    input  r38_s13_B;
    input  r38_s13_CI;
    output r38_s14_Y;
    input  r38_s14_A;
    output r38_s15_CO_N;
    output r38_s15_S_N;
    input  r38_s15_A;
    input  r38_s15_B;
    input  r38_s15_CI;
    output r38_s16_CO_N;
    output r38_s16_S_N;
    input  r38_s16_A;
    input  r38_s16_B;
    input  r38_s16_CI;
    output r38_s17_CO_N;
    output r38_s17_S_N;
    input  r38_s17_A;
    input  r38_s17_B;
    input  r38_s17_CI;
    output r39_s00_Y;
    input  r39_s00_A;
    output r39_s01_CO_N;
    output r39_s01_S_N;
    input  r39_s01_A;
    input  r39_s01_B;
    input  r39_s01_CI;
    output r39_s02_CO_N;
    output r39_s02_S_N;
    input  r39_s02_A;
    input  r39_s02_B;
    input  r39_s02_CI;
    output r39_s03_Y;
    input  r39_s03_A;
    input  r39_s03_B;
    output r39_s04_CO_N;
    output r39_s04_S_N;
    input  r39_s04_A;
    input  r39_s04_B;
    input  r39_s04_CI;
    input  r39_s05_A;
    input  r39_s05_B;
    output r39_s05_X;
    output r39_s06_CO_N;
    output r39_s06_S_N;
    input  r39_s06_A;
    input  r39_s06_B;
    input  r39_s06_CI;
    output r39_s07_Y;
    input  r39_s07_A;
    output r39_s08_CO_N;
    output r39_s08_S_N;
    input  r39_s08_A;
    input  r39_s08_B;
    input  r39_s08_CI;
    output r39_s09_CO_N;
    output r39_s09_S_N;
    input  r39_s09_A;
    input  r39_s09_B;
    input  r39_s09_CI;
    output r39_s10_Y;
    input  r39_s10_A;
    input  r39_s10_B;
    output r39_s11_CO_N;
    output r39_s11_S_N;
    input  r39_s11_A;
    input  r39_s11_B;
    input  r39_s11_CI;
    input  r39_s12_A;
    input  r39_s12_B;
    output r39_s12_X;
    output r39_s13_CO_N;
    output r39_s13_S_N;
    input  r39_s13_A;
    input  r39_s13_B;
    input  r39_s13_CI;
    output r39_s14_Y;
    input  r39_s14_A;
    output r39_s15_CO_N;
    output r39_s15_S_N;
    input  r39_s15_A;
    input  r39_s15_B;
    input  r39_s15_CI;
    output r39_s16_CO_N;
    output r39_s16_S_N;
    input  r39_s16_A;
    input  r39_s16_B;
    input  r39_s16_CI;
    output r39_s17_CO_N;
    output r39_s17_S_N;
    input  r39_s17_A;
    input  r39_s17_B;
    input  r39_s17_CI;
    output r42_s00_Y;
    input  r42_s00_A;
    output r42_s01_X;
    input  r42_s01_A0;
    input  r42_s01_A1;
    input  r42_s01_S;
    output r42_s02_X;
    input  r42_s02_A0;
    input  r42_s02_A1;
    input  r42_s02_S;
    output r42_s03_Y;
    input  r42_s03_A;
    input  r42_s03_B;
    output r42_s04_X;
    input  r42_s04_A0;
    input  r42_s04_A1;
    input  r42_s04_S;
    input  r42_s05_A;
    input  r42_s05_B;
    output r42_s05_X;
    output r42_s06_X;
    input  r42_s06_A0;
    input  r42_s06_A1;
    input  r42_s06_S;
    output r42_s07_Y;
    input  r42_s07_A;
    output r42_s08_X;
    input  r42_s08_A0;
    input  r42_s08_A1;
    input  r42_s08_S;
    output r42_s09_X;
    input  r42_s09_A0;
    input  r42_s09_A1;
    input  r42_s09_S;
    output r42_s10_Y;
    input  r42_s10_A;
    input  r42_s10_B;
    output r42_s11_X;
    input  r42_s11_A0;
    input  r42_s11_A1;
    input  r42_s11_S;
    input  r42_s12_A;
    input  r42_s12_B;
    output r42_s12_X;
    output r42_s13_X;
    input  r42_s13_A0;
    input  r42_s13_A1;
    input  r42_s13_S;
    output r42_s14_Y;
    input  r42_s14_A;
    output r42_s15_X;
    input  r42_s15_A0;
    input  r42_s15_A1;
    input  r42_s15_S;
    output r42_s16_X;
    input  r42_s16_A0;
    input  r42_s16_A1;
    input  r42_s16_S;
    output r42_s17_X;
    input  r42_s17_A0;
    input  r42_s17_A1;
    input  r42_s17_S;
    output r43_s00_Y;
    input  r43_s00_A;
    output r43_s01_X;
    input  r43_s01_A0;
    input  r43_s01_A1;
    input  r43_s01_S;
    output r43_s02_X;
    input  r43_s02_A0;
    input  r43_s02_A1;
    input  r43_s02_S;
    output r43_s03_Y;
    input  r43_s03_A;
    input  r43_s03_B;
    output r43_s04_X;
    input  r43_s04_A0;
    input  r43_s04_A1;
    input  r43_s04_S;
    input  r43_s05_A;
    input  r43_s05_B;
    output r43_s05_X;
    output r43_s06_X;
    input  r43_s06_A0;
    input  r43_s06_A1;
    input  r43_s06_S;
    output r43_s07_Y;
    input  r43_s07_A;
    output r43_s08_X;
    input  r43_s08_A0;
    input  r43_s08_A1;
    input  r43_s08_S;
    output r43_s09_X;
    input  r43_s09_A0;
    input  r43_s09_A1;
    input  r43_s09_S;
    output r43_s10_Y;
    input  r43_s10_A;
    input  r43_s10_B;
    output r43_s11_X;
    input  r43_s11_A0;
    input  r43_s11_A1;
    input  r43_s11_S;
    input  r43_s12_A;
    input  r43_s12_B;
    output r43_s12_X;
    output r43_s13_X;
    input  r43_s13_A0;
    input  r43_s13_A1;
    input  r43_s13_S;
    output r43_s14_Y;
    input  r43_s14_A;
    output r43_s15_X;
    input  r43_s15_A0;
    input  r43_s15_A1;
    input  r43_s15_S;
    output r43_s16_X;
    input  r43_s16_A0;
    input  r43_s16_A1;
    input  r43_s16_S;
    output r43_s17_X;
    input  r43_s17_A0;
    input  r43_s17_A1;
    input  r43_s17_S;

    sg13g2_inv_1 r26_s00 (.Y(r26_s00_Y), .A(r26_s00_A));
    ogsp_pg_1 r26_s01 (.G_N(r26_s01_G_N), .P_N(r26_s01_P_N), .A_N(r26_s01_A_N), .B_N(r26_s01_B_N));
    ogsp_pg_1 r26_s02 (.G_N(r26_s02_G_N), .P_N(r26_s02_P_N), .A_N(r26_s02_A_N), .B_N(r26_s02_B_N));
    sg13g2_nand2_1 r26_s03 (.Y(r26_s03_Y), .A(r26_s03_A), .B(r26_s03_B));
    ogsp_pg_1 r26_s04 (.G_N(r26_s04_G_N), .P_N(r26_s04_P_N), .A_N(r26_s04_A_N), .B_N(r26_s04_B_N));
    sg13g2_and2_1 r26_s05 (.A(r26_s05_A), .B(r26_s05_B), .X(r26_s05_X));
    ogsp_pg_1 r26_s06 (.G_N(r26_s06_G_N), .P_N(r26_s06_P_N), .A_N(r26_s06_A_N), .B_N(r26_s06_B_N));
    sg13g2_inv_1 r26_s07 (.Y(r26_s07_Y), .A(r26_s07_A));
    ogsp_pg_1 r26_s08 (.G_N(r26_s08_G_N), .P_N(r26_s08_P_N), .A_N(r26_s08_A_N), .B_N(r26_s08_B_N));
    ogsp_pg_1 r26_s09 (.G_N(r26_s09_G_N), .P_N(r26_s09_P_N), .A_N(r26_s09_A_N), .B_N(r26_s09_B_N));
    sg13g2_nand2_1 r26_s10 (.Y(r26_s10_Y), .A(r26_s10_A), .B(r26_s10_B));
    ogsp_pg_1 r26_s11 (.G_N(r26_s11_G_N), .P_N(r26_s11_P_N), .A_N(r26_s11_A_N), .B_N(r26_s11_B_N));
    sg13g2_and2_1 r26_s12 (.A(r26_s12_A), .B(r26_s12_B), .X(r26_s12_X));
    ogsp_pg_1 r26_s13 (.G_N(r26_s13_G_N), .P_N(r26_s13_P_N), .A_N(r26_s13_A_N), .B_N(r26_s13_B_N));
    sg13g2_inv_1 r26_s14 (.Y(r26_s14_Y), .A(r26_s14_A));
    ogsp_pg_1 r26_s15 (.G_N(r26_s15_G_N), .P_N(r26_s15_P_N), .A_N(r26_s15_A_N), .B_N(r26_s15_B_N));
    ogsp_pg_1 r26_s16 (.G_N(r26_s16_G_N), .P_N(r26_s16_P_N), .A_N(r26_s16_A_N), .B_N(r26_s16_B_N));
    ogsp_pg_1 r26_s17 (.G_N(r26_s17_G_N), .P_N(r26_s17_P_N), .A_N(r26_s17_A_N), .B_N(r26_s17_B_N));
    sg13g2_inv_1 r27_s00 (.Y(r27_s00_Y), .A(r27_s00_A));
    ogsp_pg_1 r27_s01 (.G_N(r27_s01_G_N), .P_N(r27_s01_P_N), .A_N(r27_s01_A_N), .B_N(r27_s01_B_N));
    ogsp_pg_1 r27_s02 (.G_N(r27_s02_G_N), .P_N(r27_s02_P_N), .A_N(r27_s02_A_N), .B_N(r27_s02_B_N));
    sg13g2_nand2_1 r27_s03 (.Y(r27_s03_Y), .A(r27_s03_A), .B(r27_s03_B));
    ogsp_pg_1 r27_s04 (.G_N(r27_s04_G_N), .P_N(r27_s04_P_N), .A_N(r27_s04_A_N), .B_N(r27_s04_B_N));
    sg13g2_and2_1 r27_s05 (.A(r27_s05_A), .B(r27_s05_B), .X(r27_s05_X));
    ogsp_pg_1 r27_s06 (.G_N(r27_s06_G_N), .P_N(r27_s06_P_N), .A_N(r27_s06_A_N), .B_N(r27_s06_B_N));
    sg13g2_inv_1 r27_s07 (.Y(r27_s07_Y), .A(r27_s07_A));
    ogsp_pg_1 r27_s08 (.G_N(r27_s08_G_N), .P_N(r27_s08_P_N), .A_N(r27_s08_A_N), .B_N(r27_s08_B_N));
    ogsp_pg_1 r27_s09 (.G_N(r27_s09_G_N), .P_N(r27_s09_P_N), .A_N(r27_s09_A_N), .B_N(r27_s09_B_N));
    sg13g2_nand2_1 r27_s10 (.Y(r27_s10_Y), .A(r27_s10_A), .B(r27_s10_B));
    ogsp_pg_1 r27_s11 (.G_N(r27_s11_G_N), .P_N(r27_s11_P_N), .A_N(r27_s11_A_N), .B_N(r27_s11_B_N));
    sg13g2_and2_1 r27_s12 (.A(r27_s12_A), .B(r27_s12_B), .X(r27_s12_X));
    ogsp_pg_1 r27_s13 (.G_N(r27_s13_G_N), .P_N(r27_s13_P_N), .A_N(r27_s13_A_N), .B_N(r27_s13_B_N));
    sg13g2_inv_1 r27_s14 (.Y(r27_s14_Y), .A(r27_s14_A));
    ogsp_pg_1 r27_s15 (.G_N(r27_s15_G_N), .P_N(r27_s15_P_N), .A_N(r27_s15_A_N), .B_N(r27_s15_B_N));
    ogsp_pg_1 r27_s16 (.G_N(r27_s16_G_N), .P_N(r27_s16_P_N), .A_N(r27_s16_A_N), .B_N(r27_s16_B_N));
    ogsp_pg_1 r27_s17 (.G_N(r27_s17_G_N), .P_N(r27_s17_P_N), .A_N(r27_s17_A_N), .B_N(r27_s17_B_N));
    sg13g2_inv_1 r30_s00 (.Y(r30_s00_Y), .A(r30_s00_A));
    ogsp_cm2_1 r30_s01 (.GG_N(r30_s01_GG_N), .GP_N(r30_s01_GP_N), .G_N(r30_s01_G_N), .P_N(r30_s01_P_N), .GPREV_N(r30_s01_GPREV_N), .PPREV_N(r30_s01_PPREV_N));
    ogsp_cm2_1 r30_s02 (.GG_N(r30_s02_GG_N), .GP_N(r30_s02_GP_N), .G_N(r30_s02_G_N), .P_N(r30_s02_P_N), .GPREV_N(r30_s02_GPREV_N), .PPREV_N(r30_s02_PPREV_N));
    sg13g2_nand2_1 r30_s03 (.Y(r30_s03_Y), .A(r30_s03_A), .B(r30_s03_B));
    ogsp_cm2_1 r30_s04 (.GG_N(r30_s04_GG_N), .GP_N(r30_s04_GP_N), .G_N(r30_s04_G_N), .P_N(r30_s04_P_N), .GPREV_N(r30_s04_GPREV_N), .PPREV_N(r30_s04_PPREV_N));
    sg13g2_and2_1 r30_s05 (.A(r30_s05_A), .B(r30_s05_B), .X(r30_s05_X));
    ogsp_cm2_1 r30_s06 (.GG_N(r30_s06_GG_N), .GP_N(r30_s06_GP_N), .G_N(r30_s06_G_N), .P_N(r30_s06_P_N), .GPREV_N(r30_s06_GPREV_N), .PPREV_N(r30_s06_PPREV_N));
    sg13g2_inv_1 r30_s07 (.Y(r30_s07_Y), .A(r30_s07_A));
    ogsp_cm2_1 r30_s08 (.GG_N(r30_s08_GG_N), .GP_N(r30_s08_GP_N), .G_N(r30_s08_G_N), .P_N(r30_s08_P_N), .GPREV_N(r30_s08_GPREV_N), .PPREV_N(r30_s08_PPREV_N));
    ogsp_cm2_1 r30_s09 (.GG_N(r30_s09_GG_N), .GP_N(r30_s09_GP_N), .G_N(r30_s09_G_N), .P_N(r30_s09_P_N), .GPREV_N(r30_s09_GPREV_N), .PPREV_N(r30_s09_PPREV_N));
    sg13g2_nand2_1 r30_s10 (.Y(r30_s10_Y), .A(r30_s10_A), .B(r30_s10_B));
    ogsp_cm2_1 r30_s11 (.GG_N(r30_s11_GG_N), .GP_N(r30_s11_GP_N), .G_N(r30_s11_G_N), .P_N(r30_s11_P_N), .GPREV_N(r30_s11_GPREV_N), .PPREV_N(r30_s11_PPREV_N));
    sg13g2_and2_1 r30_s12 (.A(r30_s12_A), .B(r30_s12_B), .X(r30_s12_X));
    ogsp_cm2_1 r30_s13 (.GG_N(r30_s13_GG_N), .GP_N(r30_s13_GP_N), .G_N(r30_s13_G_N), .P_N(r30_s13_P_N), .GPREV_N(r30_s13_GPREV_N), .PPREV_N(r30_s13_PPREV_N));
    sg13g2_inv_1 r30_s14 (.Y(r30_s14_Y), .A(r30_s14_A));
    ogsp_cm2_1 r30_s15 (.GG_N(r30_s15_GG_N), .GP_N(r30_s15_GP_N), .G_N(r30_s15_G_N), .P_N(r30_s15_P_N), .GPREV_N(r30_s15_GPREV_N), .PPREV_N(r30_s15_PPREV_N));
    ogsp_cm2_1 r30_s16 (.GG_N(r30_s16_GG_N), .GP_N(r30_s16_GP_N), .G_N(r30_s16_G_N), .P_N(r30_s16_P_N), .GPREV_N(r30_s16_GPREV_N), .PPREV_N(r30_s16_PPREV_N));
    ogsp_cm2_1 r30_s17 (.GG_N(r30_s17_GG_N), .GP_N(r30_s17_GP_N), .G_N(r30_s17_G_N), .P_N(r30_s17_P_N), .GPREV_N(r30_s17_GPREV_N), .PPREV_N(r30_s17_PPREV_N));
    sg13g2_inv_1 r31_s00 (.Y(r31_s00_Y), .A(r31_s00_A));
    ogsp_cm2_1 r31_s01 (.GG_N(r31_s01_GG_N), .GP_N(r31_s01_GP_N), .G_N(r31_s01_G_N), .P_N(r31_s01_P_N), .GPREV_N(r31_s01_GPREV_N), .PPREV_N(r31_s01_PPREV_N));
    ogsp_cm2_1 r31_s02 (.GG_N(r31_s02_GG_N), .GP_N(r31_s02_GP_N), .G_N(r31_s02_G_N), .P_N(r31_s02_P_N), .GPREV_N(r31_s02_GPREV_N), .PPREV_N(r31_s02_PPREV_N));
    sg13g2_nand2_1 r31_s03 (.Y(r31_s03_Y), .A(r31_s03_A), .B(r31_s03_B));
    ogsp_cm2_1 r31_s04 (.GG_N(r31_s04_GG_N), .GP_N(r31_s04_GP_N), .G_N(r31_s04_G_N), .P_N(r31_s04_P_N), .GPREV_N(r31_s04_GPREV_N), .PPREV_N(r31_s04_PPREV_N));
    sg13g2_and2_1 r31_s05 (.A(r31_s05_A), .B(r31_s05_B), .X(r31_s05_X));
    ogsp_cm2_1 r31_s06 (.GG_N(r31_s06_GG_N), .GP_N(r31_s06_GP_N), .G_N(r31_s06_G_N), .P_N(r31_s06_P_N), .GPREV_N(r31_s06_GPREV_N), .PPREV_N(r31_s06_PPREV_N));
    sg13g2_inv_1 r31_s07 (.Y(r31_s07_Y), .A(r31_s07_A));
    ogsp_cm2_1 r31_s08 (.GG_N(r31_s08_GG_N), .GP_N(r31_s08_GP_N), .G_N(r31_s08_G_N), .P_N(r31_s08_P_N), .GPREV_N(r31_s08_GPREV_N), .PPREV_N(r31_s08_PPREV_N));
    ogsp_cm2_1 r31_s09 (.GG_N(r31_s09_GG_N), .GP_N(r31_s09_GP_N), .G_N(r31_s09_G_N), .P_N(r31_s09_P_N), .GPREV_N(r31_s09_GPREV_N), .PPREV_N(r31_s09_PPREV_N));
    sg13g2_nand2_1 r31_s10 (.Y(r31_s10_Y), .A(r31_s10_A), .B(r31_s10_B));
    ogsp_cm2_1 r31_s11 (.GG_N(r31_s11_GG_N), .GP_N(r31_s11_GP_N), .G_N(r31_s11_G_N), .P_N(r31_s11_P_N), .GPREV_N(r31_s11_GPREV_N), .PPREV_N(r31_s11_PPREV_N));
    sg13g2_and2_1 r31_s12 (.A(r31_s12_A), .B(r31_s12_B), .X(r31_s12_X));
    ogsp_cm2_1 r31_s13 (.GG_N(r31_s13_GG_N), .GP_N(r31_s13_GP_N), .G_N(r31_s13_G_N), .P_N(r31_s13_P_N), .GPREV_N(r31_s13_GPREV_N), .PPREV_N(r31_s13_PPREV_N));
    sg13g2_inv_1 r31_s14 (.Y(r31_s14_Y), .A(r31_s14_A));
    ogsp_cm2_1 r31_s15 (.GG_N(r31_s15_GG_N), .GP_N(r31_s15_GP_N), .G_N(r31_s15_G_N), .P_N(r31_s15_P_N), .GPREV_N(r31_s15_GPREV_N), .PPREV_N(r31_s15_PPREV_N));
    ogsp_cm2_1 r31_s16 (.GG_N(r31_s16_GG_N), .GP_N(r31_s16_GP_N), .G_N(r31_s16_G_N), .P_N(r31_s16_P_N), .GPREV_N(r31_s16_GPREV_N), .PPREV_N(r31_s16_PPREV_N));
    ogsp_cm2_1 r31_s17 (.GG_N(r31_s17_GG_N), .GP_N(r31_s17_GP_N), .G_N(r31_s17_G_N), .P_N(r31_s17_P_N), .GPREV_N(r31_s17_GPREV_N), .PPREV_N(r31_s17_PPREV_N));
    sg13g2_inv_1 r34_s00 (.Y(r34_s00_Y), .A(r34_s00_A));
    ogsp_cm2_2 r34_s01 (.GG_N(r34_s01_GG_N), .GP_N(r34_s01_GP_N), .G_N(r34_s01_G_N), .P_N(r34_s01_P_N), .GPREV_N(r34_s01_GPREV_N), .PPREV_N(r34_s01_PPREV_N));
    ogsp_cm2_2 r34_s02 (.GG_N(r34_s02_GG_N), .GP_N(r34_s02_GP_N), .G_N(r34_s02_G_N), .P_N(r34_s02_P_N), .GPREV_N(r34_s02_GPREV_N), .PPREV_N(r34_s02_PPREV_N));
    sg13g2_nand2_1 r34_s03 (.Y(r34_s03_Y), .A(r34_s03_A), .B(r34_s03_B));
    ogsp_cm2_2 r34_s04 (.GG_N(r34_s04_GG_N), .GP_N(r34_s04_GP_N), .G_N(r34_s04_G_N), .P_N(r34_s04_P_N), .GPREV_N(r34_s04_GPREV_N), .PPREV_N(r34_s04_PPREV_N));
    sg13g2_and2_1 r34_s05 (.A(r34_s05_A), .B(r34_s05_B), .X(r34_s05_X));
    ogsp_cm2_2 r34_s06 (.GG_N(r34_s06_GG_N), .GP_N(r34_s06_GP_N), .G_N(r34_s06_G_N), .P_N(r34_s06_P_N), .GPREV_N(r34_s06_GPREV_N), .PPREV_N(r34_s06_PPREV_N));
    sg13g2_inv_1 r34_s07 (.Y(r34_s07_Y), .A(r34_s07_A));
    ogsp_cm2_2 r34_s08 (.GG_N(r34_s08_GG_N), .GP_N(r34_s08_GP_N), .G_N(r34_s08_G_N), .P_N(r34_s08_P_N), .GPREV_N(r34_s08_GPREV_N), .PPREV_N(r34_s08_PPREV_N));
    ogsp_cm2_2 r34_s09 (.GG_N(r34_s09_GG_N), .GP_N(r34_s09_GP_N), .G_N(r34_s09_G_N), .P_N(r34_s09_P_N), .GPREV_N(r34_s09_GPREV_N), .PPREV_N(r34_s09_PPREV_N));
    sg13g2_nand2_1 r34_s10 (.Y(r34_s10_Y), .A(r34_s10_A), .B(r34_s10_B));
    ogsp_cm2_2 r34_s11 (.GG_N(r34_s11_GG_N), .GP_N(r34_s11_GP_N), .G_N(r34_s11_G_N), .P_N(r34_s11_P_N), .GPREV_N(r34_s11_GPREV_N), .PPREV_N(r34_s11_PPREV_N));
    sg13g2_and2_1 r34_s12 (.A(r34_s12_A), .B(r34_s12_B), .X(r34_s12_X));
    ogsp_cm2_2 r34_s13 (.GG_N(r34_s13_GG_N), .GP_N(r34_s13_GP_N), .G_N(r34_s13_G_N), .P_N(r34_s13_P_N), .GPREV_N(r34_s13_GPREV_N), .PPREV_N(r34_s13_PPREV_N));
    sg13g2_inv_1 r34_s14 (.Y(r34_s14_Y), .A(r34_s14_A));
    ogsp_cm2_2 r34_s15 (.GG_N(r34_s15_GG_N), .GP_N(r34_s15_GP_N), .G_N(r34_s15_G_N), .P_N(r34_s15_P_N), .GPREV_N(r34_s15_GPREV_N), .PPREV_N(r34_s15_PPREV_N));
    ogsp_cm2_2 r34_s16 (.GG_N(r34_s16_GG_N), .GP_N(r34_s16_GP_N), .G_N(r34_s16_G_N), .P_N(r34_s16_P_N), .GPREV_N(r34_s16_GPREV_N), .PPREV_N(r34_s16_PPREV_N));
    ogsp_cm2_2 r34_s17 (.GG_N(r34_s17_GG_N), .GP_N(r34_s17_GP_N), .G_N(r34_s17_G_N), .P_N(r34_s17_P_N), .GPREV_N(r34_s17_GPREV_N), .PPREV_N(r34_s17_PPREV_N));
    sg13g2_inv_1 r35_s00 (.Y(r35_s00_Y), .A(r35_s00_A));
    ogsp_cm2_2 r35_s01 (.GG_N(r35_s01_GG_N), .GP_N(r35_s01_GP_N), .G_N(r35_s01_G_N), .P_N(r35_s01_P_N), .GPREV_N(r35_s01_GPREV_N), .PPREV_N(r35_s01_PPREV_N));
    ogsp_cm2_2 r35_s02 (.GG_N(r35_s02_GG_N), .GP_N(r35_s02_GP_N), .G_N(r35_s02_G_N), .P_N(r35_s02_P_N), .GPREV_N(r35_s02_GPREV_N), .PPREV_N(r35_s02_PPREV_N));
    sg13g2_nand2_1 r35_s03 (.Y(r35_s03_Y), .A(r35_s03_A), .B(r35_s03_B));
    ogsp_cm2_2 r35_s04 (.GG_N(r35_s04_GG_N), .GP_N(r35_s04_GP_N), .G_N(r35_s04_G_N), .P_N(r35_s04_P_N), .GPREV_N(r35_s04_GPREV_N), .PPREV_N(r35_s04_PPREV_N));
    sg13g2_and2_1 r35_s05 (.A(r35_s05_A), .B(r35_s05_B), .X(r35_s05_X));
    ogsp_cm2_2 r35_s06 (.GG_N(r35_s06_GG_N), .GP_N(r35_s06_GP_N), .G_N(r35_s06_G_N), .P_N(r35_s06_P_N), .GPREV_N(r35_s06_GPREV_N), .PPREV_N(r35_s06_PPREV_N));
    sg13g2_inv_1 r35_s07 (.Y(r35_s07_Y), .A(r35_s07_A));
    ogsp_cm2_2 r35_s08 (.GG_N(r35_s08_GG_N), .GP_N(r35_s08_GP_N), .G_N(r35_s08_G_N), .P_N(r35_s08_P_N), .GPREV_N(r35_s08_GPREV_N), .PPREV_N(r35_s08_PPREV_N));
    ogsp_cm2_2 r35_s09 (.GG_N(r35_s09_GG_N), .GP_N(r35_s09_GP_N), .G_N(r35_s09_G_N), .P_N(r35_s09_P_N), .GPREV_N(r35_s09_GPREV_N), .PPREV_N(r35_s09_PPREV_N));
    sg13g2_nand2_1 r35_s10 (.Y(r35_s10_Y), .A(r35_s10_A), .B(r35_s10_B));
    ogsp_cm2_2 r35_s11 (.GG_N(r35_s11_GG_N), .GP_N(r35_s11_GP_N), .G_N(r35_s11_G_N), .P_N(r35_s11_P_N), .GPREV_N(r35_s11_GPREV_N), .PPREV_N(r35_s11_PPREV_N));
    sg13g2_and2_1 r35_s12 (.A(r35_s12_A), .B(r35_s12_B), .X(r35_s12_X));
    ogsp_cm2_2 r35_s13 (.GG_N(r35_s13_GG_N), .GP_N(r35_s13_GP_N), .G_N(r35_s13_G_N), .P_N(r35_s13_P_N), .GPREV_N(r35_s13_GPREV_N), .PPREV_N(r35_s13_PPREV_N));
    sg13g2_inv_1 r35_s14 (.Y(r35_s14_Y), .A(r35_s14_A));
    ogsp_cm2_2 r35_s15 (.GG_N(r35_s15_GG_N), .GP_N(r35_s15_GP_N), .G_N(r35_s15_G_N), .P_N(r35_s15_P_N), .GPREV_N(r35_s15_GPREV_N), .PPREV_N(r35_s15_PPREV_N));
    ogsp_cm2_2 r35_s16 (.GG_N(r35_s16_GG_N), .GP_N(r35_s16_GP_N), .G_N(r35_s16_G_N), .P_N(r35_s16_P_N), .GPREV_N(r35_s16_GPREV_N), .PPREV_N(r35_s16_PPREV_N));
    ogsp_cm2_2 r35_s17 (.GG_N(r35_s17_GG_N), .GP_N(r35_s17_GP_N), .G_N(r35_s17_G_N), .P_N(r35_s17_P_N), .GPREV_N(r35_s17_GPREV_N), .PPREV_N(r35_s17_PPREV_N));
    sg13g2_inv_1 r38_s00 (.Y(r38_s00_Y), .A(r38_s00_A));
    ogsp_fa_1 r38_s01 (.CO_N(r38_s01_CO_N), .S_N(r38_s01_S_N), .A(r38_s01_A), .B(r38_s01_B), .CI(r38_s01_CI));
    ogsp_fa_1 r38_s02 (.CO_N(r38_s02_CO_N), .S_N(r38_s02_S_N), .A(r38_s02_A), .B(r38_s02_B), .CI(r38_s02_CI));
    sg13g2_nand2_1 r38_s03 (.Y(r38_s03_Y), .A(r38_s03_A), .B(r38_s03_B));
    ogsp_fa_1 r38_s04 (.CO_N(r38_s04_CO_N), .S_N(r38_s04_S_N), .A(r38_s04_A), .B(r38_s04_B), .CI(r38_s04_CI));
    sg13g2_and2_1 r38_s05 (.A(r38_s05_A), .B(r38_s05_B), .X(r38_s05_X));
    ogsp_fa_1 r38_s06 (.CO_N(r38_s06_CO_N), .S_N(r38_s06_S_N), .A(r38_s06_A), .B(r38_s06_B), .CI(r38_s06_CI));
    sg13g2_inv_1 r38_s07 (.Y(r38_s07_Y), .A(r38_s07_A));
    ogsp_fa_1 r38_s08 (.CO_N(r38_s08_CO_N), .S_N(r38_s08_S_N), .A(r38_s08_A), .B(r38_s08_B), .CI(r38_s08_CI));
    ogsp_fa_1 r38_s09 (.CO_N(r38_s09_CO_N), .S_N(r38_s09_S_N), .A(r38_s09_A), .B(r38_s09_B), .CI(r38_s09_CI));
    sg13g2_nand2_1 r38_s10 (.Y(r38_s10_Y), .A(r38_s10_A), .B(r38_s10_B));
    ogsp_fa_1 r38_s11 (.CO_N(r38_s11_CO_N), .S_N(r38_s11_S_N), .A(r38_s11_A), .B(r38_s11_B), .CI(r38_s11_CI));
    sg13g2_and2_1 r38_s12 (.A(r38_s12_A), .B(r38_s12_B), .X(r38_s12_X));
    ogsp_fa_1 r38_s13 (.CO_N(r38_s13_CO_N), .S_N(r38_s13_S_N), .A(r38_s13_A), .B(r38_s13_B), .CI(r38_s13_CI));
    sg13g2_inv_1 r38_s14 (.Y(r38_s14_Y), .A(r38_s14_A));
    ogsp_fa_1 r38_s15 (.CO_N(r38_s15_CO_N), .S_N(r38_s15_S_N), .A(r38_s15_A), .B(r38_s15_B), .CI(r38_s15_CI));
    ogsp_fa_1 r38_s16 (.CO_N(r38_s16_CO_N), .S_N(r38_s16_S_N), .A(r38_s16_A), .B(r38_s16_B), .CI(r38_s16_CI));
    ogsp_fa_1 r38_s17 (.CO_N(r38_s17_CO_N), .S_N(r38_s17_S_N), .A(r38_s17_A), .B(r38_s17_B), .CI(r38_s17_CI));
    sg13g2_inv_1 r39_s00 (.Y(r39_s00_Y), .A(r39_s00_A));
    ogsp_fa_1 r39_s01 (.CO_N(r39_s01_CO_N), .S_N(r39_s01_S_N), .A(r39_s01_A), .B(r39_s01_B), .CI(r39_s01_CI));
    ogsp_fa_1 r39_s02 (.CO_N(r39_s02_CO_N), .S_N(r39_s02_S_N), .A(r39_s02_A), .B(r39_s02_B), .CI(r39_s02_CI));
    sg13g2_nand2_1 r39_s03 (.Y(r39_s03_Y), .A(r39_s03_A), .B(r39_s03_B));
    ogsp_fa_1 r39_s04 (.CO_N(r39_s04_CO_N), .S_N(r39_s04_S_N), .A(r39_s04_A), .B(r39_s04_B), .CI(r39_s04_CI));
    sg13g2_and2_1 r39_s05 (.A(r39_s05_A), .B(r39_s05_B), .X(r39_s05_X));
    ogsp_fa_1 r39_s06 (.CO_N(r39_s06_CO_N), .S_N(r39_s06_S_N), .A(r39_s06_A), .B(r39_s06_B), .CI(r39_s06_CI));
    sg13g2_inv_1 r39_s07 (.Y(r39_s07_Y), .A(r39_s07_A));
    ogsp_fa_1 r39_s08 (.CO_N(r39_s08_CO_N), .S_N(r39_s08_S_N), .A(r39_s08_A), .B(r39_s08_B), .CI(r39_s08_CI));
    ogsp_fa_1 r39_s09 (.CO_N(r39_s09_CO_N), .S_N(r39_s09_S_N), .A(r39_s09_A), .B(r39_s09_B), .CI(r39_s09_CI));
    sg13g2_nand2_1 r39_s10 (.Y(r39_s10_Y), .A(r39_s10_A), .B(r39_s10_B));
    ogsp_fa_1 r39_s11 (.CO_N(r39_s11_CO_N), .S_N(r39_s11_S_N), .A(r39_s11_A), .B(r39_s11_B), .CI(r39_s11_CI));
    sg13g2_and2_1 r39_s12 (.A(r39_s12_A), .B(r39_s12_B), .X(r39_s12_X));
    ogsp_fa_1 r39_s13 (.CO_N(r39_s13_CO_N), .S_N(r39_s13_S_N), .A(r39_s13_A), .B(r39_s13_B), .CI(r39_s13_CI));
    sg13g2_inv_1 r39_s14 (.Y(r39_s14_Y), .A(r39_s14_A));
    ogsp_fa_1 r39_s15 (.CO_N(r39_s15_CO_N), .S_N(r39_s15_S_N), .A(r39_s15_A), .B(r39_s15_B), .CI(r39_s15_CI));
    ogsp_fa_1 r39_s16 (.CO_N(r39_s16_CO_N), .S_N(r39_s16_S_N), .A(r39_s16_A), .B(r39_s16_B), .CI(r39_s16_CI));
    ogsp_fa_1 r39_s17 (.CO_N(r39_s17_CO_N), .S_N(r39_s17_S_N), .A(r39_s17_A), .B(r39_s17_B), .CI(r39_s17_CI));
    sg13g2_inv_1 r42_s00 (.Y(r42_s00_Y), .A(r42_s00_A));
    ogsp_tgmux2_1 r42_s01 (.X(r42_s01_X), .A0(r42_s01_A0), .A1(r42_s01_A1), .S(r42_s01_S));
    ogsp_tgmux2_1 r42_s02 (.X(r42_s02_X), .A0(r42_s02_A0), .A1(r42_s02_A1), .S(r42_s02_S));
    sg13g2_nand2_1 r42_s03 (.Y(r42_s03_Y), .A(r42_s03_A), .B(r42_s03_B));
    ogsp_tgmux2_1 r42_s04 (.X(r42_s04_X), .A0(r42_s04_A0), .A1(r42_s04_A1), .S(r42_s04_S));
    sg13g2_and2_1 r42_s05 (.A(r42_s05_A), .B(r42_s05_B), .X(r42_s05_X));
    ogsp_tgmux2_1 r42_s06 (.X(r42_s06_X), .A0(r42_s06_A0), .A1(r42_s06_A1), .S(r42_s06_S));
    sg13g2_inv_1 r42_s07 (.Y(r42_s07_Y), .A(r42_s07_A));
    ogsp_tgmux2_1 r42_s08 (.X(r42_s08_X), .A0(r42_s08_A0), .A1(r42_s08_A1), .S(r42_s08_S));
    ogsp_tgmux2_1 r42_s09 (.X(r42_s09_X), .A0(r42_s09_A0), .A1(r42_s09_A1), .S(r42_s09_S));
    sg13g2_nand2_1 r42_s10 (.Y(r42_s10_Y), .A(r42_s10_A), .B(r42_s10_B));
    ogsp_tgmux2_1 r42_s11 (.X(r42_s11_X), .A0(r42_s11_A0), .A1(r42_s11_A1), .S(r42_s11_S));
    sg13g2_and2_1 r42_s12 (.A(r42_s12_A), .B(r42_s12_B), .X(r42_s12_X));
    ogsp_tgmux2_1 r42_s13 (.X(r42_s13_X), .A0(r42_s13_A0), .A1(r42_s13_A1), .S(r42_s13_S));
    sg13g2_inv_1 r42_s14 (.Y(r42_s14_Y), .A(r42_s14_A));
    ogsp_tgmux2_1 r42_s15 (.X(r42_s15_X), .A0(r42_s15_A0), .A1(r42_s15_A1), .S(r42_s15_S));
    ogsp_tgmux2_1 r42_s16 (.X(r42_s16_X), .A0(r42_s16_A0), .A1(r42_s16_A1), .S(r42_s16_S));
    ogsp_tgmux2_1 r42_s17 (.X(r42_s17_X), .A0(r42_s17_A0), .A1(r42_s17_A1), .S(r42_s17_S));
    sg13g2_inv_1 r43_s00 (.Y(r43_s00_Y), .A(r43_s00_A));
    ogsp_tgmux2_1 r43_s01 (.X(r43_s01_X), .A0(r43_s01_A0), .A1(r43_s01_A1), .S(r43_s01_S));
    ogsp_tgmux2_1 r43_s02 (.X(r43_s02_X), .A0(r43_s02_A0), .A1(r43_s02_A1), .S(r43_s02_S));
    sg13g2_nand2_1 r43_s03 (.Y(r43_s03_Y), .A(r43_s03_A), .B(r43_s03_B));
    ogsp_tgmux2_1 r43_s04 (.X(r43_s04_X), .A0(r43_s04_A0), .A1(r43_s04_A1), .S(r43_s04_S));
    sg13g2_and2_1 r43_s05 (.A(r43_s05_A), .B(r43_s05_B), .X(r43_s05_X));
    ogsp_tgmux2_1 r43_s06 (.X(r43_s06_X), .A0(r43_s06_A0), .A1(r43_s06_A1), .S(r43_s06_S));
    sg13g2_inv_1 r43_s07 (.Y(r43_s07_Y), .A(r43_s07_A));
    ogsp_tgmux2_1 r43_s08 (.X(r43_s08_X), .A0(r43_s08_A0), .A1(r43_s08_A1), .S(r43_s08_S));
    ogsp_tgmux2_1 r43_s09 (.X(r43_s09_X), .A0(r43_s09_A0), .A1(r43_s09_A1), .S(r43_s09_S));
    sg13g2_nand2_1 r43_s10 (.Y(r43_s10_Y), .A(r43_s10_A), .B(r43_s10_B));
    ogsp_tgmux2_1 r43_s11 (.X(r43_s11_X), .A0(r43_s11_A0), .A1(r43_s11_A1), .S(r43_s11_S));
    sg13g2_and2_1 r43_s12 (.A(r43_s12_A), .B(r43_s12_B), .X(r43_s12_X));
    ogsp_tgmux2_1 r43_s13 (.X(r43_s13_X), .A0(r43_s13_A0), .A1(r43_s13_A1), .S(r43_s13_S));
    sg13g2_inv_1 r43_s14 (.Y(r43_s14_Y), .A(r43_s14_A));
    ogsp_tgmux2_1 r43_s15 (.X(r43_s15_X), .A0(r43_s15_A0), .A1(r43_s15_A1), .S(r43_s15_S));
    ogsp_tgmux2_1 r43_s16 (.X(r43_s16_X), .A0(r43_s16_A0), .A1(r43_s16_A1), .S(r43_s16_S));
    ogsp_tgmux2_1 r43_s17 (.X(r43_s17_X), .A0(r43_s17_A0), .A1(r43_s17_A1), .S(r43_s17_S));

endmodule
