* Supply current in each power state

.control
set wr_singlescale
set wr_vecnames

* off, from 0.5 us after EN falls on a woken macro, LO quiet
* A run with EN low from power-up would find the loop's zero-current state and
* could not see a loop that keeps running after EN falls.
alterparam en_level = 0
alterparam en_rise = 100n
alterparam en_fall = 1.2u
alterparam fc_level = 1
alterparam fc_fall = 443.75n
alterparam fc_rise = 1.2u
alterparam lo_amp = 0
alterparam flo = 1e6
reset
save i(vdd)
tran 1n 1.95u 0 1n
meas tran i_on avg i(vdd) from=0.9u to=1.2u
if i_on > -1m
  echo "ERROR: the macro drew $&i_on A before EN fell"
  quit 1
end
meas tran i_off avg i(vdd) from=1.7u to=1.95u
let i_off_a = -i_off
echo "i_off_a = $&i_off_a"

* waking, EN high with the fast-charge switches closed, LO running
alterparam en_level = 1
alterparam en_fall = 1
alterparam fc_level = 1
alterparam fc_fall = 1
alterparam fc_rise = 1
alterparam lo_amp = 0.4
alterparam flo = 2.43e9
reset
save i(vdd)
tran 10p 40n 0 10p
meas tran i_wake avg i(vdd) from=10n to=40n
let i_wake_a = -i_wake
echo "i_wake_a = $&i_wake_a"

* ready, fast-charge switches open
alterparam fc_level = 0
reset
save i(vdd)
tran 10p 40n 0 10p
meas tran i_ready avg i(vdd) from=10n to=40n
let i_ready_a = -i_ready
echo "i_ready_a = $&i_ready_a"
.endc
