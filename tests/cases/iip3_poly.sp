iip3 of a cubic mixer
* Two -30 dBm tones from 50 ohm into a 50 ohm pin, then y = a1 x + a3 x^3 mixed
* by 2 cos(LO). Each tone has 0.02 V EMF, so the pin amplitude is 0.01 V.

.param a1=1 a3=42.2 vt=0.02
v1 s1 0 dc 0 sin(0 {vt} 2.45g)
v2 s2 s1 dc 0 sin(0 {vt} 2.46g)
rs s2 rfin 50
rl rfin 0 50
bmix ifp 0 v = 0.5 * (a1 * v(rfin) + a3 * v(rfin) * v(rfin) * v(rfin)) * 2 * cos(2 * pi * 2.43e9 * time)
bneg ifn 0 v = -v(ifp)

.control
set wr_singlescale
set wr_vecnames
tran 2p 150n 0 2p
wrdata iip3_poly.txt v(ifp) v(ifn) v(rfin)
.endc
.end
