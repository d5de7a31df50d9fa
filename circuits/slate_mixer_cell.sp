* SLATE single-balanced mixer cell
.subckt slate_mixer_cell rf lo_p lo_n if_p if_n gnd

* tail
* Nx=8 keeps the driven peak below ikf. R_E is split: 5 ohm carries the RF
* current and sets the crest, and 50 ohm under the bypass carries only the
* mean, so the emitter's DC level rises with the drive and holds the mean
* current roughly in proportion to it. Without the DC part the 0 dBm mean
* was 8 mA and the switches saturated; 100 ohm cost the -5 dBm swing.
XQT p rf emitter gnd npn13G2 Nx=8
XRE emitter mean gnd rppd w=40u l=0.5u
XRD mean gnd gnd rppd w=4u l=0.5u
* 2.4 pF, 2.4 ohm at 28 GHz, and 0.12 ns with R_D so the limit acts within a few RF cycles
XCE mean gnd cap_cmim w=40u l=40u

* switching pair
* Nx=4 fits the LO line's tap. Nx=8 loaded the taps and P and halved the driven gain.
XQP if_p lo_p p gnd npn13G2 Nx=4
XQN if_n lo_n p gnd npn13G2 Nx=4
.ends slate_mixer_cell
