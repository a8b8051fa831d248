moorx active supply power with the LO running
.param prf1=-200 prf2=-200 frf1=2.44e9 frf2=2.45e9 flo=2.43e9 lo_amp=0.4
.include spice/moomix.spice
.include spice/moorx.spice
.include benches/moorx_rig.spice

.control
save v(vdda) i(vdd) i(vssl)
tran 2p 60n 0 2p

* The LNA returns every current it draws, IBL included, through its own ground.
* Average over 50 ns, whole LO periods.
let supply_power = -v(vdda)*i(vdd)
let lna_power = v(vdda)*i(vssl)
meas tran power_avg avg supply_power from=9.465n to=59.465n
meas tran lna_avg avg lna_power from=9.465n to=59.465n
let rx_power_mw = power_avg*1e3
let lna_power_mw = lna_avg*1e3
echo "rx_power_mw = $&rx_power_mw"
echo "lna_power_mw = $&lna_power_mw"
.endc
.end
