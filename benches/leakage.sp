moomix static leakage with EN low from power-up
.param prf1=-200 frf1=2.44e9 flo=1e6 lo_amp=0 lo_start=0 clk_amp={vdd} clk_start=10u
.param en_rise=10u en_fall=11u en_rise2=12u en_fall2=13u en_rise3=14u en_fall3=15u
.include spice/moomix.spice
.include spice/moomix_system.spice
.include benches/system_rig.spice

* Clock and LO stay still, so every current that remains is leakage. The sequencer's
* flops draw nothing in d_cosim, so their leakage is not in this figure. The idle LO
* is set to 1 MHz only because its edges would otherwise set the time step.

.control
save v(vdda) i(vdd) v(fc) v(ready)
op
let leak_op_na = -i(vdd)*1e9
echo "leak_op_na = $&leak_op_na"
set leak_op = "$&leak_op_na"

* hold the state for 2 us and compare two windows with the operating point
tran 1n 2u
let supply = -i(vdd)
meas tran early avg supply from=0.5u to=1u
meas tran late avg supply from=1.5u to=2u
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
let leak_early_na = early*1e9
let leakage_na = late*1e9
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
