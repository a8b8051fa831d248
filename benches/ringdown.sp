moomix ringdown after current kicks at the RF and LO pins
.param prf1=-200 prf2=-200 frf1=2.44e9 frf2=2.45e9 flo=2.43e9 lo_amp=0
.include spice/moomix.spice
.include benches/moomix_rig.spice

* kicks, 1 mA for 50 ps, RF pin at 2 ns, LO pins at 32 ns
IKRF 0 RFIN pulse(0 1m 2n 10p 10p 30p 1)
IKLO LOP LON pulse(0 1m 32n 10p 10p 30p 1)

.control
save v(rfin) v(tp) v(tn) v(gp) v(gn) v(ifp) v(ifn) v(vdda)
tran 2p 56n 0 2p

source benches/bias_check.ctl

* compare the swing just after each kick with the swing 10 ns later
* The LO gates relax through 10 kOhm into about 1 pF, so their window is 20 ns later.
let rf_stage = v(tp) - v(tn)
let quad_gates = v(gp) - v(gn)
meas tran rf_early pp rf_stage from=2.1n to=4n
meas tran rf_late pp rf_stage from=12n to=14n
meas tran in_early pp v(rfin) from=2.1n to=4n
meas tran in_late pp v(rfin) from=12n to=14n
meas tran lo_early pp rf_stage from=32.1n to=34n
meas tran lo_late pp rf_stage from=42n to=44n
meas tran gates_early pp quad_gates from=32.1n to=34n
meas tran gates_late pp quad_gates from=52n to=54n
let decay_rf = 20*log10(rf_late/rf_early)
let decay_in = 20*log10(in_late/in_early)
let decay_lo = 20*log10(lo_late/lo_early)
let decay_gates = 20*log10(gates_late/gates_early)
let decay_db = max(decay_rf, max(decay_in, decay_lo))
echo "decay_rf_db = $&decay_rf"
echo "decay_in_db = $&decay_in"
echo "decay_lo_db = $&decay_lo"
echo "decay_gates_db = $&decay_gates"
echo "decay_db = $&decay_db"
.endc
.end
