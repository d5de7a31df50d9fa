* CML latch input stage, the load of out_p and out_n in every bench
.subckt latch_input in_p in_n vcc gnd
XQ1 c1 in_p e gnd npn13G2 Nx=2
XQ2 c2 in_n e gnd npn13G2 Nx=2
XR1 vcc c1 gnd rppd w=1u l=1.3u
XR2 vcc c2 gnd rppd w=1u l=1.3u
* about 1 mA from a resistor tail
* The pair's emitters sit near 0.7 V, too low for an npn tail to stay out of saturation.
XRT e gnd gnd rppd w=1u l=2.23u
.ends latch_input
