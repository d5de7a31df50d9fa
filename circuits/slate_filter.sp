* SLATE first-order loop filter with its trim bank
.subckt slate_filter in_p in_n out_p out_n trim0 trim1 trim2 trim3 gnd
* 40 ohm in series with the IF end's own 100 ohm
XRFP in_p out_p gnd rppd w=6u l=0.65u
XRFN in_n out_n gnd rppd w=6u l=0.65u
XCFP out_p gnd cap_cmim w=1.2u l=1.2u
XCFN out_n gnd cap_cmim w=1.2u l=1.2u
XBANK out_p out_n trim0 trim1 trim2 trim3 gnd slate_trim_bank
* estimated wire loads of the bank ports
CWP out_p gnd 3f
CWN out_n gnd 3f
.ends slate_filter
