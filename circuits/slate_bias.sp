* SLATE bias: I_EE mirror with beta helper, Delta V generator, v_dump rail, follower sink bias, v_lo generator
.subckt slate_bias iref v_tail v_off v_dump v_sink v_lo vcc_mix vcc_bias gnd

* I_EE reference, one Q_D instance and a scaled R_EE
* R_C keeps the reference collector under 1.5 V (2 V_be is 1.96 V at -40 C).
XRC iref xref gnd rppd w=0.5u l=5.5u
XQREF xref v_off eref gnd npn13G2 Nx=1
XRREF eref gnd gnd rppd w=0.5u l=3.03u

* beta helper with its bleed and collector resistor
* The bleed also sinks Q_U's 43 uA, which flows into v_off, so the helper keeps 40 to 49 uA
* with the follower sinks' base current.
XQH hc iref v_off gnd npn13G2 Nx=1
XRHC vcc_bias hc gnd rppd w=0.5u l=19u
XRBL v_off gnd gnd rppd w=0.5u l=30u
* helper loop compensation at the reference collector
* The 1.7 kohm zero is needed because the helper's emitter pole with the v_off decoupling sits below crossover.
XCC iref ccomp cap_cmim w=36u l=36u
XRCC ccomp gnd gnd rppd w=0.5u l=3u

* Delta V generator, v_tail = v_off - V_T ln 1.5 - I_2 R_Y (66 mV at tt)
* The quiescent loop gain a0 has a part that does not scale with the idle share and
* grows at cold, so Delta V is mostly a fixed drop, which keeps a0 within 0.73 to 0.80
* over the four corners. The drop is I_2 in R_Y, ahead of Q_T's base, so v_tail
* keeps Q_T's 1/gm against Q_R's base current. Q_U and Q_T are four instances each at
* a density ratio of 1.5. Every current is a copy of the reference's through a sink on
* v_off, and Q_U's comes down a PMOS mirror, because only a defined current into n keeps
* Delta V off the supply. The generator runs from vcc_mix to leave the bias budget alone.
XQS1 xs v_off es1 gnd npn13G2 Nx=1
XRS1 es1 gnd gnd rppd w=0.5u l=63u
* Q_X and Q_Y drop their sinks' collectors one V_be to keep V_CE under 1.5 V
XQX pg pg xs gnd npn13G2 Nx=1
XMP1 pg pg vcc_mix vcc_mix sg13_lv_pmos w=8u l=4u ng=2 ad=1.36p as=2.72p pd=9.4u ps=18.8u
XMP2 n pg vcc_mix vcc_mix sg13_lv_pmos w=42u l=4u ng=8 ad=5.4p as=6.8p pd=47u ps=56u
XQU1 n n v_off gnd npn13G2 Nx=1
XQU2 n n v_off gnd npn13G2 Nx=1
XQU3 n n v_off gnd npn13G2 Nx=1
XQU4 n n v_off gnd npn13G2 Nx=1
XRY n nt gnd rppd w=0.5u l=6.04u
XQY nt nt ys gnd npn13G2 Nx=1
XQS3 ys v_off es3 gnd npn13G2 Nx=1
XRS3 es3 gnd gnd rppd w=0.5u l=38.5u
XQT1 ct nt v_tail gnd npn13G2 Nx=1
XQT2 ct nt v_tail gnd npn13G2 Nx=1
XQT3 ct nt v_tail gnd npn13G2 Nx=1
XQT4 ct nt v_tail gnd npn13G2 Nx=1
* R_CT keeps Q_T's V_CE under 1.5 V at 85 C and 2.625 V
XRCT vcc_mix ct gnd rppd w=0.5u l=7.2u
XQS2A v_tail v_off es2 gnd npn13G2 Nx=1
XQS2B v_tail v_off es2 gnd npn13G2 Nx=1
XQS2C v_tail v_off es2 gnd npn13G2 Nx=1
XQS2D v_tail v_off es2 gnd npn13G2 Nx=1
XRS2 es2 gnd gnd rppd w=0.5u l=11.4u

* v_dump rail, an emitter follower from vcc_mix
* The base resistor's drop under the followers' base current keeps Q_D's V_CE
* under 1.5 V at 85 C, and a resistor or diode to vcc_mix in its place would let
* Q_D's collector reach 2 V when it is off.
XRVB vcc_mix vb gnd rppd w=0.5u l=19u
XCVB vb gnd cap_cmim w=20u l=20u
XQV1 vcc_mix vb v_dump gnd npn13G2 Nx=4
XQV2 vcc_mix vb v_dump gnd npn13G2 Nx=4
XRVD v_dump gnd gnd rppd w=0.5u l=100u

* follower sink bias, v_off through an RC
* The sinks copy the reference like the tails, so the follower current stays near 3.1 mA at
* every corner, where a resistor from vcc_bias let it fall to 2.46 mA at slow_hot. The RC
* keeps the sinks' collector swing off v_off.
XRSK v_off v_sink gnd rppd w=2u l=1.3u
XCS v_sink gnd cap_cmim w=20u l=20u

* v_lo, one replica V_be above c
* The replica runs at the switching pair's current density, so the common-emitter node sits at c.
XRL1 vcc_bias v_lo gnd rppd w=0.5u l=4.9u
XQLR v_lo v_lo c gnd npn13G2 Nx=1
XRL2 c gnd gnd rppd w=0.5u l=18.2u
.ends slate_bias
