with_sequencer test gates
V1 a 0 1
R1 a 0 0.5e9
.control
op
let seq_leak_na = -i(v1)*1e9
echo "seq_leak_na = $&seq_leak_na"
.endc
.end
