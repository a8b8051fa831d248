* Gm stage, quad delivery and IF port, with the quad frozen

* In each frozen state the Gm stage's RF current is read at the IF probes, then
* the share of a test current into SP and SN that reaches them, then the IF port
* impedance with the probes removed.

.control
set wr_singlescale
set wr_vecnames

foreach state 40u -40u
  alterparam freeze = $state

  * check the freeze on the switch copies
  alterparam cprobe = 1n
  alterparam rf_ac = 1
  alterparam inj_ac = 0
  alterparam if_ac = 0
  reset
  op
  let i3 = abs(@m.xcm3.msky130_fd_pr__pfet_01v8[id])
  let i4 = abs(@m.xcm4.msky130_fd_pr__pfet_01v8[id])
  let i5 = abs(@m.xcm5.msky130_fd_pr__pfet_01v8[id])
  let i6 = abs(@m.xcm6.msky130_fd_pr__pfet_01v8[id])
  let steer_p = max(i3, i4)/(i3 + i4)
  let steer_n = max(i5, i6)/(i5 + i6)
  if steer_p < 0.95
    echo "ERROR: quad pair P not frozen, steering $&steer_p"
    quit 1
  end
  if steer_n < 0.95
    echo "ERROR: quad pair N not frozen, steering $&steer_n"
    quit 1
  end
  let if_cm = (v(ifp) + v(ifn))/2
  echo "if_cm_v_{$state} = $&if_cm"

  * Gm stage into the probes
  ac lin 1 2.44e9 2.44e9
  let gm_ac = abs(i(vpp) - i(vpn))/abs(v(rfin))
  echo "gm_s_{$state} = $&gm_ac"

  * test current into the quad's sources, 1 mA each side, RF source out
  alterparam rf_ac = 0
  alterparam inj_ac = 1m
  reset
  ac lin 1 2.44e9 2.44e9
  let delivered = abs(i(vpp) - i(vpn))/2m
  echo "delivery_{$state} = $&delivered"

  * IF port impedance, 1 mA each side, probes out
  alterparam cprobe = 1e-18
  alterparam inj_ac = 0
  alterparam if_ac = 1m
  reset
  ac dec 20 1e6 2e9
  let z_if = (v(ifp) - v(ifn))/2m
  wrdata zif_{$state}.dat z_if
end
.endc
