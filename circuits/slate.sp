* SLATE Miller divide-by-two
.subckt slate rf_in out_p out_n trim0 trim1 trim2 trim3 iref vcc_mix vcc_buf vcc_bias gnd
* straight wiring: the switching pair inverts, the lines and filter bring the other 180 degrees
XMIX rf_in out_p out_n if_p if_n v_tail v_off v_dump v_lo vcc_mix gnd slate_mixer
XFIL if_p if_n f_p f_n trim0 trim1 trim2 trim3 gnd slate_filter
XBUF f_p f_n out_p out_n v_sink vcc_buf gnd slate_buffer
XBIAS iref v_tail v_off v_dump v_sink v_lo vcc_mix vcc_bias gnd slate_bias

* estimated wire loads, the output and loop nets
CWOP out_p gnd 10f
CWON out_n gnd 10f
CWIP if_p gnd 5f
CWIN if_n gnd 5f
.ends slate
