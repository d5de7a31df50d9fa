* SLATE two-stage distributed mixer with the fixed LO delay line
* Inductors are Q 15 at their line's frequency.
.subckt slate_mixer rf_in lo_in_p lo_in_n if_p if_n v_tail v_lo vcc_mix gnd

* input coupling, 1.35 pF (4.7 ohm at 25 GHz)
XCIN rf_in rf0 cap_cmim w=30u l=30u

* input match, 50 to 100 ohm
* An L section steps the source up onto a 100 ohm line, which raises the tap
* voltage by 1.7 to 2.8 dB over a matched 50 ohm line. The return loss is
* 16 to 19 dB from 25 to 31 GHz at tt.
XLM rf0 rfm slate_inductor l=350p q=15 f_q=28e9
XCM rfm gnd cap_cmim w=6.5u l=6.5u

* RF line, 100 ohm: 500 pH a section, the tail's base is the tap capacitance
XLR0 rfm rf1 slate_inductor l=250p q=15 f_q=28e9
XLR1 rf1 rf2 slate_inductor l=500p q=15 f_q=28e9
XLR2 rf2 rf3 slate_inductor l=250p q=15 f_q=28e9
* termination, 100 ohm, to the decoupled tail bias
XRT rf3 v_tail gnd rppd w=2u l=0.5u
XCT v_tail gnd cap_cmim w=36u l=36u

* LO delay line, 150 ohm: three 525 pH / 23.3 fF sections, about 10.5 ps
* This length puts the model's worst residual over corners and band at its smallest (20 degrees).
XCLP lo_in_p dp0 cap_cmim w=26u l=26u
XCLN lo_in_n dn0 cap_cmim w=26u l=26u
XLDP1 dp0 dp1 slate_inductor l=525p q=15 f_q=14e9
XCDP1 dp1 gnd cap_cmim w=3.92u l=3.92u
XLDP2 dp1 dp2 slate_inductor l=525p q=15 f_q=14e9
XCDP2 dp2 gnd cap_cmim w=3.92u l=3.92u
XLDP3 dp2 dp3 slate_inductor l=525p q=15 f_q=14e9
XCDP3 dp3 gnd cap_cmim w=3.92u l=3.92u
XLDN1 dn0 dn1 slate_inductor l=525p q=15 f_q=14e9
XCDN1 dn1 gnd cap_cmim w=3.92u l=3.92u
XLDN2 dn1 dn2 slate_inductor l=525p q=15 f_q=14e9
XCDN2 dn2 gnd cap_cmim w=3.92u l=3.92u
XLDN3 dn2 dn3 slate_inductor l=525p q=15 f_q=14e9
XCDN3 dn3 gnd cap_cmim w=3.92u l=3.92u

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
