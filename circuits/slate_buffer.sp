* SLATE emitter-follower output buffer
.subckt slate_buffer in_p in_n out_p out_n v_sink vcc_buf gnd

* followers, 1.9 mA each
XQFP vcc_buf in_p out_p gnd npn13G2 Nx=4
XQFN vcc_buf in_n out_n gnd npn13G2 Nx=4

* level shift, about 0.33 V, keeps the sink's V_CE under 1.5 V at 2.625 V
XRLP out_p sp gnd rppd w=2u l=1.1u
XRLN out_n sn gnd rppd w=2u l=1.1u

* sinks, mirrored from the bias block's sink reference
XQSP sp v_sink ep gnd npn13G2 Nx=8
XQSN sn v_sink en gnd npn13G2 Nx=8
XRSP ep gnd gnd rppd w=4u l=0.5u
XRSN en gnd gnd rppd w=4u l=0.5u
.ends slate_buffer
