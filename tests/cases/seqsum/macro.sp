with_sequencer test macro
.include part.spice
V1 a 0 1
R1 a 0 {1/current}
.control
op
let i_pd_ua = -i(v1)*1e6
echo "i_pd_ua = $&i_pd_ua"
echo "other_ua = 3"
.endc
.end
