* SLATE filter trim bank, binary, one set of units per side
* Each switch's drain is bled to ground, so an open switch sees no DC across it.
.subckt slate_trim_bank f_p f_n trim0 trim1 trim2 trim3 gnd

* side p
XC0P f_p d0p cap_cmim w=2.10u l=2.10u
XC1P f_p d1p cap_cmim w=3.06u l=3.06u
XC2P f_p d2p cap_cmim w=4.32u l=4.32u
XC3P f_p d3p cap_cmim w=6.11u l=6.11u
* switch width scales with its unit so every bit has the same R C, except the LSB:
* its switch is bit 1's (two fingers, one shared drain) for half the R_on, because at
* ss and 85 C a one-finger switch left the LSB's step at 0.47 of the mean near 20 GHz,
* and its plate is 2.10 um rather than 2.16 so that it stays half of bit 1 with it
XM0P d0p trim0 gnd gnd sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.85p as=1.70p pd=5.7u ps=11.4u
XM1P d1p trim1 gnd gnd sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.85p as=1.70p pd=5.7u ps=11.4u
XM2P d2p trim2 gnd gnd sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.70p as=2.55p pd=11.4u ps=17.0u
XM3P d3p trim3 gnd gnd sg13_lv_nmos w=20u l=0.13u ng=8 ad=3.40p as=4.25p pd=22.7u ps=28.4u
XB0P d0p gnd gnd rppd w=0.5u l=19u
XB1P d1p gnd gnd rppd w=0.5u l=19u
XB2P d2p gnd gnd rppd w=0.5u l=19u
XB3P d3p gnd gnd rppd w=0.5u l=19u

* side n
XC0N f_n d0n cap_cmim w=2.10u l=2.10u
XC1N f_n d1n cap_cmim w=3.06u l=3.06u
XC2N f_n d2n cap_cmim w=4.32u l=4.32u
XC3N f_n d3n cap_cmim w=6.11u l=6.11u
XM0N d0n trim0 gnd gnd sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.85p as=1.70p pd=5.7u ps=11.4u
XM1N d1n trim1 gnd gnd sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.85p as=1.70p pd=5.7u ps=11.4u
XM2N d2n trim2 gnd gnd sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.70p as=2.55p pd=11.4u ps=17.0u
XM3N d3n trim3 gnd gnd sg13_lv_nmos w=20u l=0.13u ng=8 ad=3.40p as=4.25p pd=22.7u ps=28.4u
XB0N d0n gnd gnd rppd w=0.5u l=19u
XB1N d1n gnd gnd rppd w=0.5u l=19u
XB2N d2n gnd gnd rppd w=0.5u l=19u
XB3N d3n gnd gnd rppd w=0.5u l=19u
.ends slate_trim_bank
