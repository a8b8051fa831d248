*ng_script
* moomix bias check, sourced after a transient that starts from an operating point

* refuse the bias's zero-current state, in which the bench's figure would still pass
let gm_drop = v(vdda)[0] - v(tp)[0]
let if_cm = (v(ifp)[0] + v(ifn)[0])/2
echo "op_gm_drop_v = $&gm_drop"
echo "op_if_cm_v = $&if_cm"
if gm_drop < 0.005
  echo "ERROR: Gm stage has no bias current"
  quit 1
end
if if_cm < 0.1
  echo "ERROR: quad tails have no bias current"
  quit 1
end
