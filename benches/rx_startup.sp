moorx receiver start-up from power-down
.param prf1=-40 frf1=2.44e9 flo=2.43e9 lo_amp=0.4 lo_start=1.1u clk_amp={vdd} en_rise=100n en_fall=10u
.param en_rise2=11u en_fall2=12u en_rise3=13u en_fall3=14u clk_start=0
.include spice/moomix.spice
.include spice/moorx.spice
.include spice/moorx_system.spice
.include benches/rx_system_rig.spice
.param rf_start=1.19u

* Hold the breakpoint merge at its value for a 10 ps step, because ngspice derives
* it from the step limit, which this run changes twice.
.option minbreak=1e-21

* The LO starts 100 ns ahead of the first gain window, as in the system bench. The
* RF tone starts just after READY, so that M1L's gate carries no tone at READY and
* its error there is the bias's own. The LNA's input and output tanks settle in a
* few ns, well inside the 10 ns before the window opens.

.control
set wr_singlescale
set wr_vecnames
save v(lnain) v(ifp) v(ifn) v(en) v(fc) v(ready) v(vdda) v(gl) v(ibl) i(vdd) i(vssl)
save l.xdut.xanalog.xls.l1#branch

* run in three parts
* The clock edges before EN rises and the gain windows run at 10 ps, and the
* wake-up between them at a loose step, as in the system bench.
stop when time > 100n
tran 10p 1.4u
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

* wake-up timing, READY ahead of the RF tone and the gain window
meas tran en_time when v(en)=half rise=1
meas tran fc_time when v(fc)=half fall=1
meas tran ready_time when v(ready)=half rise=1
let fc_release_ns = (fc_time - en_time)*1e9
let ready_delay_ns = (ready_time - en_time)*1e9
echo "fc_release_ns = $&fc_release_ns"
echo "ready_delay_ns = $&ready_delay_ns"
if ready_time > 1.19u
  echo "ERROR: READY later than the RF tone's start"
  quit 1
end

* refuse a settled LNA without bias current
let m1l_drain = abs(l.xdut.xanalog.xls.l1#branch)
meas tran m1l_settled avg m1l_drain from=1.3u to=1.4u
let m1l_id_ma = m1l_settled*1e3
echo "m1l_id_ma = $&m1l_id_ma"
if m1l_id_ma < 0.5
  echo "ERROR: M1L has no bias current after wake-up"
  quit 1
end

* M1L's gate at FC release and at READY, against the settled window
* The settled window holds whole periods of the tone and the LO, so its mean is
* the gate's bias.
meas tran gl_fc find v(gl) when v(fc)=half fall=1
meas tran gl_ready find v(gl) when v(ready)=half rise=1
meas tran gl_settled avg v(gl) from=1.3u to=1.4u
let gate_error_fc_mv = (gl_fc - gl_settled)*1e3
let gate_error_ready_mv = (gl_ready - gl_settled)*1e3
echo "gate_error_fc_mv = $&gate_error_fc_mv"
echo "gate_error_ready_mv = $&gate_error_ready_mv"

* bias waveforms for reading
let supply_ma = -i(vdd)*1e3
let lna_ma = i(vssl)*1e3
let m1l_ma = m1l_drain*1e3
wrdata rx_startup_bias.dat v(gl) v(ibl) v(fc) v(ready) v(en) supply_ma lna_ma m1l_ma

* write on a uniform 10 ps grid, because ngspice can save two points at one breakpoint
linearize v(lnain) v(ifp) v(ifn)
wrdata rx_startup.dat v(lnain) v(ifp) v(ifn)
.endc
.end
