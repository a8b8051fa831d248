moomix IF offset and LO feedthrough, untrimmed
.param prf1=-200 prf2=-200 frf1=2.44e9 frf2=2.45e9 flo=2.43e9 lo_amp=0.4
.include spice/moomix.spice
.include benches/moomix_rig.spice
.option reltol=1e-4 vntol=1e-7

.control
set wr_singlescale
set wr_vecnames
save v(rfin) v(ifp) v(ifn) v(vdda) v(tp)
tran 4p 300n 0 4p

source benches/bias_check.ctl

* offset over 200 ns, whole LO periods
let if_diff = v(ifp) - v(ifn)
meas tran offset_avg avg if_diff from=100n to=300n
let if_offset_mv = offset_avg*1e3
echo "if_offset_mv = $&if_offset_mv"
wrdata mismatch.dat v(rfin) v(ifp) v(ifn)
.endc
.end
