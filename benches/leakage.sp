moomix static leakage with EN low from power-up
.param prf1=-200 frf1=2.44e9 flo=1e6 lo_amp=0 lo_start=0 clk_amp={vdd} clk_start=10u
.param en_rise=10u en_fall=11u en_rise2=12u en_fall2=13u en_rise3=14u en_fall3=15u
.include spice/moomix.spice
.include spice/moomix_system.spice
.include benches/system_rig.spice
.include build/seq/mix_seq_gates.spice
.include benches/seq_gates_rig.spice

* Clock and LO stay still, so every current that remains is leakage. The sequencer's
* flops draw nothing in d_cosim, so its gate netlist (make seq-gates) sits beside the
* macro on a supply of its own with EN and CLK low, and its current is added. The idle
* LO is set to 1 MHz only because its edges would otherwise set the time step.

.control
save v(vdda) i(vdd) v(fc) v(ready) i(vseq) v(seq_fc) v(seq_ready)
save v(xseq.enable_sync_0) v(xseq.enable_sync_1) v(xseq.released) v(xseq.ready_flag)
save v(xseq.count_0) v(xseq.count_1) v(xseq.count_2) v(xseq.count_3) v(xseq.count_4) v(xseq.count_5)
op
let leak_op_na = -(i(vdd) + i(vseq))*1e9
echo "leak_op_na = $&leak_op_na"
set leak_op = "$&leak_op_na"

* hold the state for 2 us and compare two windows with the operating point
tran 1n 2u
let supply = -i(vdd)
let seq_supply = -i(vseq)
meas tran early avg supply from=0.5u to=1u
meas tran late avg supply from=1.5u to=2u
meas tran seq_early avg seq_supply from=0.5u to=1u
meas tran seq_late avg seq_supply from=1.5u to=2u
meas tran fc_end find v(fc) at=2u
meas tran ready_end find v(ready) at=2u
let half = v(vdda)[0]/2
if fc_end < half
  echo "ERROR: FC low in power-down"
  quit 1
end
if ready_end > half
  echo "ERROR: READY high in power-down"
  quit 1
end

* every sequencer flop stays reset, FC high and READY low
let seq_flops = v(xseq.enable_sync_0) + v(xseq.enable_sync_1) + v(xseq.released) + v(xseq.ready_flag)
let seq_flops = seq_flops + v(xseq.count_0) + v(xseq.count_1) + v(xseq.count_2)
let seq_flops = seq_flops + v(xseq.count_3) + v(xseq.count_4) + v(xseq.count_5)
meas tran seq_q_sum max seq_flops from=0 to=2u
meas tran seq_fc_low min v(seq_fc) from=0 to=2u
meas tran seq_ready_high max v(seq_ready) from=0 to=2u
let seq_q_sum_mv = seq_q_sum*1e3
echo "seq_q_sum_mv = $&seq_q_sum_mv"
if seq_q_sum > half
  echo "ERROR: a sequencer flop left reset with EN low"
  quit 1
end
if seq_fc_low < half
  echo "ERROR: the sequencer's FC fell with EN low"
  quit 1
end
if seq_ready_high > half
  echo "ERROR: the sequencer's READY rose with EN low"
  quit 1
end

let seq_leak_na = seq_late*1e9
echo "seq_leak_na = $&seq_leak_na"
let leak_early_na = (early + seq_early)*1e9
let leakage_na = (late + seq_late)*1e9
let leak_op_na = $leak_op
let drift_na = max(abs(leakage_na - leak_early_na), abs(leakage_na - leak_op_na))
echo "leak_early_na = $&leak_early_na"
echo "drift_na = $&drift_na"
if drift_na > 0.001 + 0.02*abs(leakage_na)
  echo "ERROR: the power-down current still moves, so it is not static"
  quit 1
end
echo "leakage_na = $&leakage_na"
.endc
.end
