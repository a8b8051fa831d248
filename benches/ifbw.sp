moomix IF bandwidth, LO stepped against a fixed RF tone
.param prf1=-40 prf2=-200 frf1=2.44e9 frf2=2.45e9 flo=2.43e9 lo_amp=0.4
.include spice/moomix.spice
.include benches/moomix_rig.spice

.control
set wr_singlescale
set wr_vecnames
save v(rfin) v(ifp) v(ifn)

* step the IF over a geometric ladder, 10 to 640 MHz
foreach ifreq 10 20 40 80 160 320 640
  alterparam flo = {2.44e9 - $ifreq*1e6}
  reset
  tran 20p 150n 0 20p
  wrdata ifbw_{$ifreq}.dat v(rfin) v(ifp) v(ifn)
  destroy all
end
.endc
.end
