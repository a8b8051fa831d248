Design review
=============

The plan was reviewed before the first circuit by readers who had no part in it and
who worked concrete failing cases through it. Each case below held for the plan. The
table gives the fix that the design carries and the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Sequencer flops held in reset still switch their clock inverters at 32 MHz,
       about 0.6 to 0.7 uA each, which puts 8 to 10 flops over the 5 uA power-down
       limit, while a d_cosim bench draws nothing for them.
     - high
     - The kit clock-gate cell (dlclkp) at the CLK input, opened by EN and closed by
       READY, at transistor level in moomix_system, behind a kit AND gate that holds
       the gate's own clock inverter still while EN is low. The flops' and gates'
       leakage comes from the sequencer's gate netlist at transistor level with EN
       and the clock low, and is added to the power-down and leakage figures.
     - pdown, with the clock running and stopped, printing clock_delta_ua (below
       0.002 uA at every corner on the extracted core) and seq_leak_na.
   * - R2
     - A power-down bench that starts from an operating point with EN low always finds
       the beta multiplier's zero-current state, so it cannot see a loop that keeps
       running after EN falls.
     - medium
     - pdown wakes the macro fully, then drops EN, and averages over 8 clock periods
       from 0.5 us after EN falls. The power-down switches clamp the multiplier's own
       mirror gates.
     - pdown, whole wake-up and a second run that drops EN in mid wake-up.
   * - R3
     - Verilator sees no reset edge for an EN that is already low at time zero, so the
       fast-charge switches would open at wake-up.
     - medium
     - Every sequencer register resets to 0 and FC is the inverse of a register, so a
       simulator that starts at 0 is in the reset state. The system benches hold EN low
       over several clock edges and fail unless FC is high and READY low by then.
     - startup and system (fc_at_enable, ready_at_enable, fc_release_ns); the
       sequencer bench's no-clock case.
   * - R4
     - DC levels on the LO pins cannot freeze the quad, because the pins are
       AC-coupled, so both frozen states of an .ac or .noise run were the balanced
       quad.
     - medium
     - s11 and noise freeze the quad with DC currents into the GP and GN test ports,
       and a transient S11 with the LO running is printed beside the .ac figure.
     - s11 fails unless one switch of each pair carries 95% of its tail in each state.
   * - R5
     - With 0.6 mA tails the quad's current split between the switches and the
       capacitance at SP and SN gives an IIP3 near the -8 dBm limit at slow_cold.
     - high
     - Tails of about 1.1 mA from Vgs over a res_high_po resistor instead of the
       constant-gm current. A tail holds 1.12 to 1.19 mA over the three corners but
       spans 0.78 to 1.63 mA where process and resistors cross (case X1).
     - iip3 at every corner, and a run at -25 dBm tones at slow_cold that gives IM3
       slopes of 2.8 and 3.0, recorded with the project's runs.
   * - R6
     - A 10 MHz grid of IF points needed 12 to 52 windows to find a 120 to 500 MHz
       pole, beyond the time budget.
     - high
     - A geometric ladder of IFs (10 to 640 MHz), a filter MIM that puts the pole near
       250 MHz, and an interpolation on a log axis that fails when no point falls
       3 dB.
     - ifbw and the tests of tools/ifbw.py. The per-bench CPU times come from the
       whole CI run.
   * - R7
     - A fault planted in the core stops acting once the core is extracted, and a load
       resistor fault moves no model figure.
     - high
     - Both circuit faults go into mix_bias, which stays schematic. One drops the
       clamps of the multiplier's own mirror gates, and the other draws its resistor
       2.5 times too long, which moves the model's Gm parameter and with it the model's
       own gain.
     - The faults in signoff/moomix.toml: bias_powerdown on the clamp fault, and
       conv_gain and model_conv_gain on the resistor fault (5.8 dB on the transistors
       and in the model at slow_cold).
   * - R8
     - 0.6 mA tails into 200 ohm put the IF DC at 0.08 to 0.16 V, and a narrow
       res_high_po load is mostly contact head.
     - medium
     - Loads drawn 5.73 um wide, about 250 ohm, so the IF sits at 0.22 to 0.29 V.
     - power prints if_dc_v at each corner.

Later cases
-----------

The cases below were found after the first circuit was built, by a second reading of
the plan and by a fresh review of the plan as built. Cases S1 and S2 came from reading
alone. Cases T1 to T6 were worked through with small hand simulations, using device
sizes that the reviewer had to guess where the plan gave none.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - VDDA ramps with EN already high, so no reset reaches the sequencer. Flops that
       wake with READY set close the clock gate and hold the fast-charge switches
       closed while READY reports a settled macro.
     - high
     - FC and READY are decoded from one count that holds at 32, and READY also needs
       the count at 32 and the released flag, so every power-up state runs to the end.
       The bias start-up now also works with EN high during the ramp (T3). The
       datasheet asks for EN low while VDDA ramps, because the wake-up timing is only
       defined from an EN edge.
     - seqbench runs all 1024 power-up states of the count, synchroniser and flags
       with EN high. A supply ramp with EN high was run on mix_bias at three corners
       (not a CI bench).
   * - S2
     - The gain, S11, IIP3 and IF bandwidth rows hold for the extracted core, but the
       configuration judges them on the schematic core, so layout capacitance at SP,
       SN or RFIN could be missed.
     - medium
     - The core is drawn and has its layout and extracted keys in
       signoff/moomix.toml, so every bench simulates its extraction, and its wire loads
       have left moomix.
     - Every row of signoff/moomix.toml at every corner.
   * - T1
     - The tail-current loop in mix_bias (Vgs of an nfet forced across a
       res_high_po) had 0.2 pF at its dominant node against a pole near 100 MHz at the
       resistor node. Its closed-loop response peaked by 4.4 dB at tt, and the
       reviewer's version of it oscillated.
     - high
     - The dominant-node MIM is now about 1 pF. A larger one slowed the tails' start-up
       past 2% at slow_cold.
     - bias_loop, with the project row bias_loop_peaking (at most 1 dB at every
       corner), and a 1 uA kick whose ring-down it prints.
   * - T2
     - The tail loop has no start-up of its own, so a bench that starts from an
       operating point could find it dead and still pass power, ringdown or the IF
       offset.
     - medium
     - In the built circuit the loop's dominant node is fed by a mirror of the
       beta multiplier, which starts it. The benches that begin from an operating point
       now fail unless the Gm stage and the tails carry current, and startup fails
       without current after the wake-up.
     - power, ringdown, mismatch and startup.
   * - T3
     - The beta multiplier's start-up node was precharged only while EN was low, so
       with EN high during the supply ramp the bias stayed dead. Short EN pulses could
       also leave it dead.
     - high
     - A long pfet, gated by the multiplier's own nfet gate, now holds the start-up
       node high whenever the loop is dead, and the EN-gated precharge stays for short
       pulses.
     - Supply ramps with EN high at three corners, and EN pulses low of 0.1 to 20 ns
       at tt and slow_cold, run on mix_bias outside CI. The loop starts at slow_cold
       between 2 and 4.9 us after a 1 us ramp.
   * - T4
     - Flops that power up with READY set and EN high stop the clock for good.
     - medium
     - As S1. With the bias now starting in that case the macro works, but READY may
       rise before the bias has settled, so EN must be low during the supply ramp.
     - seqbench.
   * - T5
     - Only the gain bench would fail loudly on a dead bias.
     - medium
     - As T2.
     - power, ringdown, mismatch and startup.
   * - T6
     - pdown ran the LO over its whole wake-up, about 10 CPU minutes a corner.
     - low
     - The LO starts as EN falls in each pdown run.
     - Bench times from a whole sign-off run, recorded with the project's runs.
   * - T7
     - With EN high through the supply ramp, READY rose 4 to 7 us before the
       extracted macro's bias settled.
     - medium
     - None; the datasheet asks for EN low during the ramp.
     - No CI bench; 0.1 us ramps at three corners.

Review of the first cut
-----------------------

Cases U1 to U4 were seen in runs of the first cut. Cases V1 to V5 came from a reading
of the plan for the drawn core and the model against the sign-off command's
documentation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1, V5
     - pdown read 0.31 to 0.37 uA at every corner, almost the same at -40 C and
       85 C. The figure is the slow discharge of the quad's sources through the
       switches after EN falls, whose current times time stays near 0.18 pC for tens
       of microseconds, so no window within CI's time is settled and a late window
       would print a falling tail as leakage.
     - medium
     - The row's figure is the worst of the three pdown sequences, the one with the
       clock stopped included. pdown also prints the charge drawn from the supply in
       the 0.75 us after each EN fall. The leakage bench starts the analog top and
       the sequencer's cells with EN low and prints the static current, and fails
       unless two windows of a transient and the operating point agree. No
       capacitance was added at SP or SN.
     - pdown (i_pd_ua, q_pd_pc) and leakage (leakage_na) at every corner.
   * - U2
     - EN high at 100 ns, low at 600 ns and high again at 800 ns stopped the
       co-simulation with "Timestep too small" at the sequencer's output bridge at
       1.75 us, a clock edge and an LO edge at once, at slow_cold and fast_hot.
     - high
     - The cause is ngspice's breakpoint merge, which at a 4 ps step is finer than
       double precision at microseconds, so coincident edges leave steps of
       1e-22 s over which an ideal source on a gate does not converge. The
       sequencer's output bridges reach their buffers through kit metal-1 wire
       resistors, and the system rig's supply has 10 mOhm of source resistance. No
       edge time was moved. benches/moomix_rig.spice keeps an ideal supply, because
       its benches run no clock.
     - reenable, with the rows reenable_gain and reenable_counts at every corner.
   * - U3
     - At slow_cold VLOCM sat at 63 mV, MC4 was in triode and the tails kept 38 mV
       over saturation. At the crossing of slow transistors with low resistors the
       tails fell 10 mV into triode.
     - high
     - Tails of 480 um and switches of 120 um, with the replicas resized and RH at 7
       squares. MC4 and the tails now keep about 65 mV at slow_cold, and at least
       26 mV at every crossing.
     - oppoint with the rows saturation_margin and bias_margin at every corner, the
       same rows with 10 mismatch samples at slow_cold, and the crossings run.
   * - U4
     - tools/figures.py and tools/spectrum.py imported each other.
     - low
     - The single-tone command line moved to tools/tone.py, and spectrum.py imports
       nothing of the project's.
     - The tests of tools/.
   * - V1
     - s11 and oppoint read core devices by name, which the flat, renumbered
       extraction does not keep.
     - high
     - Both benches read bench-side copies of M1, M2, the tails and the switches,
       whose terminals follow the core's labelled nets through unity-gain sources.
       oppoint fails unless the copies agree with the coil currents and with the
       tails' sums within 20%.
     - oppoint and s11 on the schematic and on the extraction. At slow_cold both give
       a worst core margin of 65.1 mV, the copies agree with the coil currents within
       0.01%, and s11 finds one switch of each pair carrying all of its tail.
   * - V2
     - Magic extracts one device per finger, and every run slowed about 3 to 6
       times.
     - high
     - The core's extraction is simulated with its parallel fingers merged into
       multi-finger devices (tools/merge_fingers.py), every parasitic capacitor kept,
       which made the gain bench 3.5 times faster. pdown runs its LO only from each EN
       fall to the end of its window, and the system, ifbw and mismatch benches take
       a longer time step where the figure allows it. No row or corner was dropped.
     - The bench times in the project's recorded runs.
   * - V3
     - A layout fault that patches the script changes nothing unless the copy
       rebuilds, and a strap doubled at both ends can be dropped without a change of
       connectivity.
     - medium
     - The fault's build step reruns make layout in the copy with relative paths,
       and the patch drops row A's GP strap, the only connection of 24 fingers.
     - signoff/mix_core.toml, whose lvs fails on the fault.
   * - V4
     - A model inside the sequencer bench, which has no corner, could only run on
       typed-in constants.
     - medium
     - The model reads its parameters from a file that block runs write just before
       it, and stops when one is missing. The model bench makes them at every corner,
       and seqbench makes its own at tt, so its checks of the state currents (at most
       5 uA off and 10 mW ready) and of the gain at READY (within 0.5 dB of settled)
       judge figures of the transistors, not typed-in constants.
     - model (gain_error_db, conv_gain_db and failures at every corner) and seqbench,
       whose fault (READY at the fast-charge release) fails it.

Review of the model and the faults
----------------------------------

Cases W1 to W8 came from a fresh reading of the plan for the real-number model, the
planted faults and the sequencer's own leakage, with scratch runs of the model's
block decks, while they were being built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - One exponential through the last 10% and 1% crossings of the slowest bias
       quantity rose before the quad carried any current. At fast_hot its delay came
       out at -20 ns, and the model's bias read 0.68 at 200 ns while the quad's
       current was still zero.
     - medium
     - The Gm stage and the quad each get a delay and a time constant, and the model's
       bias factor is their product. Each exponential starts where its quantity starts
       to rise (its error last falls below 99%) and reaches 1% where the circuit does,
       so at both points it is behind the circuit.
     - model (gm_delay_ns, quad_delay_ns and the wake-up checks at every corner), and
       the tests of model/fits.py.
   * - W2
     - The multiplier resistor drawn 2.5 times too long lowers the gain to about
       5.8 dB at tt and slow_cold and 6.9 dB at fast_hot, so both fault entries are
       caught by about 0.2 dB.
     - medium
     - None. The fault is the slip as planned. A later change that lifts the faulted
       gain above 6 dB makes signoff's faults check fail, so a lost catch cannot go
       unseen. The transistor entry was later aimed at startup_quad, the shortest row
       that the fault fails, which it misses by a wide margin at slow_cold.
     - The faults bias_resistor_startup (startup_quad, which the long resistor fails
       at slow_cold) and bias_resistor_model in signoff/moomix.toml.
   * - W3
     - The model's third-order term is the frozen Gm stage's alone, so the model
       leaves out the quad's nonlinearity. Its IIP3 implied by gm and g3 is +2.2, +6.8
       and -1.4 dBm at tt, slow_cold and fast_hot, against +3.4, +5.2 and +1.3 dBm on
       the transistors at -30 dBm tones.
     - medium
     - None in the model, whose third-order coefficient is the Gm stage's by design.
       The datasheet's IIP3 comes from the transistors, and the model's sweep is
       recorded beside the transistor points at -30 and -25 dBm with the difference
       at each corner.
     - The model records in the project's runs.
   * - W4
     - The bare cubic gm v - g3 v^3 turns over inside the model's own power sweep. At
       fast_hot its fundamental reaches zero at -1.4 dBm.
     - medium
     - The Gm current is I_max tanh(gm v / I_max) with I_max = sqrt(gm^3/(3 g3)),
       which has the same gm and g3 and saturates instead of turning over. A stage
       that expands (g3 of zero or below, as under the multiplier resistor fault)
       keeps its cubic, which cannot turn over.
     - The power sweep of the model records, and the model's own tests.
   * - W5
     - The commutation factor is measured at the same 10 MHz IF as the comparison, so
       by linearity the comparison could fail only through the Gm stage.
     - medium
     - The comparison is at the 2 MHz IF of the gain row, with a transistor run of the
       model bench's own over 500 ns, while the commutation factor stays at 10 MHz, so
       the one-pole IF load carries the model from one IF to the other.
     - model (gain_error_db at every corner).
   * - W6
     - The sequencer's gate netlist has 420 transistors. Inside pdown's transient it
       made a 200 ns gain block more than 6.7 times slower, and pdown ran for over
       34 minutes a corner.
     - high
     - pdown's transient holds the macro alone. A parameter then swaps the rig for
       the gate netlist's own (an .if in the deck), and an operating point of the
       gates with EN and the clock low gives their current, which is added to each of
       the three power-down figures.
     - pdown (seq_leak_na, i_pd_ua) and leakage at every corner.
   * - W7
     - The model's power-down current came from an operating point with EN low, which
       finds the loop's zero-current state, so the model's power-down checks would
       pass with the multiplier's clamps missing.
     - low
     - The model's off current is read from 0.5 us after EN falls on a woken macro, as
       in pdown.
     - model and seqbench (the off-current checks).
   * - W8
     - The leakage row's description still excluded the sequencer, and bias_pdown
       drove EN and FC from ideal sources.
     - low
     - The description names the gate netlist, and both bias benches drive EN and FC
       through 50 ohm.
     - bias_pdown and bias_startup.
   * - W9
     - READY is decoded from three flops. From the power-up state with the count at
       31 and both flags set, it pulses for zero time at the edge that takes the count
       to 32, and the pulse reaches the READY pin.
     - low
     - None. The state cannot be reached from reset, the datasheet asks for EN low
       while VDDA ramps, and the clock gate's latch is closed at that edge, so the
       pulse cannot stop the clock.
     - seqbench, which counts zero-width READY pulses and requires none in every
       wake-up from reset.

Review of the landed design, and of the plan for the drawn bias
---------------------------------------------------------------

Cases X1 to X5 came from runs of the landed design on its extraction (the crossings,
a compression sweep, a weak LO) and a reading of its datasheet. Y1, Y3, Y4, Y6 and Y7
came from a reading of the plan for the drawn bias against the design and the
sign-off command's documentation, partly by one reader who had no part in the plan.
Y8 was found on the first extraction of the drawn bias. The figures in the last
column name their runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The bias comments and R5 said that the tail current holds within 3% over the
       corners. At the crossings a tail carried 0.78 mA (ff_hot_rhigh) to 1.63 mA
       (ss_cold_rlow), because Vgs over a poly resistor tracks only where process
       and resistors move together.
     - medium
     - The true spread stands in the bias's comments, in R5 and in the datasheet:
       1.12 to 1.19 mA a tail over the three corners, and the crossings' figures
       from the rerun on both drawn blocks.
     - oppoint's tail current at every corner, and the crossings record.
   * - X2
     - The datasheet's only compression figure was the model's input P1dB (-6.9 dBm
       at tt), about 3 dB above the transistors'.
     - medium
     - ``make compression`` sweeps the gain bench in input power at the three
       corners. The quad's sources cut off once the RF current passes the tail
       current, so the model's Gm current now has a fourth-power limit set from the
       frozen stage's own 1 dB point, and lands within 0.8 dB of the transistors.
     - The compression record, the linearity plot and the model's tests.
   * - X3
     - A 200 mV LO costs about 2 dB of gain at fast_hot, and the datasheet gave no
       gain against LO drive.
     - low
     - ``make lo-drive``, 0.2 to 0.6 V peak a side at the three corners, and a
       datasheet plot.
     - The LO-drive record and plot.
   * - X4
     - bias_startup was defined in signoff/moomix.toml, but no row used it, so CI
       never ran it.
     - low
     - It is the bench of signoff/mix_bias.toml, with rows on the VBP start-up and
       restart errors of the drawn bias.
     - signoff/mix_bias.toml at the three corners.
   * - X5
     - The datasheet gave active power at tt only (8.24 mW), and fast_hot reads
       11.25 mW.
     - low
     - ``make power-corners`` and the datasheet give all three corners. The
       specification's row stays at tt.
     - The power record.
   * - Y1
     - The core's layout rule removed the whole build/layout folder, so drawing one
       block would delete the other's views, and a bias fault's copy would stop on a
       missing core extraction.
     - high
     - Each block's rule removes only its own files and log, layout/paint.tcl is a
       prerequisite of each, and one pattern rule extracts and merges either block.
     - ``make -j all`` twice on a clean copy, and the bias faults in CI.
   * - Y3
     - The plan's matching groups joined devices with different gates (PTR's gate
       is VBPR, MC1's is X), so a shared strap would short two nets.
     - medium
     - The VGP row holds PA, PB, PV1, PV2 and PI; MC2 sits between mirrored halves
       of MC3 and MC4; PZ with PO and PBP with PTR are pairs, each on its own gate.
     - LVS of mix_bias, and the bias margin with 10 mismatch samples.
   * - Y4
     - The release run took about 34 minutes and CI 13 to 28, before the bias was
       drawn, with no budget for a second drawn block.
     - high
     - The re-enable run takes the system bench's 10 ps step (about 330 s a corner
       instead of 530 to 730 s), and the mixer simulates the bias's merged
       extraction. CI took 30 min 36 s, 36 s over the aim, and pdown is the next
       run to shorten.
     - The bench times record, from the CI run of commit 2766505.
   * - Y6
     - Both circuit faults patched the bias's schematic, which is no longer
       simulated once the bias has a layout, so the run would stop instead of the
       row failing on its figure.
     - high
     - Each bias fault patches the schematic and layout/mix_bias.tcl together, and
       its build step redraws and re-extracts the bias in the copy.
     - signoff's faults check, 4 of 4 caught in the CI run of commit 2766505.
   * - Y7
     - oppoint read the bias devices by name, and bias_loop drives and reads inner
       nets, which the extraction renumbers or renames.
     - high
     - The bias margin comes from bench-side copies driven from the labelled bias
       nets, checked in pairs that carry one current (row bias_copies, at most 2%).
       Every net that a bench reads is labelled in the layout. On the schematic the
       copies gave the same margins as the devices to within 0.01 mV at the three
       corners, and the worst margin of 10 mismatch samples at slow_cold to within
       2.6 mV (a copy draws its own mismatch).
     - oppoint and bias_loop at every corner on the extraction.
   * - Y8
     - On the first extraction the tail-current loop peaked by 4.0 to 5.3 dB, because
       the drawn X net carries about 34 fF and its pole fell near the crossover.
     - high
     - RZ, about 2.5 kohm of res_high_po, in series with the 1 pF capacitor at A.
       The loop now peaks by at most 0.24 dB.
     - bias_loop_peaking at every corner, and bias_loop at the crossings.

The assembled macro
-------------------

Y2, Y4 and Y5 were found by the same reading of the plan for the whole hard macro as
the cases above, and each was taken up when the macro was assembled.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y2
     - Nothing built the logic block's GDS before the macro, the flow bench wrote
       into its own run folder, and ORFS's 6_final.v has neither power pins nor the
       physical-only cells, so a committed gate netlist would not match the layout.
     - high
     - ``make logic``, in ``make all``, flows mix_logic (the sequencer with its six
       boundary cells, marked dont_touch) into build/logic with relative paths, and
       writes from that one run its GDS and an LVS netlist made from the flow's CDL,
       with power pins and every cell that holds devices. The macro's GDS and
       schematic take both from there, and the flow bench flows the same
       configuration.
     - LVS of the macro in signoff/moomix_macro.toml, and the flow bench's route and
       slack rows on the logic block that is drawn.
   * - Y4
     - The macro adds a configuration (two DRCs, LVS, extraction, a row at three
       corners, a fault), a flow run and the assembly to CI, on top of a CI that
       already took 33 min 42 s on 8 cores against its 30-minute aim.
     - high
     - The benches were shortened without dropping a row, corner, sample or fault:
       a loose step through the wake-up of the whole-circuit benches with 10 ps
       around their clock edges and gain windows, longer steps in gain, model,
       iip3, ifbw, s11 and noise where each figure moved under 0.05 dB or 0.5%,
       and the transistor entry of the long-resistor fault on the start-up row.
       Each comparison is in the bench times record.
     - The CI script on a clean clone of commit 390be13: 11 min 57 s wall and
       50.5 CPU minutes on 8 cores, the macro's configuration about 70 s of it.
   * - Y5
     - The macro's static current with EN low is near 1 nA at tt, about 10^4 below
       the 5 uA limit, and signoff refuses a figure that seems to lack its unit's
       prefix.
     - medium
     - benches/macro_leakage.sp prints it in nA, and the bench lists it in
       as_printed.
     - macro_leakage at the three corners: 1.06, 2.13 and 17.8 nA at tt, slow_cold
       and fast_hot on the macro's extraction (commit ea5078b).

After the macro was first assembled, one reviewer who had no part in it worked
through the built GDS, its extraction and LEF, and copies of the benches. M1 to M6
are its cases.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Every stack into the core was one cut a level. At fast_hot TP and RFIN took
       M1's 2.06 mA and TN M2's 2.30 mA through one via3 cut (limit about 0.48 mA),
       and the core's VDDA 1.1 mA through each of two via2 and via3 cuts.
     - high
     - Via arrays over the whole room each net leaves: 30 to 95 via3 and 3 to 10
       via4 cuts on the RF nets, 306 via2 and via3 cuts in each VDDA stack, two or
       three via4 cuts at each south pin, 6 um RF routes.
     - Cut counts read from the macro's GDS (commit e82a9d9), DRC and LVS of the
       macro. No automatic check counts cuts against current.
   * - M2
     - The single cuts put about 3.8 ohm in series with each RF pin and 4 ohm in
       the core's VDDA feed. A bench copy with them added lost 1.0 dB of gain at tt
       and 8% of tail current, which the C-only extraction hides.
     - medium
     - The arrays of M1 bring each RF route to about 0.45 to 0.6 ohm and the VDDA
       feed to about 0.5 ohm, against the coil's 15.3 ohm loss. No bench carries
       the routes' resistance, as no bench carries the blocks' own wiring
       resistance.
     - The route resistance worked out by hand in the route loads record, with
       the gain cost (about 0.15 dB) scaled from the review's run.
   * - M3
     - The LEF's VDDA pin was the inner ring on metal5, enclosed by the VSS ring
       and obstruction on metal5 and by obstruction on metal4, so no router could
       reach it.
     - high
     - Two 6 um VDDA pins on metal4 at the south edge, joined to the inner ring by
       via4 arrays, passing under the VSS ring.
     - The LEF written by ``make all``, read by hand: each VDDA pin reaches the
       boundary on metal4. signoff's LEF check matches pins to their nets' metal
       but does not test access.
   * - M4
     - EN and CLK reach only gates over the macro's metal3 tracks: side-wall ratio
       about 773 for EN and 402 for CLK against 400. signoff runs no antenna rules.
     - medium
     - A kit antenna diode on each of the logic block's EN and CLK pins, drawn by
       the flow and marked dont_touch, and in moomix_system. ``make all`` runs
       Magic's antenna check on the macro and fails on a violation.
     - ``make macro-antenna``, which flagged CLK at 402.3 on the GDS without the
       diodes and passes on the present one. Magic's check did not flag EN, whose
       ratio rests on the review's side-wall computation.
   * - M5
     - CI time with the macro was not recorded, and the flow now runs twice, in
       ``make all`` and in the flow bench.
     - low
     - See Y4 below. The flow bench still flows its own copy in its run folder,
       because the flow is the check it makes.
     - The bench times record.
   * - M6
     - The planted fault deletes a whole route, which LVS catches at once, while
       the slips of M1, M3 and M4 passed every check.
     - low
     - The fault stays a dropped route, a slip that LVS must catch. M1 and M3 have
       no automatic check of their own, and M4 has the antenna check.
     - signoff/moomix_macro.toml's faults check.

The receiver's first cut
------------------------

Z1 to Z3 came from a reading of the plan for the LNA ahead of the Gm stage, and Q1,
Q2, Q3 and Q5 from the reading of the plan for the receiver over corners. The first
cut takes each of them up at tt, as far as a schematic LNA on the drawn core and
bias reaches. The figures are from ``signoff run signoff/moorx.toml`` in the CI run
of commit b7631d2, with the core and the bias as their merged extractions and the LNA
as its schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - LNAIN reaches M1L's gate through Lg alone, and the bench source is 0 V DC
       behind 50 ohm, so a gate biased through tens of kohm sits at a few mV and the
       LNA is off.
     - high
     - A 1.6 pF MIM in series at LNAIN, part of the series resonance, and the gate
       fed from the replica through 21 kohm with the fast-charge switch across it.
     - rx_gain prints M1L's drain current (1.680 mA) and rx_s11 the match (-22.5 dB).
   * - Z2
     - The IIP3 budget left out the LNA's own third-order term and put no ceiling on
       the gain into RFIN.
     - high
     - Gain into RFIN of 14.62 dB, printed by rx_gain. M1L of 432 um at about
       4 uA/um, whose own IIP3 read about +1.6 dBm into a linear load.
     - rx_gain and rx_iip3 (-13.48 dBm). The LNA's own IIP3 is a scratch run in LNA
       sizing at tt, among the recorded runs.
   * - Z3
     - moorx has no sequencer, clock or READY, and no bench reads the receiver's
       power-down.
     - medium
     - spice/moorx_system.spice, built as moomix_system is.
     - rx_startup (gain 0.003 dB from settled) and rx_pdown (0.474 uA) at tt.
   * - Q1
     - The blocking MIM hangs on the gate node through Lg, so the gate filter is
       R (Cblock + Cgs). A large MIM and a one-finger replica leave the gate short at
       READY.
     - high
     - The MIM is 2.4 times the gate capacitance that the input sees at 2.44 GHz
       (0.66 pF), the filter about 45 ns at tt, and IBL (34 uA at tt, 24 uA at
       slow_cold) about four times C V / 250 ns. See L4 for the switch.
     - rx_startup prints the gate error at the fast-charge release (-0.31 mV) and at
       READY (0.005 mV).
   * - Q2
     - With the LNA's own IIP3 at -10 dBm the window for the gain into RFIN is 1.1 dB
       wide, and no gain meets both rows at the crossings.
     - medium
     - The LNA's own IIP3 lies near +1.6 dBm at tt and the gain into RFIN at
       14.62 dB. L2 shows that the window rests on the mixer's IIP3 from a 50 ohm
       source, which the receiver does not give it.
     - rx_gain and rx_iip3 at tt. The corners and crossings follow on the drawn LNA.
   * - Q3
     - A one-finger replica beside M1L has a 10 to 18% sigma in M1L's current.
     - medium
     - The replica is four of M1L's 2 um fingers at its L. Their interleaving in
       M1L's array comes with the drawn LNA.
     - spice/lna.spice. LVS of the drawn LNA and the 10-sample spread follow.
   * - Q5
     - A secondary under 10 nH needs a capacitor at RFIN that no block holds.
     - medium
     - The secondary is 10 nH and RFIN's own capacitance tunes it. Every capacitor of
       the receiver is a kit MIM inside a block, and moorx holds only coils and route
       loads.
     - A reading of spice/moorx.spice, and rx_gain.

After the first cut was built, one reviewer who had no part in it worked through the
plan, the netlists and the benches, with runs of its own at the three corners on the
extracted core and bias and the schematic LNA. L1 to L4 are its cases. The first cut
is judged at tt, where each of them holds its row, so L1 to L3 stand open for the
receiver at the corners.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The gain into RFIN peaks near 2.34 GHz at every corner and falls 0.45 dB
       across the band at tt. rx_gain read 25.07 dB at slow_cold at 2.44 GHz, and
       24.65 dB at 2.48 GHz (25.66 dB at tt), against 25 dB.
     - high
     - Open. Moving the peak into the band with less tuning capacitance or a smaller
       primary cost gain at 2.44 GHz in scratch runs (LNA sizing at tt). The receiver
       at the corners must regain the margin, and M1L's current at cold (L3) is most
       of it.
     - rx_gain at tt, 26.04 dB. The corners follow.
   * - L2
     - The mixer's IIP3 inside the receiver is worse than from a 50 ohm source,
       because the secondary presents about 155 ohm at -23 degrees at RFIN (139 to
       166 ohm over the corners). rx_iip3 read -14.46 dBm at slow_cold and -13.67 dBm
       at fast_hot, so gain and IIP3 bind at the same corner.
     - high
     - Open. Scratch runs with k of 0.8 or a smaller primary traded gain and IIP3
       one for one, their sum staying near 12.6 dB at tt. Q2's window must be rebuilt
       from the mixer's IIP3 behind the secondary.
     - rx_iip3 at tt, -13.48 dBm. The corners follow.
   * - L3
     - M1L's current follows IBL and the mirror ratio, not a constant gm: 1.02, 1.68
       and 2.59 mA (gm 20.6, 28.2 and 35.9 mS) at slow_cold, tt and fast_hot. M2L's
       gate on VDDA leaves M1L 0.55 V of drain at slow_cold against the replica's
       0.77 V, and the LNA draws 4.2 mW at fast_hot.
     - medium
     - Open, for the receiver at the corners. The power row is bounded at tt.
     - rx_power at tt, 2.57 mW.
   * - L4
     - The fast-charge switch sees 0.78 V of gate drive at tt and 0.65 V at
       slow_cold at the gate's final voltage, under its threshold, so the last part
       of the gate's settling runs through the filter, with about 58 to 67 ns at
       slow_cold.
     - low
     - The filter is kept short enough to settle without the switch, as the mixer's
       bias filters are, and the netlist says so. The switch still charges the gate
       from zero.
     - rx_startup's gate error at the fast-charge release and at READY.
