moomix power-down current after a wake-up
.param prf1=-200 frf1=2.44e9 flo=2.43e9 lo_amp=0.4 lo_start=1.3u clk_amp={vdd} en_rise=100n en_fall=1.3u
.include spice/moomix.spice
.include spice/moomix_system.spice
.include benches/system_rig.spice

.control
set wr_singlescale
set wr_vecnames
save v(vdda) i(vdd) v(en) v(fc) v(ready)

* whole wake-up, EN falls once READY is high
* The LO starts as EN falls, because it plays no part in the wake-up and its
* edges would set the time step over the whole run.
tran 20p 2.1u
meas tran ready_time when v(ready)=0.7 rise=1
if ready_time > 1.29u
  echo "ERROR: READY did not rise before EN fell"
  quit 1
end
let supply = -i(vdd)
meas tran i_after_ready avg supply from=1.8u to=2.05u
let i_pd_ready_ua = i_after_ready*1e6
echo "i_pd_ready_ua = $&i_pd_ready_ua"
set ready_ua = $&i_pd_ready_ua

* EN falls in mid wake-up
alterparam en_fall=500n
alterparam lo_start=500n
reset
tran 20p 1.3u
let supply = -i(vdd)
meas tran i_mid avg supply from=1.0u to=1.25u
let i_pd_mid_ua = i_mid*1e6
echo "i_pd_mid_ua = $&i_pd_mid_ua"
set mid_ua = $&i_pd_mid_ua

* whole wake-up with the clock stopped
alterparam en_fall=1.3u
alterparam lo_start=1.3u
alterparam clk_amp=0
reset
tran 20p 2.1u
let supply = -i(vdd)
meas tran i_noclk avg supply from=1.8u to=2.05u
let i_pd_noclk_ua = i_noclk*1e6
echo "i_pd_noclk_ua = $&i_pd_noclk_ua"

* carry the earlier runs over as variables, since each run has its own plot
let i_pd_ready_ua = $ready_ua
let i_pd_mid_ua = $mid_ua
let i_pd_ua = i_pd_ready_ua
if i_pd_mid_ua > i_pd_ready_ua
  let i_pd_ua = i_pd_mid_ua
end
let clock_delta_ua = abs(i_pd_ready_ua - i_pd_noclk_ua)
echo "clock_delta_ua = $&clock_delta_ua"
echo "i_pd_ua = $&i_pd_ua"
.endc
.end
