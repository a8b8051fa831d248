moomix operating point of the core and bias devices
.param prf1=-200 prf2=-200 frf1=2.44e9 frf2=2.45e9 flo=2.43e9 lo_amp=0
.include spice/moomix.spice
.include benches/moomix_rig.spice
.include benches/core_copies.spice
.include benches/bias_copies.spice

.control
save all
op

* core devices, from their bench-side copies
set devices = ( m1 m2 mtp mtn m3 m4 m5 m6 )
set kinds = ( nfet nfet pfet pfet pfet pfet pfet pfet )
let worst_core = 1e6
let index = 1
while index <= 8
  set n = "$&index"
  set device = $devices[$n]
  set kind = $kinds[$n]
  let id_ma = abs(@m.xc{$device}.msky130_fd_pr__{$kind}_01v8[id])*1e3
  let gm_ms = @m.xc{$device}.msky130_fd_pr__{$kind}_01v8[gm]*1e3
  let vds = abs(@m.xc{$device}.msky130_fd_pr__{$kind}_01v8[vds])
  let vdsat = abs(@m.xc{$device}.msky130_fd_pr__{$kind}_01v8[vdsat])
  let margin_mv = (vds - vdsat)*1e3
  echo "{$device}_id_ma = $&id_ma"
  echo "{$device}_gm_ms = $&gm_ms"
  echo "{$device}_margin_mv = $&margin_mv"
  if margin_mv < worst_core
    let worst_core = margin_mv
  end
  let index = index + 1
end

* check the copies against the core
* The tank coils carry the drain currents of M1 and M2, and each tail must equal
* the sum of its two switches. Mismatch samples move a copy by up to about 7%,
* because each copy draws its own mismatch, and a resize of the core that the copy
* missed moves it by 50% or more, so the limit is 20%.
let m1_copy = abs(@m.xcm1.msky130_fd_pr__nfet_01v8[id])
let m2_copy = abs(@m.xcm2.msky130_fd_pr__nfet_01v8[id])
let tp_coil = abs(@l.xdut.xlp.l1[i])
let tn_coil = abs(@l.xdut.xln.l1[i])
let sp_tail = abs(@m.xcmtp.msky130_fd_pr__pfet_01v8[id])
let sn_tail = abs(@m.xcmtn.msky130_fd_pr__pfet_01v8[id])
let sp_pair = abs(@m.xcm3.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xcm4.msky130_fd_pr__pfet_01v8[id])
let sn_pair = abs(@m.xcm5.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xcm6.msky130_fd_pr__pfet_01v8[id])
let m1_copy_error_pct = 100*(m1_copy - tp_coil)/tp_coil
let m2_copy_error_pct = 100*(m2_copy - tn_coil)/tn_coil
let sp_copy_error_pct = 100*(sp_pair - sp_tail)/sp_tail
let sn_copy_error_pct = 100*(sn_pair - sn_tail)/sn_tail
echo "m1_copy_error_pct = $&m1_copy_error_pct"
echo "m2_copy_error_pct = $&m2_copy_error_pct"
echo "sp_copy_error_pct = $&sp_copy_error_pct"
echo "sn_copy_error_pct = $&sn_copy_error_pct"
let copy_error = max(max(abs(m1_copy_error_pct), abs(m2_copy_error_pct)), max(abs(sp_copy_error_pct), abs(sn_copy_error_pct)))
if copy_error > 20
  echo "ERROR: a device copy differs from the core by $&copy_error %"
  quit 1
end

* check the bias copies in pairs that carry one current
* Each pair shares a node with no other DC path, so its two copies must agree.
* A bias resize that the copies missed moves a pair by 50% or more.
set firsts = ( pa pb pv1 pv2 pi pz pbp swr )
set seconds = ( ma mb nv1 nv2 mc1 mc2 mc3 mc4 )
let worst_pair = 0
let index = 1
while index <= 8
  set n = "$&index"
  set first = $firsts[$n]
  set second = $seconds[$n]
  let first_id = abs(@m.xb{$first}.msky130_fd_pr__pfet_01v8[id])
  let second_id = abs(@m.xb{$second}.msky130_fd_pr__nfet_01v8[id])
  let pair_error_pct = 100*(first_id - second_id)/second_id
  echo "bias_{$first}_{$second}_error_pct = $&pair_error_pct"
  if abs(pair_error_pct) > worst_pair
    let worst_pair = abs(pair_error_pct)
  end
  let index = index + 1
end
echo "bias_copy_error_pct = $&worst_pair"

* A mismatch sample moves a pair by up to about 50%, because each copy draws its
* own mismatch, so the deck stops only on a copy that is dead or far off. The
* bias_copies row holds the pairs to 2% at the corners, where nothing is drawn.
if worst_pair > 90
  echo "ERROR: a pair of bias copies differs by $&worst_pair %"
  quit 1
end

* bias devices that must stay saturated, from their copies
set devices = ( ma mb pa pb pv1 nv1 pv2 nv2 pi mc1 mc2 pz po mc3 pbp swr mc4 )
set kinds = ( nfet nfet pfet pfet pfet nfet pfet nfet pfet nfet nfet pfet pfet nfet pfet pfet nfet )
let worst_bias = 1e6
let index = 1
while index <= 17
  set n = "$&index"
  set device = $devices[$n]
  set kind = $kinds[$n]
  let vds = abs(@m.xb{$device}.msky130_fd_pr__{$kind}_01v8[vds])
  let vdsat = abs(@m.xb{$device}.msky130_fd_pr__{$kind}_01v8[vdsat])
  let margin_mv = (vds - vdsat)*1e3
  echo "bias_{$device}_margin_mv = $&margin_mv"
  if margin_mv < worst_bias
    let worst_bias = margin_mv
  end
  let index = index + 1
end

* print the bias voltages and the worst margins
echo "vb1_v = $&v(vb1)"
echo "vb2_v = $&v(vb2)"
echo "vbp_v = $&v(vbp)"
echo "vlocm_v = $&v(vlocm)"
echo "sp_v = $&v(sp)"
echo "ifp_v = $&v(ifp)"
echo "saturation_margin_mv = $&worst_core"
echo "bias_margin_mv = $&worst_bias"
if worst_core < 0
  echo "ERROR: a core device is out of saturation"
  quit 1
end
if worst_bias < 0
  echo "ERROR: a bias device is out of saturation"
  quit 1
end
.endc
.end
