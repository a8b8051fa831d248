moorx DSB noise estimate with the quad frozen
.param prf1=-40 prf2=-200 frf1=2.44e9 frf2=2.45e9 flo=2.43e9 lo_amp=0.4 freeze=40u
.include spice/moomix.spice
.include spice/moorx.spice
.include benches/moorx_rig.spice

* quad freeze, DC currents into the gate test ports
IGP 0 GP {freeze}
IGN GN 0 {freeze}

.control
set wr_singlescale
set wr_vecnames
set sqrnoise

* RF stage at 2.44 GHz, referred to the source EMF
* The summary point makes ngspice keep each device's contribution.
noise v(tp,tn) vrf1 lin 2 2.43e9 2.45e9 1
setplot noise1
wrdata rx_noise_parts.dat all
let rf_factor = inoise_spectrum[0]/(4*1.380649e-23*(273.15 + $temp)*50)
echo "rf_noise_factor = $&rf_factor"

* IF side at 2 MHz, where no source noise reaches the output
noise v(ifp,ifn) vrf1 lin 2 1.9e6 2.1e6
setplot noise3
let if_noise_v2hz = onoise_spectrum[0]
echo "if_noise_v2hz = $&if_noise_v2hz"

* conversion gain with the LO running
alterparam freeze=0
reset
save v(lnain) v(ifp) v(ifn)
tran 10p 150n 0 10p
wrdata rx_noise_gain.dat v(lnain) v(ifp) v(ifn)
let source_kt = 1.380649e-23*(273.15 + $temp)
echo "source_kt = $&source_kt"
.endc
.end
