* SLATE two-stage distributed mixer with the fixed LO delay line
* Inductors are Q 15 at their line's frequency.
.subckt slate_mixer rf_in lo_in_p lo_in_n if_p if_n v_tail v_off v_dump v_lo vcc_mix gnd

* input coupling, 1.35 pF (4.7 ohm at 25 GHz)
XCIN rf_in rf0 cap_cmim w=30u l=30u

* RF line, 50 ohm: the tap is Q_R's input capacitance and a pad
XLR0 rf0 rf1 slate_inductor l=60p q=15 f_q=28e9
XLR1 rf1 rf2 slate_inductor l=120p q=15 f_q=28e9
XLR2 rf2 rf3 slate_inductor l=60p q=15 f_q=28e9
XCR1 rf1 gnd cap_cmim w=4u l=4u
XCR2 rf2 gnd cap_cmim w=4u l=4u
* termination, 50 ohm, to the decoupled v_tail
XRT rf3 v_tail gnd rppd w=4u l=0.5u
XCT v_tail gnd cap_cmim w=36u l=36u
XCO v_off gnd cap_cmim w=36u l=36u
XCD v_dump gnd cap_cmim w=36u l=36u

* LO delay line, 150 ohm: two 630 pH / 28 fF sections, about 8.4 ps
* The coupling caps are 0.35 pF so that the IF's mean step at the input's start, which reaches
* out_p and out_n as common mode, shares less charge with v_lo. Their lead took one section out.
XCLP lo_in_p dp0 cap_cmim w=15u l=15u
XCLN lo_in_n dn0 cap_cmim w=15u l=15u
XLDP1 dp0 dp1 slate_inductor l=630p q=15 f_q=14e9
XCDP1 dp1 gnd cap_cmim w=4.3u l=4.3u
XLDP2 dp1 dp2 slate_inductor l=630p q=15 f_q=14e9
XCDP2 dp2 gnd cap_cmim w=4.3u l=4.3u
XLDN1 dn0 dn1 slate_inductor l=630p q=15 f_q=14e9
XCDN1 dn1 gnd cap_cmim w=4.3u l=4.3u
XLDN2 dn1 dn2 slate_inductor l=630p q=15 f_q=14e9
XCDN2 dn2 gnd cap_cmim w=4.3u l=4.3u

* LO line, 150 ohm
XLLP0 dp2 lp1 slate_inductor l=300p q=15 f_q=14e9
XLLP1 lp1 lp2 slate_inductor l=600p q=15 f_q=14e9
XLLP2 lp2 lp3 slate_inductor l=300p q=15 f_q=14e9
XLLN0 dn2 ln1 slate_inductor l=300p q=15 f_q=14e9
XLLN1 ln1 ln2 slate_inductor l=600p q=15 f_q=14e9
XLLN2 ln2 ln3 slate_inductor l=300p q=15 f_q=14e9
* tap padding: the switching pair gives the rest of the 26.7 fF
XCLP1 lp1 gnd cap_cmim w=2.6u l=2.6u
XCLP2 lp2 gnd cap_cmim w=2.6u l=2.6u
XCLN1 ln1 gnd cap_cmim w=2.6u l=2.6u
XCLN2 ln2 gnd cap_cmim w=2.6u l=2.6u
XRLP lp3 v_lo gnd rppd w=2u l=0.9u
XRLN ln3 v_lo gnd rppd w=2u l=0.9u
XCV v_lo gnd cap_cmim w=60u l=60u

* IF line, 200 ohm
* The back end is terminated in 685 ohm, not Z0, so the backward wave mostly returns.
XRBP vcc_mix ip0 gnd rppd w=2u l=5u
XRBN vcc_mix in0 gnd rppd w=2u l=5u
XLIP0 ip0 ip1 slate_inductor l=800p q=15 f_q=14e9
XLIP1 ip1 ip2 slate_inductor l=1600p q=15 f_q=14e9
XLIP2 ip2 if_p slate_inductor l=800p q=15 f_q=14e9
XLIN0 in0 in1 slate_inductor l=800p q=15 f_q=14e9
XLIN1 in1 in2 slate_inductor l=1600p q=15 f_q=14e9
XLIN2 in2 if_n slate_inductor l=800p q=15 f_q=14e9
* shunt peaking of the output load, 16% more loop gain at f_out for no DC drop
XROP vcc_mix opk gnd rppd w=2u l=1.27u
XLOP opk if_p slate_inductor l=2.7n q=15 f_q=14e9
XRON vcc_mix onk gnd rppd w=2u l=1.27u
XLON onk if_n slate_inductor l=2.7n q=15 f_q=14e9

* common-mode traps at each IF tap pair, series-resonant near 28 GHz
* The shared node is a virtual ground for the differential signal, where each 27 fF
* capacitor still loads the tap. Twice the capacitance would hold the band edges as
* well as the middle, but it cost 22% of the loop gain (design notes).
XCTP1 ip1 t1 cap_cmim w=4u l=4u
XCTN1 in1 t1 cap_cmim w=4u l=4u
XLT1 t1 gnd slate_inductor l=640p q=15 f_q=28e9
XCTP2 ip2 t2 cap_cmim w=4u l=4u
XCTN2 in2 t2 cap_cmim w=4u l=4u
XLT2 t2 gnd slate_inductor l=640p q=15 f_q=28e9

* cells
X1 rf1 v_off v_dump lp1 ln1 ip1 in1 gnd slate_mixer_cell
X2 rf2 v_off v_dump lp2 ln2 ip2 in2 gnd slate_mixer_cell

* estimated wire loads of the cell ports
CW1 rf1 gnd 4f
CW2 rf2 gnd 4f
CW3 lp1 gnd 3f
CW4 ln1 gnd 3f
CW5 lp2 gnd 3f
CW6 ln2 gnd 3f
CW7 ip1 gnd 4f
CW8 in1 gnd 4f
CW9 ip2 gnd 4f
CW10 in2 gnd 4f
.ends slate_mixer
