* SLATE bias: tail mirror reference with beta helper, sink reference, v_lo generator
.subckt slate_bias iref v_tail v_sink v_lo vcc_bias gnd

* tail reference, two copies of the tail, so each cell idles at half of iref
* R_C keeps the reference collector under 1.5 V (2 V_be is 1.96 V at -40 C).
XRC iref xref gnd rppd w=0.5u l=5.5u
XQR1 xref v_tail eref1 gnd npn13G2 Nx=8
XRER1 eref1 gnd gnd rppd w=40u l=0.5u
XQR2 xref v_tail eref2 gnd npn13G2 Nx=8
XRER2 eref2 gnd gnd rppd w=40u l=0.5u

* beta helper with its bleed and collector resistor
XQH hc iref v_tail gnd npn13G2 Nx=1
XRHC vcc_bias hc gnd rppd w=0.5u l=47.8u
XRBL v_tail gnd gnd rppd w=0.5u l=61u
* helper loop compensation at the reference collector
* The 1.7 kohm zero is needed because the helper's emitter pole with the tail decoupling sits below crossover.
XCC iref ccomp cap_cmim w=36u l=36u
XRCC ccomp gnd gnd rppd w=0.5u l=3u

* sink reference, 0.1 mA
XRSR vcc_bias v_sink gnd rppd w=0.5u l=30.5u
XQSR v_sink v_sink esr gnd npn13G2 Nx=1
XRESR esr gnd gnd rppd w=0.5u l=1.65u
XCS v_sink gnd cap_cmim w=20u l=20u

* v_lo, one replica V_be above c
* The replica runs at the switching pair's current density, so the common-emitter node sits at c.
XRL1 vcc_bias v_lo gnd rppd w=0.5u l=7.9u
XQLR v_lo v_lo c gnd npn13G2 Nx=1
XRL2 c gnd gnd rppd w=0.5u l=18.2u
.ends slate_bias
