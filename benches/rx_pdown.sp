moorx receiver power-down current after a wake-up
.param prf1=-200 frf1=2.44e9 flo=2.43e9 lo_amp=0.4 lo_start=1.3u clk_amp={vdd}
.param en_rise=100n en_fall=1.3u en_rise2=2.2u en_fall2=3.4u en_rise3=4.2u en_fall3=4.6u clk_start=2.12u
.include spice/moomix.spice
.include spice/moorx.spice
.include spice/moorx_system.spice
.include benches/rx_system_rig.spice

* Hold the breakpoint merge at its value for a 100 ps step, because ngspice
* derives it from the step limit, which nostepsizelimit lifts below.
.option minbreak=1e-20

* LO bursts from each EN fall to the end of its averaging window, 1823 periods
.param lo_cycles=1823 lo_start2=3.4u lo_start3=4.6u

* One run holds every sequence, because d_cosim keeps its state across a reset.
* EN falls after a wake-up with the clock still stopped at 1.3 us, after READY
* at 3.4 us, and in mid wake-up at 4.6 us. The clock-stopped wake-up comes first,
* because EN falling with the clock stopped after clocked activity collapsed the
* time step at the sequencer's output bridge. The LO runs in a burst from each EN
* fall to the end of its averaging window, because it plays no part in the wake-up
* and its edges would set the time step. Each burst starts on its EN edge. Keep it
* there, because the LO's start leaves a supply transient that lasts several
* hundred ns, and a burst that starts later reads a higher current in the window.

* The LNA returns its current, IBL included, through VSSL and its meter, and the
* supply source's current holds it. Each LNA share is printed beside the supply's
* and refused if it is larger.

.control
save v(vdda) i(vdd) i(vssl) v(en) v(fc) v(ready) v(gl) v(ibl)

* static leakage with EN low from power-up, clock and LO still
* The LO pins rest at their DC level, and they reach only capacitors.
op
let leakage_na = -i(vdd)*1e9
let lna_leak_na = i(vssl)*1e9
echo "leakage_na = $&leakage_na"
echo "lna_leak_na = $&lna_leak_na"
if lna_leak_na > leakage_na
  echo "ERROR: the LNA's static current is not in the supply's"
  quit 1
end

* let truncation error set the step
* nostepsizelimit lifts the 100 ps step limit to a fiftieth of the run. The LO
* bursts still take steps of a few ps, and the wake-ups between them need no
* finer step, because every figure is an average or a charge.
set nostepsizelimit
tran 100p 5.4u
let supply = -i(vdd)
let lna_return = i(vssl)

* with no clock the switches stay closed and READY stays low
meas tran fc_noclk find v(fc) at=1.25u
meas tran ready_noclk find v(ready) at=1.25u
if fc_noclk < 0.7
  echo "ERROR: FC fell with no clock"
  quit 1
end
if ready_noclk > 0.7
  echo "ERROR: READY rose with no clock"
  quit 1
end
meas tran i_noclk avg supply from=1.8u to=2.05u
meas tran lna_noclk avg lna_return from=1.8u to=2.05u
meas tran q_noclk integ supply from=1.3u to=2.05u
let i_pd_noclk_ua = i_noclk*1e6
let q_pd_noclk_pc = q_noclk*1e12
echo "i_pd_noclk_ua = $&i_pd_noclk_ua"
echo "q_pd_noclk_pc = $&q_pd_noclk_pc"

* whole wake-up, EN falls once READY is high
meas tran ready_time when v(ready)=0.7 rise=1
if ready_time > 3.39u
  echo "ERROR: READY did not rise before EN fell"
  quit 1
end
meas tran i_after_ready avg supply from=3.9u to=4.15u
meas tran lna_after_ready avg lna_return from=3.9u to=4.15u
meas tran q_after_ready integ supply from=3.4u to=4.15u
let i_pd_ready_ua = i_after_ready*1e6
let q_pd_ready_pc = q_after_ready*1e12
echo "i_pd_ready_ua = $&i_pd_ready_ua"
echo "q_pd_ready_pc = $&q_pd_ready_pc"

* EN falls in mid wake-up, after the fast-charge release
meas tran fc_mid find v(fc) at=4.59u
meas tran ready_mid find v(ready) at=4.59u
if fc_mid > 0.7
  echo "ERROR: FC still high when EN fell in mid wake-up"
  quit 1
end
if ready_mid > 0.7
  echo "ERROR: READY high in mid wake-up"
  quit 1
end
meas tran i_mid avg supply from=5.1u to=5.35u
meas tran lna_mid avg lna_return from=5.1u to=5.35u
meas tran q_mid integ supply from=4.6u to=5.35u
let i_pd_mid_ua = i_mid*1e6
let q_pd_mid_pc = q_mid*1e12
echo "i_pd_mid_ua = $&i_pd_mid_ua"
echo "q_pd_mid_pc = $&q_pd_mid_pc"

* worst of the three sequences
* The charge is what the supply gives in the 0.75 us from EN falling to the end of
* the averaging window, so it holds the clamps' step and most of the slow discharge.
let i_pd_ua = max(i_pd_noclk_ua, max(i_pd_ready_ua, i_pd_mid_ua))
let q_pd_pc = max(q_pd_noclk_pc, max(q_pd_ready_pc, q_pd_mid_pc))
let clock_delta_ua = abs(i_pd_ready_ua - i_pd_noclk_ua)
echo "clock_delta_ua = $&clock_delta_ua"
echo "q_pd_pc = $&q_pd_pc"
echo "i_pd_ua = $&i_pd_ua"

* M1L's gate and the replica clamped in every averaging window
meas tran gl_noclk max v(gl) from=1.8u to=2.05u
meas tran gl_after_ready max v(gl) from=3.9u to=4.15u
meas tran gl_mid max v(gl) from=5.1u to=5.35u
meas tran ibl_noclk max v(ibl) from=1.8u to=2.05u
meas tran ibl_after_ready max v(ibl) from=3.9u to=4.15u
meas tran ibl_mid max v(ibl) from=5.1u to=5.35u
let gate_pd_mv = max(gl_noclk, max(gl_after_ready, gl_mid))*1e3
let ibl_pd_mv = max(ibl_noclk, max(ibl_after_ready, ibl_mid))*1e3
echo "gate_pd_mv = $&gate_pd_mv"
echo "ibl_pd_mv = $&ibl_pd_mv"
if gate_pd_mv > 50
  echo "ERROR: M1L's gate is not clamped in power-down"
  quit 1
end
if ibl_pd_mv > 50
  echo "ERROR: the LNA's replica is not clamped in power-down"
  quit 1
end

* LNA share of each sequence's supply current
let lna_pd_noclk_ua = lna_noclk*1e6
let lna_pd_ready_ua = lna_after_ready*1e6
let lna_pd_mid_ua = lna_mid*1e6
echo "lna_pd_noclk_ua = $&lna_pd_noclk_ua"
echo "lna_pd_ready_ua = $&lna_pd_ready_ua"
echo "lna_pd_mid_ua = $&lna_pd_mid_ua"
if lna_pd_noclk_ua > i_pd_noclk_ua
  echo "ERROR: the LNA's current is not in the supply's with the clock stopped"
  quit 1
end
if lna_pd_ready_ua > i_pd_ready_ua
  echo "ERROR: the LNA's current is not in the supply's after READY"
  quit 1
end
if lna_pd_mid_ua > i_pd_mid_ua
  echo "ERROR: the LNA's current is not in the supply's in mid wake-up"
  quit 1
end
.endc
.end
