VERSION 5.8 ;
DESIGN adder16 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 50000 50000 ) ;
COMPONENTS 6 ;
    - pg_0 ogsp_test_pg + PLACED ( 1000 1000 ) N ;
    - pg_1 ogsp_test_pg + PLACED ( 5800 1000 ) FN ;
    - core_latch_s_0 test_latch + PLACED ( 10600 1000 ) N ;
    - output_latch_0 test_latch + PLACED ( 1000 4780 ) FS ;
    - input12 test_nand + PLACED ( 8200 4780 ) FS ;
    - FILLER_0_1 test_fill + SOURCE DIST + PLACED ( 15400 4780 ) FS ;
END COMPONENTS
END DESIGN
