* Sequencer gate netlist rig

* own supply and ground return
VSEQ SEQ_VDD 0 {vdd}
VSEQ_GND SEQ_VSS 0 0

* power-down inputs
* CLK is held low too, because the macro's clock gate holds the gated clock low
* while EN is low.
VSEQ_EN SEQ_EN SEQ_VSS 0
VSEQ_CLK SEQ_CLK SEQ_VSS 0

XSEQ SEQ_CLK SEQ_EN SEQ_FC SEQ_READY SEQ_VDD SEQ_VSS mix_seq_gates

* inputs of the FC and READY buffers
CSEQ_FC SEQ_FC SEQ_VSS 2f
CSEQ_READY SEQ_READY SEQ_VSS 2f
