moomix two-tone IIP3
.param prf1=-30 prf2=-30 frf1=2.45e9 frf2=2.46e9 flo=2.43e9 lo_amp=0.4
.include spice/moomix.spice
.include benches/moomix_rig.spice
.option reltol=1e-4 vntol=1e-7

.control
save v(rfin) v(ifp) v(ifn)
tran 5p 500n 0 5p

* resample onto the 5 ps grid, because ngspice can save two points at one breakpoint
linearize v(rfin) v(ifp) v(ifn)
set wr_singlescale
set wr_vecnames
wrdata iip3.dat v(rfin) v(ifp) v(ifn)
.endc
.end
