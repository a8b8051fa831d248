moomix whole circuit, EN re-enabled in mid wake-up
.param prf1=-40 frf1=2.44e9 flo=2.43e9 lo_amp=0.4 lo_start=1.78125u clk_amp={vdd}
.param en_rise=100n en_fall=600n en_rise2=800n en_fall2=10u en_rise3=11u en_fall3=12u clk_start=0
.include spice/moomix.spice
.include spice/moomix_system.spice
.include benches/system_rig.spice
.param rf_start={lo_start}

* Hold the breakpoint merge at its value for a 10 ps step, because ngspice derives
* it from the step limit, which this run changes twice.
.option minbreak=1e-21

* The LO and the RF tone start about 120 ns ahead of the gain window to save CPU
* time. The LO starts on the clock edge at 1.78125 us, in the second wake-up, so
* its first rising edge coincides with a clock edge. Keep that coincidence,
* because it stopped this run with "Timestep too small" before the sequencer's
* outputs were routed through wires.

.control
set wr_singlescale
set wr_vecnames
save v(rfin) v(ifp) v(ifn) v(en) v(clk) v(fc) v(ready) v(vdda)

* run in three parts
* The clock edges before EN rises and the gain window run at 10 ps, and the
* wake-up between them at a loose step. ngspice takes the step limit afresh each
* time it resumes from a pause, and nostepsizelimit lifts it to a fiftieth of the
* run. Keep the first 100 ns at 10 ps, because those clock edges stop the run with
* "Timestep too small" when a bridge output drives a gate directly, which this
* bench must still catch.
stop when time > 100n
tran 10p 2u
delete all
set nostepsizelimit
stop when time > 1.78125u
resume
delete all
unset nostepsizelimit
resume
echo "reenable: transient done"

* state before enable, after two clock edges
let half = v(vdda)[0]/2
meas tran fc_at_enable find v(fc) at=95n
meas tran ready_at_enable find v(ready) at=95n
if fc_at_enable < half
  echo "ERROR: FC low before EN rose"
  quit 1
end
if ready_at_enable > half
  echo "ERROR: READY high before EN rose"
  quit 1
end

* edges of EN, FC and READY
meas tran en_first when v(en)=half rise=1
meas tran en_drop when v(en)=half fall=1
meas tran en_second when v(en)=half rise=2
meas tran fc_first when v(fc)=half fall=1
meas tran fc_second when v(fc)=half fall=2
meas tran ready_second when v(ready)=half rise=1
if fc_first > en_drop
  echo "ERROR: FC did not open in the first wake-up"
  quit 1
end
if fc_second < en_second
  echo "ERROR: FC did not close again while EN was low"
  quit 1
end
if ready_second < en_second
  echo "ERROR: READY rose before the second wake-up"
  quit 1
end

* count clock rising edges from each EN edge to each event
let points = length(time)
let clock_high = v(clk) gt half
let step_rise = clock_high[1,points-1] - clock_high[0,points-2]
let edge_rise = step_rise gt 0.5
let edge_time = time[1,points-1]
let fc_first_span = (edge_time gt en_first) * (edge_time le fc_first)
let fc_second_span = (edge_time gt en_second) * (edge_time le fc_second)
let ready_span = (edge_time gt en_second) * (edge_time le ready_second)
* Round each count, because the mean over a long vector leaves a residue of about
* 1e-14 that the zero limit of count_error_clocks would catch.
let fc_clocks_first = floor(mean(edge_rise * fc_first_span) * (points - 1) + 0.5)
let fc_clocks = floor(mean(edge_rise * fc_second_span) * (points - 1) + 0.5)
let ready_clocks = floor(mean(edge_rise * ready_span) * (points - 1) + 0.5)
echo "fc_clocks_first = $&fc_clocks_first"
echo "fc_clocks = $&fc_clocks"
echo "ready_clocks = $&ready_clocks"

* READY never rises in the first wake-up, so it is held to its fixed count
let fc_error = abs(fc_clocks - fc_clocks_first)
let ready_error = abs(ready_clocks - 35)
let count_error_clocks = max(fc_error, ready_error)
echo "count_error_clocks = $&count_error_clocks"

* gain window, 100 ns from 1.9 us
if ready_second > 1.9u
  echo "ERROR: READY later than the gain window"
  quit 1
end

* resample onto the 10 ps grid
* The steps at the coincident edges repeat a time value in the raw output, and the
* gain script refuses a time axis that does not increase.
linearize v(rfin) v(ifp) v(ifn)
wrdata reenable.dat v(rfin) v(ifp) v(ifn)
.endc
.end
