VERSION 5.8 ;
DESIGN menca_seq ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 7 ;
    - FILLER_0_0 sg13g2_decap_8 + SOURCE DIST + PLACED ( 17760 18900 ) N ;
    - FILLER_0_8 sg13g2_decap_4 + SOURCE DIST + PLACED ( 21600 18900 ) N ;
    - FILLER_0_12 sg13g2_fill_2 + SOURCE DIST + PLACED ( 23520 18900 ) N ;
    - FILLER_1_0 sg13g2_decap_8 + SOURCE DIST + PLACED ( 17760 22680 ) FS ;
    - bias_pd$_DFFE_PP1P_ sg13g2_dfrbpq_1 + PLACED ( 17760 52920 ) FS ;
    - cm_pre$_DFFE_PP1P_ sg13g2_dfrbpq_1 + PLACED ( 17760 75600 ) FS ;
    - clkbuf_0_clk sg13g2_buf_4 + SOURCE TIMING + PLACED ( 64320 68040 ) FS ;
END COMPONENTS
END DESIGN
