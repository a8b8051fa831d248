moomix IF offset and LO feedthrough, untrimmed
.param prf1=-200 prf2=-200 frf1=2.44e9 frf2=2.45e9 flo=2.43e9 lo_amp=0.4
.include spice/moomix.spice
.include benches/moomix_rig.spice
.option reltol=1e-4 vntol=1e-7

.control
set wr_singlescale
set wr_vecnames
save v(rfin) v(ifp) v(ifn) v(vdda) v(tp)
tran 2p 300n 0 2p

* refuse the bias's zero-current state, in which this figure would still pass
let gm_drop = v(vdda)[0] - v(tp)[0]
let if_cm = (v(ifp)[0] + v(ifn)[0])/2
echo "op_gm_drop_v = $&gm_drop"
echo "op_if_cm_v = $&if_cm"
if gm_drop < 0.005
  echo "ERROR: Gm stage has no bias current"
  quit 1
end
if if_cm < 0.1
  echo "ERROR: quad tails have no bias current"
  quit 1
end

* offset over 200 ns, whole LO periods
let if_diff = v(ifp) - v(ifn)
meas tran offset_avg avg if_diff from=100n to=300n
let if_offset_mv = offset_avg*1e3
echo "if_offset_mv = $&if_offset_mv"
wrdata mismatch.dat v(rfin) v(ifp) v(ifn)
.endc
.end
