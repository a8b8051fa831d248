moorx conversion gain at a 2 MHz IF
.param prf1=-40 prf2=-200 frf1=2.44e9 frf2=2.45e9 flo=2.438e9 lo_amp=0.4
.include spice/moomix.spice
.include spice/moorx.spice
.include benches/moorx_rig.spice

.control
* M1L's drain current, through its source coil
op
let m1l_id_ma = abs(l.xdut.xls.l1#branch)*1e3
echo "m1l_id_ma = $&m1l_id_ma"

save v(lnain) v(rfin) v(ifp) v(ifn)
tran 10p 600n 0 10p
set wr_singlescale
set wr_vecnames
wrdata rx_gain.dat v(lnain) v(rfin) v(ifp) v(ifn)
.endc
.end
