VERSION 5.8 ;
DESIGN adder16 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 50000 50000 ) ;
END DESIGN
