mix_bias start-up and power-down with the core as load
.include spice/mix_core.spice
.include spice/mix_bias.spice

.param ten=200n tfc=330n toff=3.2u ton2=4.4u

* enable and fast-charge, 1 ns logic edges behind 50 ohm
ven ens 0 pwl(0 0 {ten} 0 {ten+1n} {vdd} {toff} {vdd} {toff+1n} 0 {ton2} 0 {ton2+1n} {vdd})
ren ens en 50
vfc fcs 0 pwl(0 {vdd} {ten+tfc} {vdd} {ten+tfc+1n} 0 {toff} 0 {toff+1n} {vdd} {ton2+tfc} {vdd} {ton2+tfc+1n} 0)
rfc fcs fc 50

.include benches/bias_rig.spice

.control
save v(vb1) v(vb2) v(vbp) v(vlocm) v(sp) i(vcore) i(vbias) i(vtp) i(vtn)
tran 1n 5.6u 0 2n

* sample 1 us after enable against the mean of the last 0.5 us
meas tran im1_t find i(vtp) at=1.2u
meas tran im1_f avg i(vtp) from=2.7u to=3.2u
meas tran im2_t find i(vtn) at=1.2u
meas tran im2_f avg i(vtn) from=2.7u to=3.2u
meas tran itail_t find i(vcore) at=1.2u
meas tran itail_f avg i(vcore) from=2.7u to=3.2u
meas tran vlocm_t find v(vlocm) at=1.2u
meas tran vlocm_f avg v(vlocm) from=2.7u to=3.2u
meas tran im1_r find i(vtp) at=5.4u
meas tran im2_r find i(vtn) at=5.4u
meas tran itail_r find i(vcore) at=5.4u
meas tran vlocm_r find v(vlocm) at=5.4u
meas tran ibias_f avg i(vbias) from=2.7u to=3.2u
meas tran ipd_bias avg i(vbias) from=3.7u to=4.2u
meas tran ipd_core avg i(vcore) from=3.7u to=4.2u
meas tran ipd_tp avg i(vtp) from=3.7u to=4.2u
meas tran ipd_tn avg i(vtn) from=3.7u to=4.2u

* Gm and tail errors are current errors, VLOCM is a voltage error
let vb1_error_pct = 100*abs(im1_t - im1_f)/abs(im1_f)
let vb2_error_pct = 100*abs(im2_t - im2_f)/abs(im2_f)
let vbp_error_pct = 100*abs(itail_t - itail_f)/abs(itail_f)
let vlocm_error_pct = 100*abs(vlocm_t - vlocm_f)/abs(vlocm_f)

* second start from a power-down entered with the loop running
let restart_vb1_error_pct = 100*abs(im1_r - im1_f)/abs(im1_f)
let restart_vb2_error_pct = 100*abs(im2_r - im2_f)/abs(im2_f)
let restart_vbp_error_pct = 100*abs(itail_r - itail_f)/abs(itail_f)
let restart_vlocm_error_pct = 100*abs(vlocm_r - vlocm_f)/abs(vlocm_f)

* currents while running and in power-down
let i_bias_ua = -1e6*ibias_f
let i_gm1_ma = -1e3*im1_f
let i_gm2_ma = -1e3*im2_f
let i_tails_ma = -1e3*itail_f
let vlocm_v = vlocm_f
let i_pd_ua = -1e6*ipd_bias
let i_pd_all_ua = -1e6*(ipd_bias + ipd_core + ipd_tp + ipd_tn)
print vb1_error_pct vb2_error_pct vbp_error_pct vlocm_error_pct
print restart_vb1_error_pct restart_vb2_error_pct restart_vbp_error_pct restart_vlocm_error_pct
print i_bias_ua i_gm1_ma i_gm2_ma i_tails_ma vlocm_v i_pd_ua i_pd_all_ua
.endc
.end
