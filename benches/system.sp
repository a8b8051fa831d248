moomix whole circuit, wake-up and conversion
.param prf1=-40 frf1=2.44e9 flo=2.43e9 lo_amp=0.4 lo_start=1.1u clk_amp={vdd} en_rise=100n en_fall=10u
.param en_rise2=11u en_fall2=12u en_rise3=13u en_fall3=14u clk_start=0
.include spice/moomix.spice
.include spice/moomix_system.spice
.include benches/system_rig.spice
.param rf_start={lo_start}

* Hold the breakpoint merge at its value for a 10 ps step, because ngspice derives
* it from the step limit, which this run changes twice.
.option minbreak=1e-21

* The LO and the RF tone play no part in the wake-up, so both start 100 ns ahead
* of the gain window, which leaves the quad gates about five time constants to
* settle.

.control
set wr_singlescale
set wr_vecnames
save v(rfin) v(ifp) v(ifn) v(en) v(fc) v(ready) v(vdda)

* run in three parts
* The clock edges before EN rises and the gain window run at 10 ps, and the
* wake-up between them at a loose step. ngspice takes the step limit afresh each
* time it resumes from a pause, and nostepsizelimit lifts it to a fiftieth of the
* run. Keep the first 100 ns at 10 ps, because those clock edges stop the run with
* "Timestep too small" when a bridge output drives a gate directly, which this
* bench must still catch.
stop when time > 100n
tran 10p 1.3u
delete all
set nostepsizelimit
stop when time > 1.1u
resume
delete all
unset nostepsizelimit
resume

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
