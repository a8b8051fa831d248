moomix macro static current with EN low from power-up

* off-macro coils, Q = 10 at 2.44 GHz
.param coil=10n coil_loss={2*3.14159265*2.44e9*coil/10}
LIN RFIN RFIN_LOSS {coil}
RIN RFIN_LOSS 0 {coil_loss}
LP VDDA TP_LOSS {coil}
RP TP_LOSS TP {coil_loss}
LN VDDA TN_LOSS {coil}
RN TN_LOSS TN {coil_loss}

* supply, and sources held still through 50 ohm
VDD VDD_SOURCE 0 {vdd}
RDD VDD_SOURCE VDDA 10m
VEN EN_SOURCE 0 0
REN EN_SOURCE EN 50
VCLK CLK_SOURCE 0 0
RCLK CLK_SOURCE CLK 50
RLOP LOP 0 50
RLON LON 0 50
RRF RFIN 0 50

* next stage on each IF output and on READY
CIFP IFP 0 0.4p
CIFN IFN 0 0.4p
CREADY READY 0 5f

XMACRO RFIN TP TN LOP LON IFP IFN CLK EN READY VDDA 0 moomix_macro

.control
save v(vdda) i(vdd) v(ready) v(ifp) v(ifn)
op
let leak_op_na = -i(vdd)*1e9
echo "leak_op_na = $&leak_op_na"
set leak_op = "$&leak_op_na"

* hold the state for 2 us and compare two windows with the operating point
tran 1n 2u
let supply = -i(vdd)
meas tran early avg supply from=0.5u to=1u
meas tran late avg supply from=1.5u to=2u
meas tran ready_end find v(ready) at=2u
if ready_end > v(vdda)[0]/2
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
