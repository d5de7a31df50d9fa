* SLATE first-order loop filter with its trim bank
.subckt slate_filter in_p in_n out_p out_n trim0 trim1 trim2 trim3 gnd

* R_F, about 12 ohm in series with the IF end's own 100 ohm
* Kept small so that the open bank's capacitance still puts code 0 near 20 GHz.
XRFP in_p out_p gnd rppd w=16u l=0.5u
XRFN in_n out_n gnd rppd w=16u l=0.5u

* No fixed cap, since the open bank, the follower's input and the wiring already give about 70 fF.
XBANK out_p out_n trim0 trim1 trim2 trim3 gnd slate_trim_bank

* estimated wire loads of the bank ports
CWP out_p gnd 3f
CWN out_n gnd 3f
.ends slate_filter
