* SLATE single-balanced mixer cell
.subckt slate_mixer_cell rf lo_p lo_n if_p if_n gnd

* tail
* Nx=8 keeps the driven peak below ikf. Its re of 3.6 ohm and R_E of 5 ohm make
* the 8.6 ohm that sets the driven mean current. 2.5 ohm let the 0 dBm peaks pull
* P down to 0.12 V, and 10 ohm cost a quarter of the -5 dBm swing.
XQT p rf emitter gnd npn13G2 Nx=8
XRE emitter gnd gnd rppd w=40u l=0.5u

* switching pair
* Nx=4 fits the LO line's 26.7 fF tap. Nx=8 loaded the taps and P and halved the driven gain.
XQP if_p lo_p p gnd npn13G2 Nx=4
XQN if_n lo_n p gnd npn13G2 Nx=4
.ends slate_mixer_cell
