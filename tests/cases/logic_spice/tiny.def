VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tiny ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 9 ;
    - FILLER_0_0 sg13g2_decap_4 + SOURCE DIST + PLACED ( 0 0 ) N ;
    - FILLER_0_4 sg13g2_decap_4 + SOURCE DIST + PLACED ( 1920 0 ) N ;
    - FILLER_0_8 sg13g2_fill_1 + SOURCE DIST + PLACED ( 3840 0 ) N ;
    - FILLER_1_0 sg13g2_fill_2 + SOURCE DIST + PLACED ( 0 3780 ) FS ;
    - input1 sg13g2_buf_1 + PLACED ( 4320 0 ) N ;
    - y\[0\]$_DFF_ sg13g2_inv_1 + PLACED ( 6240 0 ) N ;
    - input2 sg13g2_buf_1 + PLACED ( 960 3780 ) FS ;
    - _5_ sg13g2_inv_1 + PLACED ( 2880 3780 ) FS ;
    - clkload0 sg13g2_buf_1 + PLACED ( 4800 3780 ) FS ;
END COMPONENTS
NETS 5 ;
    - a ( PIN a ) ( input1 A ) + USE SIGNAL
      + ROUTED Metal2 ( 4500 0 ) ( * 2000 )
      NEW Metal1 ( 4500 2000 ) Via1_XY ;
    - n1 ( input1 X ) ( y\[0\]$_DFF_ A ) ( clkload0 A ) + USE SIGNAL
      + ROUTED Metal2 ( 5000 1000 ) ( 7000 * )
      NEW Metal2 ( 5000 1000 ) ( * 4000 )
      NEW Metal2 ( 7000 1000 ) RECT ( -100 -570 100 0 ) ;
    - bus\[3\] ( input2 X ) ( _5_ A ) + USE SIGNAL ;
    - y[0] ( PIN y[0] ) ( y\[0\]$_DFF_ Y ) + USE SIGNAL
      + ROUTED Metal3 ( 6500 500 ) ( 10000 * ) ;
    - y[1] ( PIN y[1] ) ( _5_ Y ) + USE SIGNAL ;
END NETS
END DESIGN
