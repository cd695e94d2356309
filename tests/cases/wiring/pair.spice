* two nets with known capacitors, in the form that signoff extract writes
.subckt pair a b vss
X0 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
Cw0 a b 2e-15
Cw1 a vss 1.5e-15
Cw2 b vss 5f
.ends
