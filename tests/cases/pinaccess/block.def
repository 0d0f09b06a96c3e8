VERSION 5.8 ;
DESIGN t_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 20000 ) ;
COMPONENTS 3 ;
    - u_n t_cell + PLACED ( 4800 3780 ) N ;
    - u_fs t_cell + PLACED ( 9600 3780 ) FS ;
    - u_free t_cell ;
END COMPONENTS
NETS 3 ;
    - a_n ( u_n A ) + USE SIGNAL
      + ROUTED Metal2 ( 5760 5040 ) ( 5760 9000 )
      NEW Metal1 ( 5760 5040 ) Via1_YY ;
    - a_fs ( u_fs A ) + USE SIGNAL
      + ROUTED Metal1 ( 10560 6720 ) Via1_XY
      NEW Metal2 ( 10560 6720 ) ( 10560 9000 ) ;
    - y_n ( u_n Y ) + USE SIGNAL
      + ROUTED Metal1 ( 6240 4620 ) Via1_YY
      NEW Metal1 ( 12000 12000 ) Via1_YY ;
END NETS
END DESIGN
