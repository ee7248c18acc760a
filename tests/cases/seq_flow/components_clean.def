VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN menca_seq ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 133185 133185 ) ;
COMPONENTS 6 ;
    - FILLER_0_0 sg13g2_fill_2 + SOURCE DIST + PLACED ( 17760 18900 ) N ;
    - FILLER_10_0 sg13g2_fill_1 + SOURCE DIST + PLACED ( 17760 56700 ) N ;
    - bias_pd$_DFFE_PP1P_ sg13g2_dfrbpq_1 + PLACED ( 17760 52920 ) FS ;
    - cm_pre$_DFFE_PP1P_ sg13g2_dfrbpq_1 + PLACED ( 17760 75600 ) FS ;
    - release_sync\[0\]$_DFF_PP1__1 sg13g2_tiehi + SOURCE TIMING + PLACED ( 18720 64260 ) N ;
    - clkbuf_0_clk sg13g2_buf_4 + SOURCE TIMING + PLACED ( 64320 68040 ) FS ;
END COMPONENTS
END DESIGN
