* SLATE two-stage distributed mixer with the fixed LO delay line
* Every line section is 4 ps (cut-off near 80 GHz); inductors are Q 15 at their line's frequency.
.subckt slate_mixer rf_in lo_in_p lo_in_n if_p if_n v_tail v_lo vcc_mix gnd

* input coupling, 1.35 pF (4.7 ohm at 25 GHz)
XCIN rf_in rf0 cap_cmim w=30u l=30u

* RF line, 50 ohm: 200 pH and 80 fF a section
XLR0 rf0 rf1 slate_inductor l=100p q=15 f_q=28e9
XLR1 rf1 rf2 slate_inductor l=200p q=15 f_q=28e9
XLR2 rf2 rf3 slate_inductor l=100p q=15 f_q=28e9
* tap padding: the tail's base gives the rest of the 80 fF
XCR1 rf1 gnd cap_cmim w=5.2u l=5.2u
XCR2 rf2 gnd cap_cmim w=5.2u l=5.2u
* termination, 50 ohm, to the decoupled tail bias
XRT rf3 v_tail gnd rppd w=4u l=0.5u
XCT v_tail gnd cap_cmim w=36u l=36u

* LO delay line, 150 ohm: three 600 pH / 26.7 fF sections, about 12 ps
XCLP lo_in_p dp0 cap_cmim w=26u l=26u
XCLN lo_in_n dn0 cap_cmim w=26u l=26u
XLDP1 dp0 dp1 slate_inductor l=600p q=15 f_q=14e9
XCDP1 dp1 gnd cap_cmim w=4.2u l=4.2u
XLDP2 dp1 dp2 slate_inductor l=600p q=15 f_q=14e9
XCDP2 dp2 gnd cap_cmim w=4.2u l=4.2u
XLDP3 dp2 dp3 slate_inductor l=600p q=15 f_q=14e9
XCDP3 dp3 gnd cap_cmim w=4.2u l=4.2u
XLDN1 dn0 dn1 slate_inductor l=600p q=15 f_q=14e9
XCDN1 dn1 gnd cap_cmim w=4.2u l=4.2u
XLDN2 dn1 dn2 slate_inductor l=600p q=15 f_q=14e9
XCDN2 dn2 gnd cap_cmim w=4.2u l=4.2u
XLDN3 dn2 dn3 slate_inductor l=600p q=15 f_q=14e9
XCDN3 dn3 gnd cap_cmim w=4.2u l=4.2u

* LO line, 150 ohm
XLLP0 dp3 lp1 slate_inductor l=300p q=15 f_q=14e9
XLLP1 lp1 lp2 slate_inductor l=600p q=15 f_q=14e9
XLLP2 lp2 lp3 slate_inductor l=300p q=15 f_q=14e9
XLLN0 dn3 ln1 slate_inductor l=300p q=15 f_q=14e9
XLLN1 ln1 ln2 slate_inductor l=600p q=15 f_q=14e9
XLLN2 ln2 ln3 slate_inductor l=300p q=15 f_q=14e9
* tap padding: the switching pair gives the rest of the 26.7 fF
XCLP1 lp1 gnd cap_cmim w=2.6u l=2.6u
XCLP2 lp2 gnd cap_cmim w=2.6u l=2.6u
XCLN1 ln1 gnd cap_cmim w=2.6u l=2.6u
XCLN2 ln2 gnd cap_cmim w=2.6u l=2.6u
XRLP lp3 v_lo gnd rppd w=2u l=0.9u
XRLN ln3 v_lo gnd rppd w=2u l=0.9u
XCV v_lo gnd cap_cmim w=36u l=36u

* IF line, 200 ohm
* The back end is terminated in 685 ohm, not Z0, so the backward wave mostly returns.
XRBP vcc_mix ip0 gnd rppd w=2u l=5u
XRBN vcc_mix in0 gnd rppd w=2u l=5u
XLIP0 ip0 ip1 slate_inductor l=400p q=15 f_q=14e9
XLIP1 ip1 ip2 slate_inductor l=800p q=15 f_q=14e9
XLIP2 ip2 if_p slate_inductor l=400p q=15 f_q=14e9
XLIN0 in0 in1 slate_inductor l=400p q=15 f_q=14e9
XLIN1 in1 in2 slate_inductor l=800p q=15 f_q=14e9
XLIN2 in2 if_n slate_inductor l=400p q=15 f_q=14e9
XROP vcc_mix if_p gnd rppd w=2u l=1.27u
XRON vcc_mix if_n gnd rppd w=2u l=1.27u

* cells
X1 rf1 lp1 ln1 ip1 in1 gnd slate_mixer_cell
X2 rf2 lp2 ln2 ip2 in2 gnd slate_mixer_cell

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
