moomix active supply power with the LO running
.param prf1=-200 prf2=-200 frf1=2.44e9 frf2=2.45e9 flo=2.43e9 lo_amp=0.4
.include spice/moomix.spice
.include benches/moomix_rig.spice

.control
save v(vdda) i(vdd) v(ifp) v(ifn) v(sp) v(sn) v(tp)
tran 2p 60n 0 2p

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

* average over 50 ns, whole LO periods
let supply_power = -v(vdda)*i(vdd)
meas tran power_avg avg supply_power from=9.465n to=59.465n
meas tran ifp_dc avg v(ifp) from=9.465n to=59.465n
meas tran ifn_dc avg v(ifn) from=9.465n to=59.465n
meas tran sp_dc avg v(sp) from=9.465n to=59.465n
let p_active_mw = power_avg*1e3
let if_dc_v = (ifp_dc + ifn_dc)/2
let tail_headroom_v = v(vdda)[0] - sp_dc
echo "p_active_mw = $&p_active_mw"
echo "if_dc_v = $&if_dc_v"
echo "tail_headroom_v = $&tail_headroom_v"
.endc
.end
