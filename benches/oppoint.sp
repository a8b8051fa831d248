moomix operating point of the core devices
.param prf1=-200 prf2=-200 frf1=2.44e9 frf2=2.45e9 flo=2.43e9 lo_amp=0
.include spice/moomix.spice
.include benches/moomix_rig.spice

.control
save all
op

* print current, gm and saturation margin of each core device
* A device whose drain-source voltage is under its saturation voltage fails the run.
set devices = ( m1 m2 mtp mtn m3 m4 m5 m6 )
set kinds = ( nfet nfet pfet pfet pfet pfet pfet pfet )
let worst_margin = 1e6
let index = 1
while index <= 8
  set n = "$&index"
  set device = $devices[$n]
  set kind = $kinds[$n]
  let id_ma = abs(@m.xdut.xcore.x{$device}.msky130_fd_pr__{$kind}_01v8[id])*1e3
  let gm_ms = @m.xdut.xcore.x{$device}.msky130_fd_pr__{$kind}_01v8[gm]*1e3
  let vds = abs(@m.xdut.xcore.x{$device}.msky130_fd_pr__{$kind}_01v8[vds])
  let vdsat = abs(@m.xdut.xcore.x{$device}.msky130_fd_pr__{$kind}_01v8[vdsat])
  let margin_mv = (vds - vdsat)*1e3
  echo "{$device}_id_ma = $&id_ma"
  echo "{$device}_gm_ms = $&gm_ms"
  echo "{$device}_margin_mv = $&margin_mv"
  if margin_mv < worst_margin
    let worst_margin = margin_mv
  end
  let index = index + 1
end
echo "saturation_margin_mv = $&worst_margin"
if worst_margin < 0
  echo "ERROR: a core device is out of saturation"
  quit 1
end

* print the bias voltages
echo "vb1_v = $&v(vb1)"
echo "vb2_v = $&v(vb2)"
echo "vbp_v = $&v(vbp)"
echo "vlocm_v = $&v(vlocm)"
echo "sp_v = $&v(sp)"
echo "ifp_v = $&v(ifp)"
.endc
.end
