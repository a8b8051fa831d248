moomix conversion gain at a 2 MHz IF
.param prf1=-40 prf2=-200 frf1=2.44e9 frf2=2.45e9 flo=2.438e9 lo_amp=0.4
.include spice/moomix.spice
.include benches/moomix_rig.spice

.control
save v(rfin) v(ifp) v(ifn)
tran 10p 600n 0 10p
set wr_singlescale
set wr_vecnames
wrdata gain.dat v(rfin) v(ifp) v(ifn)
.endc
.end
