moomix bias start-up from power-down
.param prf1=-200 frf1=2.44e9 flo=1e6 lo_amp=0 lo_start=0 clk_amp={vdd} en_rise=200n en_fall=10u
.param en_rise2=11u en_fall2=12u en_rise3=13u en_fall3=14u clk_start=0
.include spice/moomix.spice
.include spice/moomix_system.spice
.include benches/system_rig.spice

* The LO is quiet, and its idle frequency is 1 MHz only so that its edges do not
* set the time step.

.control
set wr_singlescale
set wr_vecnames
save v(vdda) v(tp) v(tn) v(ifp) v(ifn) v(gp) v(gn) v(en) v(fc) v(ready)
tran 100p 3.2u 0 100p

* state before enable, after two clock edges
meas tran fc_at_enable find v(fc) at=190n
meas tran ready_at_enable find v(ready) at=190n
let half = v(vdda)[0]/2
if fc_at_enable < half
  echo "ERROR: FC low before EN rose"
  quit 1
end
if ready_at_enable > half
  echo "ERROR: READY high before EN rose"
  quit 1
end

* refuse a final state without bias current
meas tran gm_final avg v(vdda) from=2.6u to=3.1u
meas tran tp_final avg v(tp) from=2.6u to=3.1u
meas tran if_final avg v(ifp) from=2.6u to=3.1u
let gm_drop = gm_final - tp_final
if gm_drop < 0.005
  echo "ERROR: Gm stage has no bias current after wake-up"
  quit 1
end
if if_final < 0.1
  echo "ERROR: quad tails have no bias current after wake-up"
  quit 1
end

* wake-up timing
meas tran en_time when v(en)=half rise=1
meas tran fc_time when v(fc)=half fall=1
meas tran ready_time when v(ready)=half rise=1
let fc_release_ns = (fc_time - en_time)*1e9
let ready_delay_ns = (ready_time - en_time)*1e9
echo "fc_release_ns = $&fc_release_ns"
echo "ready_delay_ns = $&ready_delay_ns"

* bias quantities, currents through the coil losses and the IF loads
let gm_p = v(vdda) - v(tp)
let gm_n = v(vdda) - v(tn)
let quad_sum = v(ifp) + v(ifn)
let quad_cm = (v(gp) + v(gn))/2
wrdata startup.dat gm_p gm_n quad_sum quad_cm v(en) v(fc) v(ready)
.endc
.end
