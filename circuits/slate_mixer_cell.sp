* SLATE single-balanced mixer cell
.subckt slate_mixer_cell rf lo_p lo_n if_p if_n gnd

* tail
* Nx=8 keeps the driven peak below ikf. Its re of 3.6 ohm and R_E of 2.5 ohm
* let the input raise the mean current about fifteen times over the 0.1 mA idle.
XQT p rf emitter gnd npn13G2 Nx=8
* 80 um wide so the contacts add under 1 ohm
XRE emitter gnd gnd rppd w=80u l=0.5u

* switching pair
* Nx=4 fits the LO line's 26.7 fF tap. Nx=8 loaded the taps and P and halved the driven gain.
XQP if_p lo_p p gnd npn13G2 Nx=4
XQN if_n lo_n p gnd npn13G2 Nx=4
.ends slate_mixer_cell
