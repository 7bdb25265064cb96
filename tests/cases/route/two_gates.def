VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN two_gates ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9600 7560 ) ;
COMPONENTS 2 ;
    - gate1 sg13g2_inv_1 + PLACED ( 960 0 ) N ;
    - gate2 sg13g2_and2_1 + PLACED ( 2880 3780 ) FS ;
END COMPONENTS
END DESIGN
