VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tap_inv ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 1840 5440 ) ;
COMPONENTS 2 ;
    - tap mab_tap_1 + PLACED ( 0 0 ) N ;
    - inv mab_inv_4 + PLACED ( 460 0 ) N ;
END COMPONENTS
PINS 1 ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -70 ) ( 70 70 )
        + PLACED ( 805 2720 ) N ;
END PINS
NETS 1 ;
    - a ( PIN a ) ( inv A ) + USE SIGNAL ;
END NETS
END DESIGN
