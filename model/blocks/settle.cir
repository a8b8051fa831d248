* Bias settling from power-down

* EN rises at 100 ns and FC falls 11 clock periods of 32 MHz later, as the
* sequencer releases it. The LO is quiet at 1 MHz so that it does not set the step.
.param en_level=0 en_rise=100n fc_level=1 fc_fall=443.75n lo_amp=0 flo=1e6

.control
set wr_singlescale
set wr_vecnames
save v(vdda) v(tp) v(tn) v(ifp) v(ifn)
tran 1n 2.6u 0 1n
let gm_p = v(vdda) - v(tp)
let gm_n = v(vdda) - v(tn)
let quad_sum = v(ifp) + v(ifn)
wrdata settle.dat gm_p gm_n quad_sum
.endc
