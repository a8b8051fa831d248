moomix sequencer gate netlist in power-down
.include build/seq/mix_seq_gates.spice
.include benches/seq_gates_rig.spice

.control
op

* every flop reset, FC high and READY low
let seq_flops = v(xseq.enable_sync_0) + v(xseq.enable_sync_1) + v(xseq.released) + v(xseq.ready_flag)
let seq_flops = seq_flops + v(xseq.count_0) + v(xseq.count_1) + v(xseq.count_2)
let seq_flops = seq_flops + v(xseq.count_3) + v(xseq.count_4) + v(xseq.count_5)
if seq_flops > 0.7
  echo "ERROR: a sequencer flop is not reset with EN low"
  quit 1
end
if v(seq_fc) < 0.7
  echo "ERROR: the sequencer's FC is low with EN low"
  quit 1
end
if v(seq_ready) > 0.7
  echo "ERROR: the sequencer's READY is high with EN low"
  quit 1
end

let seq_leak_na = -i(vseq)*1e9
echo "seq_leak_na = $&seq_leak_na"
.endc
.end
