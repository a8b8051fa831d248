mix_bias power-down after a wake-up, the core as load
.include spice/mix_core.spice
.include spice/mix_bias.spice

.param ten=100n tfc=340n toff=1.5u

* enable and fast-charge, 1 ns logic edges behind 50 ohm
ven ens 0 pwl(0 0 {ten} 0 {ten+1n} {vdd} {toff} {vdd} {toff+1n} 0)
ren ens en 50
vfc fcs 0 pwl(0 {vdd} {ten+tfc} {vdd} {ten+tfc+1n} 0 {toff} 0 {toff+1n} {vdd})
rfc fcs fc 50

.include benches/bias_rig.spice

.control
save i(vcore) i(vbias) i(vtp) i(vtn)
tran 1n 2.5u 0 2n
let supply = -(i(vcore) + i(vbias) + i(vtp) + i(vtn))

* refuse a wake-up that left the core without current
meas tran i_on avg supply from=1.2u to=1.5u
if i_on < 1m
  echo "ERROR: the core drew $&i_on A before EN fell"
  quit 1
end

* average once settled, from 0.5 us after EN falls
meas tran i_off avg supply from=2u to=2.5u
let i_on_ma = 1e3*i_on
let i_pd_ua = 1e6*i_off
echo "i_on_ma = $&i_on_ma"
echo "i_pd_ua = $&i_pd_ua"
.endc
.end
