* SLATE quiescent currents, no input
.include circuits/slate_mixer.sp
.include circuits/slate_filter.sp
.include circuits/slate.sp
.include benches/latch_input.sp

VMIX vcc_mix 0 {vdd}
VBUF vcc_buf 0 {vdd}
VBIAS vcc_bias 0 {vdd}
VLATCH vcc_latch 0 {vdd}
IREF 0 iref 200u
RS rf_in 0 50
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 {vlogic}
XDUT rf_in out_p out_n trim0 trim1 trim2 trim3 iref vcc_mix vcc_buf vcc_bias 0 slate
XL out_p out_n vcc_latch 0 latch_input

* A failed operating point would fall back to a transient one, so the currents come from a transient.
.control
tran 2p 2n
meas tran mixer_a avg i(VMIX) from=1.5n to=2n
meas tran follower_a avg i(VBUF) from=1.5n to=2n
meas tran bias_a avg i(VBIAS) from=1.5n to=2n
let mixer_ma = -mixer_a*1e3
let follower_ma = -follower_a*1e3
let bias_ma = -bias_a*1e3 + 0.2
print mixer_ma follower_ma bias_ma
.endc
.end
