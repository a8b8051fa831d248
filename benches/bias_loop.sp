moomix tail-current loop stability in mix_bias
.param kick=0

* supply and controls
VDD VDDA 0 {vdd}
VEN EN 0 {vdd}
VFC FC 0 0

XBIAS EN FC VB1 VB2 VBP VLOCM IBL VDDA 0 mix_bias

* loads of the core's gates
CB1 VB1 0 1.8p
CB2 VB2 0 1.3p
CBP VBP 0 0.7p
CLO VLOCM 0 1p

* probe current into the loop's dominant node
IPROBE 0 XBIAS.A dc 0 ac 1 pulse(0 {kick} 1u 1n 1n 5n 1)

.control
* closed-loop response from node A to the R2 node
ac dec 40 1e3 10e9
let response = mag(v(xbias.x))
let low = response[0]
let peaking = vecmax(response)/low
let peaking_db = 20*log10(peaking)
meas ac loop_bandwidth_hz when response=low*0.7071 fall=1
echo "loop_peaking_db = $&peaking_db"

* current kick of 1 uA for 5 ns, then the ring-down of the tail replica node
alterparam kick=1u
reset
tran 0.1n 1.5u 0 0.2n
let tail = v(vdda) - v(xbias.vbpr)
meas tran settled avg tail from=0.9u to=1u
meas tran after_early pp tail from=1.007u to=1.05u
meas tran after_late pp tail from=1.2u to=1.25u
let kick_decay_db = 20*log10(after_late/after_early)
echo "kick_decay_db = $&kick_decay_db"
.endc
.end
