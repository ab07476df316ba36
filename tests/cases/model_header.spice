* Stand-in for the kit in the model bench's decks: a linear hybrid-pi npn13G2 and a plain rppd
* rb 2 ohm, beta = gm r_pi = 800, C_pi + C_mu = gm / (2 pi 30 GHz), C_mu 0.1 pF
.temp 27
.param vdd=2.0
.subckt npn13G2 c b e s Nx=1
rbase b inner 2
rpi inner e 5333.3333333
cpi inner e 0.69577472p
cmu inner c 0.1p
gmain c e inner e 0.15
rthermal t 0 1
.ends
.subckt rppd a b body w=1 l=1 b=0
rbody a b 2580
.ends
