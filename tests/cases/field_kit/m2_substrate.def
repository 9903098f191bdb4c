VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN m2_substrate ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 110000 20000 ) ;
PINS 4 ;
- a + NET a + DIRECTION INPUT + USE SIGNAL
  + LAYER M2 ( -9 -9 ) ( 9 9 ) + FIXED ( 5000 1000 ) N ;
- b + NET b + DIRECTION INPUT + USE SIGNAL
  + LAYER M2 ( -9 -9 ) ( 9 9 ) + FIXED ( 5000 1036 ) N ;
- c + NET c + DIRECTION INPUT + USE SIGNAL
  + LAYER M2 ( -9 -9 ) ( 9 9 ) + FIXED ( 5000 1072 ) N ;
- d + NET d + DIRECTION INPUT + USE SIGNAL
  + LAYER M2 ( -9 -9 ) ( 9 9 ) + FIXED ( 5000 10000 ) N ;
END PINS
NETS 4 ;
- a ( PIN a ) + ROUTED M2 ( 5000 1000 0 ) ( 105000 * 0 ) ;
- b ( PIN b ) + ROUTED M2 ( 5000 1036 0 ) ( 105000 * 0 ) ;
- c ( PIN c ) + ROUTED M2 ( 5000 1072 0 ) ( 105000 * 0 ) ;
- d ( PIN d ) + ROUTED M2 ( 5000 10000 0 ) ( 105000 * 0 ) ;
END NETS
END DESIGN
