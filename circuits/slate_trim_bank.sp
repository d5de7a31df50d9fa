* SLATE filter trim bank, binary, one set of units per side
* Each switch's drain is bled to ground, so an open switch sees no DC across it.
.subckt slate_trim_bank f_p f_n trim0 trim1 trim2 trim3 gnd

* units of 14, 28, 56 and 112 fF
* The bank is four times the first cut's, so the pole moves over about 3 to 1, not 2.7 to 1.
* A larger bank widens only the model's span. Its open switches raise code 0's capacitance,
* and the switch loss takes back the measured lag at 14 GHz on the top codes.
XC0P f_p d0p cap_cmim w=3.00u l=3.00u
XC1P f_p d1p cap_cmim w=4.27u l=4.27u
XC2P f_p d2p cap_cmim w=6.06u l=6.06u
XC3P f_p d3p cap_cmim w=8.59u l=8.59u

* switches, 0.45 um per fF of unit, 1.6 um fingers with the drains inside
* R_on is about a sixth of the unit's reactance at 14 GHz. Wider switches add open-state
* capacitance faster than they cut the loss, and narrower ones take lag from the top codes.
XM0P d0p trim0 gnd gnd sg13_lv_nmos w=6.4u l=0.13u ng=4 ad=1.216p as=1.696p pd=7.92u ps=11.72u
XM1P d1p trim1 gnd gnd sg13_lv_nmos w=12.8u l=0.13u ng=8 ad=2.432p as=2.912p pd=15.84u ps=19.64u
XM2P d2p trim2 gnd gnd sg13_lv_nmos w=25.6u l=0.13u ng=16 ad=4.864p as=5.344p pd=31.68u ps=35.48u
XM3P d3p trim3 gnd gnd sg13_lv_nmos w=51.2u l=0.13u ng=32 ad=9.728p as=10.208p pd=63.36u ps=67.16u

* drain bleeds, about 10 kohm
XB0P d0p gnd gnd rppd w=0.5u l=19u
XB1P d1p gnd gnd rppd w=0.5u l=19u
XB2P d2p gnd gnd rppd w=0.5u l=19u
XB3P d3p gnd gnd rppd w=0.5u l=19u

* side n, the same
XC0N f_n d0n cap_cmim w=3.00u l=3.00u
XC1N f_n d1n cap_cmim w=4.27u l=4.27u
XC2N f_n d2n cap_cmim w=6.06u l=6.06u
XC3N f_n d3n cap_cmim w=8.59u l=8.59u
XM0N d0n trim0 gnd gnd sg13_lv_nmos w=6.4u l=0.13u ng=4 ad=1.216p as=1.696p pd=7.92u ps=11.72u
XM1N d1n trim1 gnd gnd sg13_lv_nmos w=12.8u l=0.13u ng=8 ad=2.432p as=2.912p pd=15.84u ps=19.64u
XM2N d2n trim2 gnd gnd sg13_lv_nmos w=25.6u l=0.13u ng=16 ad=4.864p as=5.344p pd=31.68u ps=35.48u
XM3N d3n trim3 gnd gnd sg13_lv_nmos w=51.2u l=0.13u ng=32 ad=9.728p as=10.208p pd=63.36u ps=67.16u
XB0N d0n gnd gnd rppd w=0.5u l=19u
XB1N d1n gnd gnd rppd w=0.5u l=19u
XB2N d2n gnd gnd rppd w=0.5u l=19u
XB3N d3n gnd gnd rppd w=0.5u l=19u
.ends slate_trim_bank
