moorx two-tone IIP3
.param prf1=-40 prf2=-40 frf1=2.45e9 frf2=2.46e9 flo=2.43e9 lo_amp=0.4
.include spice/moomix.spice
.include spice/moorx.spice
.include benches/moorx_rig.spice
.option reltol=1e-4 vntol=1e-7

.control
save v(lnain) v(rfin) v(ifp) v(ifn)
tran 10p 500n 0 10p

* resample onto the 10 ps grid, because ngspice can save two points at one breakpoint
linearize v(lnain) v(rfin) v(ifp) v(ifn)
set wr_singlescale
set wr_vecnames
wrdata rx_iip3.dat v(lnain) v(rfin) v(ifp) v(ifn)
.endc
.end
