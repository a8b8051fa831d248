* moorx with its wake-up sequencer

* Pass vlogic={vdd} from the bench, so the bridges swing to the supply
* in use. signoff puts the project's root in place of $ROOT, because each
* run has its own folder.
* The logic below repeats moomix_system's cell for cell with the same instance
* names. It is not shared through a subcircuit, because that would reorder and
* rename moomix_system's netlist, which every mixer figure is read from.
.subckt moorx_system LNAIN LOP LON IFP IFN CLK EN READY VDDA VSS VSSL RFIN LOUT GL SL IBL TP TN SP SN GP GN VB1 VB2 VBP VLOCM FC
+ params: vlogic=1.5 seqlib="$ROOT/build/seq/mix_seq_cosim.so"

* Analog top
* EN reaches the power-down path directly, so power-down needs no clock.
xanalog LNAIN LOP LON IFP IFN EN FC VDDA VSS VSSL RFIN LOUT GL SL IBL TP TN SP SN GP GN VB1 VB2 VBP VLOCM moorx

* Antenna diodes at the logic block's EN and CLK pins
xdiode_en EN VSS VSS VDDA VDDA sky130_fd_sc_hd__diode_2
xdiode_clk CLK VSS VSS VDDA VDDA sky130_fd_sc_hd__diode_2

* Buffer the enable into the logic
xbuf_en EN VSS VSS VDDA VDDA en_logic sky130_fd_sc_hd__buf_2

* Gate the clock
* The gate opens with EN and closes on READY, so no flop toggles in
* power-down or once the bias has settled.
xgate_enable READY en_logic VSS VSS VDDA VDDA gate_enable sky130_fd_sc_hd__and2b_1
xgate clk_enabled gate_enable VSS VSS VDDA VDDA gclk sky130_fd_sc_hd__dlclkp_1

* Stop the clock ahead of the gate in power-down
* The clock-gate cell's own clock inverter draws about 0.4 uA at 32 MHz with its
* gate closed. With EN low the AND holds its output low and only the CLK pin's
* gate charge moves, which the clock source supplies. A runt from EN rising in a
* high clock phase is stopped by the gate's latch, which still holds the old enable.
xclock_enable CLK en_logic VSS VSS VDDA VDDA clk_enabled sky130_fd_sc_hd__and2_1

* Sequencer
* Keep one d_cosim instance of this library in a run, because a second one
* crashed ngspice. The vectors run MSB first: {en, clk} in, {ready, fc} out.
aseq_in [en_logic gclk] [en_digital gclk_digital] seq_adc
aseq [en_digital gclk_digital] [ready_digital fc_digital] seq_cosim
aseq_out [ready_digital fc_digital] [ready_drive fc_drive] seq_dac

* Route the sequencer outputs to their buffers
* Keep these wire resistors. With the bridge's ideal source straight on a gate,
* its branch current is all capacitor current, which cannot converge over the
* steps of a few 1e-22 s that ngspice takes between two edges meant to coincide
* (a clock and an LO edge), and the run stops with "Timestep too small".
rwire_ready ready_drive ready_seq sky130_fd_pr__res_generic_m1 w=0.14 l=2
rwire_fc fc_drive fc_seq sky130_fd_pr__res_generic_m1 w=0.14 l=2

* Buffer the sequencer outputs
xbuf_fc fc_seq VSS VSS VDDA VDDA FC sky130_fd_sc_hd__buf_2
xbuf_ready ready_seq VSS VSS VDDA VDDA READY sky130_fd_sc_hd__buf_2

* Bridge models
* Every delay and edge is set here, because XSPICE defaults to 1 ns.
.model seq_adc adc_bridge in_low={0.4*vlogic} in_high={0.6*vlogic}
+ rise_delay=10p fall_delay=10p
.model seq_cosim d_cosim simulation={seqlib} delay=100p
.model seq_dac dac_bridge out_low=0 out_high={vlogic} out_undef={0.5*vlogic}
+ input_load=1f t_rise=100p t_fall=100p

.ends moorx_system
