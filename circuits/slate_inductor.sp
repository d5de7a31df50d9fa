* SLATE lumped ladder inductor, never drawn
* Series R gives the stated Q at f_q.
.subckt slate_inductor a b l=200p q=15 f_q=28e9
L1 a mid {l}
R1 mid b {6.283185307*f_q*l/q}
.ends slate_inductor
