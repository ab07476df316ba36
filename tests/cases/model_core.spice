* Stand-in for fulnar_core in the model bench's decks: one hybrid-pi Q1, Rb of 2580 ohm, ibias
* returned through 388 ohm, 100 fF of wiring from the base to ground
.subckt fulnar_core in emit coll rfout vcc ibias vss mid vb2 tap vss_rf
XQ1a mid base emit vss npn13g2 nx=10
XQ2 coll vb2 mid vss npn13g2 nx=10
XRb ibias base vss rppd w=0.5e-6 l=4.8e-6 b=0
rreference ibias vss 388
Cin in base 2.9p
Cb2 vb2 vss 9.6p
rtop vcc vb2 1230
rbottom vb2 vss 8610
Cout coll rfout 0.86p
Cw1 base vss 1e-13
.ends fulnar_core
.subckt coil a b l=1n q=10 fq=2.44e9
L1 a tap {l}
R1 tap b {6.283185307*fq*l/q}
.ends
