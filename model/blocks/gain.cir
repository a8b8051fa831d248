* Conversion gain at a 2 MHz IF on the transistors

* -40 dBm available from the 50 ohm source
.param rf_amp=6.325m flo=2.438e9

.control
set wr_singlescale
set wr_vecnames
save v(rfin) v(ifp) v(ifn)
tran 10p 600n 0 10p
wrdata gain.dat v(rfin) v(ifp) v(ifn)
.endc
