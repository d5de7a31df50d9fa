* SLATE single-balanced mixer cell with a steered tail
.subckt slate_mixer_cell rf v_off v_dump lo_p lo_n if_p if_n gnd

* steering pair, four Nx=1 instances a side
* The kit draws one V_be spread per instance, and the idle share moves by about
* 5% a mV at -40 C, so each side averages four draws. Nx=1 keeps the RF tap light,
* and 1.2 mA an instance at the 0 dBm crest is still below the peak-fT current.
XQR1 p rf e gnd npn13G2 Nx=1
XQR2 p rf e gnd npn13G2 Nx=1
XQR3 p rf e gnd npn13G2 Nx=1
XQR4 p rf e gnd npn13G2 Nx=1
XQD1 v_dump v_off e gnd npn13G2 Nx=1
XQD2 v_dump v_off e gnd npn13G2 Nx=1
XQD3 v_dump v_off e gnd npn13G2 Nx=1
XQD4 v_dump v_off e gnd npn13G2 Nx=1

* R_EE, 111 ohm: 2.7 mA with e near 0.3 V
XREE e gnd gnd rppd w=4u l=1.44u

* switching pair
* Nx=4 fits the LO line's tap. Nx=8 loaded the taps and P and halved the driven gain.
XQP if_p lo_p p gnd npn13G2 Nx=4
XQN if_n lo_n p gnd npn13G2 Nx=4
.ends slate_mixer_cell
