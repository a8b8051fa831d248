moomix active supply power with the LO running
.param prf1=-200 prf2=-200 frf1=2.44e9 frf2=2.45e9 flo=2.43e9 lo_amp=0.4
.include spice/moomix.spice
.include benches/moomix_rig.spice

.control
save v(vdda) i(vdd) v(ifp) v(ifn) v(sp) v(sn) v(tp)
tran 2p 60n 0 2p

source benches/bias_check.ctl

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
