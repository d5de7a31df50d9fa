* SLATE single-balanced mixer cell
.subckt slate_mixer_cell rf lo_p lo_n if_p if_n gnd

* tail
* R_E is split: a few ohm carry the RF current, and tens of ohm, bypassed, set the mean.
XQT p rf e gnd npn13G2 Nx=8
XRE e m gnd rppd w=40u l=0.5u
XRD m gnd gnd rppd w=2u l=0.5u
XCE m gnd cap_cmim w=40u l=40u

* switching pair
XQP if_p lo_p p gnd npn13G2 Nx=4
XQN if_n lo_n p gnd npn13G2 Nx=4
.ends slate_mixer_cell
