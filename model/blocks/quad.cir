* Quad commutation, a test current into SP and SN with the LO running

* 0.1 mA each side, about the Gm stage's current at -40 dBm, so the switches stay
* in their small-signal range
.param inj_amp=0.1m rf_amp=0 freeze=0

.control
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn)
tran 10p 200n 0 10p
wrdata quad.dat v(ifp) v(ifn)
.endc
