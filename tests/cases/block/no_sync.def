VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN no_sync ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 27600 8160 ) ;
COMPONENTS 5 ;
    - clock_drv ux_clkbuf_4 + PLACED ( 0 0 ) N ;
    - gray_reg ux_dff_tg_1 + PLACED ( 3220 0 ) N ;
    - tap_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + PLACED ( 11500 0 ) N ;
    - bin_reg ux_dff_hard_1 + PLACED ( 0 2720 ) FS ;
    - tap_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + PLACED ( 19320 5440 ) N ;
END COMPONENTS
END DESIGN
