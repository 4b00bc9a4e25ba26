VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN route_load ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 70000 40000 ) ;
COMPONENTS 8 ;
    - clkbuf_0_CLK sg13g2_buf_8 + SOURCE TIMING + PLACED ( 40000 10000 ) N ;
    - clk_inv sg13g2_inv_1 + PLACED ( 10000 10000 ) N ;
    - lat_0 sg13g2_dllrq_1 + PLACED ( 12000 10000 ) N ;
    - lat_1 sg13g2_dllrq_1 + PLACED ( 20000 10000 ) N ;
    - ccd_or16_1_0 ifdyn_ccd_or16_1 + PLACED ( 10000 13780 ) FS ;
    - place5 sg13g2_buf_2 + SOURCE TIMING + PLACED ( 26000 13780 ) FS ;
    - sfld_or8_1_0 ifdyn_sfld_or8_1 + PLACED ( 30000 13780 ) FS ;
    - cap_0 sg13g2_dfrbpq_1
      + PLACED ( 30000 10000 ) N ;
END COMPONENTS
END DESIGN
