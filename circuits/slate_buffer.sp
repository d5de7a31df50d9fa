* SLATE emitter-follower output buffer
.subckt slate_buffer in_p in_n out_p out_n v_sink vcc_buf gnd

* followers, 1.55 mA a side from six Nx=1 devices
* The kit draws one area spread per npn13G2 instance whatever its Nx, so an Nx=4
* follower matched no better than an Nx=1. Six instances, with the paired sinks, cut
* the pair's offset by about 3 and add about 4 fF to the filter node. Eight would
* cost a further 2 degrees of trim span.
XQFP1 vcc_buf in_p out_p gnd npn13G2 Nx=1
XQFP2 vcc_buf in_p out_p gnd npn13G2 Nx=1
XQFP3 vcc_buf in_p out_p gnd npn13G2 Nx=1
XQFP4 vcc_buf in_p out_p gnd npn13G2 Nx=1
XQFP5 vcc_buf in_p out_p gnd npn13G2 Nx=1
XQFP6 vcc_buf in_p out_p gnd npn13G2 Nx=1
XQFN1 vcc_buf in_n out_n gnd npn13G2 Nx=1
XQFN2 vcc_buf in_n out_n gnd npn13G2 Nx=1
XQFN3 vcc_buf in_n out_n gnd npn13G2 Nx=1
XQFN4 vcc_buf in_n out_n gnd npn13G2 Nx=1
XQFN5 vcc_buf in_n out_n gnd npn13G2 Nx=1
XQFN6 vcc_buf in_n out_n gnd npn13G2 Nx=1

* level shift, about 0.39 V, keeps the sink's V_CE under 1.5 V at 2.625 V
XRLP out_p sp gnd rppd w=2u l=1.3u
XRLN out_n sn gnd rppd w=2u l=1.3u

* sinks, two Nx=4 devices a side on one emitter resistor, bases on v_off
* The emitter drop of about 0.34 V follows the tail's, so the current follows the reference
* at every corner, and the drop swamps the sinks' V_be spread.
XQSP1 sp v_sink ep gnd npn13G2 Nx=4
XQSP2 sp v_sink ep gnd npn13G2 Nx=4
XQSN1 sn v_sink en gnd npn13G2 Nx=4
XQSN2 sn v_sink en gnd npn13G2 Nx=4
XRSP ep gnd gnd rppd w=4u l=3.07u
XRSN en gnd gnd rppd w=4u l=3.07u
.ends slate_buffer
