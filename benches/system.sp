moomix whole circuit, wake-up and conversion
.param prf1=-40 frf1=2.44e9 flo=2.43e9 lo_amp=0.4 lo_start=1u clk_amp={vdd} en_rise=100n en_fall=10u
.param en_rise2=11u en_fall2=12u en_rise3=13u en_fall3=14u clk_start=0
.include spice/moomix.spice
.include spice/moomix_system.spice
.include benches/system_rig.spice

* The LO plays no part in the wake-up, so it starts 200 ns ahead of the gain
* window, which leaves the quad gates about ten time constants to settle.

.control
set wr_singlescale
set wr_vecnames
save v(rfin) v(ifp) v(ifn) v(en) v(fc) v(ready) v(vdda)
tran 10p 1.32u

* state before enable, after two clock edges
meas tran fc_at_enable find v(fc) at=95n
meas tran ready_at_enable find v(ready) at=95n
let half = v(vdda)[0]/2
if fc_at_enable < half
  echo "ERROR: FC low before EN rose"
  quit 1
end
if ready_at_enable > half
  echo "ERROR: READY high before EN rose"
  quit 1
end

* wake-up timing, the gain window opens at 1.2 us
meas tran en_time when v(en)=half rise=1
meas tran fc_time when v(fc)=half fall=1
meas tran ready_time when v(ready)=half rise=1
let fc_release_ns = (fc_time - en_time)*1e9
let ready_delay_ns = (ready_time - en_time)*1e9
echo "fc_release_ns = $&fc_release_ns"
echo "ready_delay_ns = $&ready_delay_ns"
if ready_time > 1.2u
  echo "ERROR: READY later than the gain window"
  quit 1
end
* write on a uniform 10 ps grid, because ngspice can save two points at one breakpoint
linearize v(rfin) v(ifp) v(ifn)
wrdata system.dat v(rfin) v(ifp) v(ifn)
.endc
.end
