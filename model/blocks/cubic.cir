* Gm stage compression, one tone at ten levels with the quad frozen

.param freeze=40u cprobe=1n lo_amp=0 flo=1e6

* source amplitudes for -30, -20, -15, -12, -10, -9, -8, -7, -6 and -4 dBm available
.control
set wr_singlescale
set wr_vecnames
foreach level 0.02 0.06325 0.1125 0.1589 0.2 0.2244 0.2518 0.2825 0.317 0.3991
  alterparam rf_amp = $level
  reset
  save v(rfin) i(vpp) i(vpn)
  tran 2p 14n 0 2p
  wrdata cubic_{$level}.dat v(rfin) i(vpp) i(vpn)
end
.endc
