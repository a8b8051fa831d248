moorx input match with the quad frozen
.param prf1=-40 prf2=-200 frf1=2.44e9 frf2=2.45e9 flo=2.43e9 lo_amp=0.4 freeze=0
.include spice/moomix.spice
.include spice/moorx.spice
.include benches/moorx_rig.spice
.include benches/core_copies.spice

* quad freeze, DC currents into the gate test ports
IGP 0 GP {freeze}
IGN GN 0 {freeze}

.control
set wr_singlescale
set wr_vecnames

* freeze each state and check the steering on the switch copies
foreach state 40u -40u
  alterparam freeze=$state
  reset
  op
  let i3 = abs(@m.xcm3.msky130_fd_pr__pfet_01v8[id])
  let i4 = abs(@m.xcm4.msky130_fd_pr__pfet_01v8[id])
  let i5 = abs(@m.xcm5.msky130_fd_pr__pfet_01v8[id])
  let i6 = abs(@m.xcm6.msky130_fd_pr__pfet_01v8[id])
  let steer_p = max(i3, i4) / (i3 + i4)
  let steer_n = max(i5, i6) / (i5 + i6)
  echo "steering $state $&steer_p $&steer_n"
  if steer_p < 0.95
    echo "ERROR: quad pair P not frozen, steering $&steer_p"
    quit 1
  end
  if steer_n < 0.95
    echo "ERROR: quad pair N not frozen, steering $&steer_n"
    quit 1
  end
  ac lin 501 2.2e9 2.7e9
  wrdata rx_s11_{$state}.dat v(lnain)
end
.endc
.end
