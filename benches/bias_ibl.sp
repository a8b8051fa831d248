mix_bias LNA bias current on IBL, an M1L replica and the core as load
.include spice/mix_core.spice
.include spice/mix_bias.spice

.param ten=200n tfc=330n toff=3.2u

* enable and fast-charge, 1 ns logic edges behind 50 ohm
ven ens 0 pwl(0 0 {ten} 0 {ten+1n} {vdd} {toff} {vdd} {toff+1n} 0)
ren ens en 50
vfc fcs 0 pwl(0 {vdd} {ten+tfc} {vdd} {ten+tfc+1n} 0)
rfc fcs fc 50

.include benches/bias_rig.spice

* M1L replica, four 3 um fingers as a diode
vibl ibl ml 0
xml ml ml 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=7.16 ps=10.74

.control
save v(ml) i(vibl) @m.xbias.xpb.msky130_fd_pr__pfet_01v8[id]
tran 1n 6u 0 2n

* running, then from 2.3 us after EN falls
meas tran ibl_on avg i(vibl) from=2.7u to=3.2u
meas tran vgate_on avg v(ml) from=2.7u to=3.2u
meas tran branch_on avg @m.xbias.xpb.msky130_fd_pr__pfet_01v8[id] from=2.7u to=3.2u
meas tran ibl_off avg i(vibl) from=5.5u to=6u

let ibl_ua = 1e6*ibl_on
let ibl_gate_v = vgate_on
let ibl_ratio = ibl_on/abs(branch_on)
let ibl_pd_na = 1e9*ibl_off
print ibl_ua ibl_gate_v ibl_ratio ibl_pd_na
.endc
.end
