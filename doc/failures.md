# Design failures

Each entry gives what failed, its cause and the fix that was made.

## Quad tails in triode at the first sizing
The first tails (pfet_01v8, W = 120 um, L = 0.5 um) carried 79 uA instead of 1.1 mA with VBP at 0.45 V, and at L = 0.25 um they sat in triode with 0.12 V across them. The cause is the high threshold of pfet_01v8 (about 0.9 V at L = 0.5 um, 0.75 V at L = 0.15 um), which leaves little room between the supply, the tail and the switches. The tails are now W = 240 um at L = 0.25 um with about 0.24 V of saturation voltage, the switches are W = 60 um, and VLOCM comes from a replica that keeps 0.3 V across the tails at tt.

## Kit device multiplier ignored
An nfet_01v8 written with `mult=10` carried the current of a single device, so a device sized that way would have run at a tenth of its current. The kit subcircuit passes `mult` on to nothing in this set-up. Wide devices are written with their total width and `nf` fingers, which the model bins per finger, and no device uses `mult` or `m`.

## IIP3 products under the floor check
The first iip3 run used a 100 ns window from 50 ns at the default tolerance, and the 40 MHz IM3 product read only 19.7 dB above the numerical floor, so the measurement refused it. The window held one period of the 10 MHz base, so every bin was a mixing product and the start-up transient of the LO coupling leaked into them. The deck now runs to 300 ns, takes two base periods from 100 ns (5 MHz bins, half of them empty) and sets reltol to 1e-4. The IM3 products then sit 44 dB over the floor.

## Ringdown counted RC relaxation as ringing
After a kick at the LO pins the quad gates relax through 10 kOhm into about 1 pF, so their swing 10 ns later was only 20 dB down although nothing rang. The ringdown figure now takes the RF stage's swing after both kicks, and the quad gates are printed separately from a window 20 ns after the kick.

## Sequencer deadlock after power-up with EN high
With READY taken from its flag alone, flops that woke with the flag set closed the clock gate at once and stopped the count for good, with the fast-charge switches still closed. READY now also needs the count at 32 and the released flag, and every register resets to 0. The sequencer bench runs every power-up state of the count and flags with EN high.

## Fast-charge release one clock early
With FC decoded straight from the count, FC fell on the 10th gated clock edge, 281 to 312 ns after EN, which misses the 313 to 344 ns window. FC and READY are now registered, so FC falls on the 11th edge (about 328 ns) and READY rises on the 35th (about 1078 ns).

## Power-down bench lost its earlier runs
The pdown deck computed its worst current from vectors of three transient runs, but each run has its own plot, and the vectors of the earlier runs were out of reach. The deck now carries each result over as a variable.

## Bias dead after a supply ramp with EN high
With EN tied high while VDDA ramped, the beta multiplier's start-up node was never precharged, because the precharge pfet was gated by EN, and the bias stayed in its zero-current state at every corner (VB1 at 8 mV after 5 us). A long pfet gated by the multiplier's nfet gate now holds the start-up node high whenever the loop is dead, and the running loop pulls it low. Run on the bias block's schematic alone after a 1 us ramp, the loop then starts at every corner, within 5 us at slow_cold.

## Tail-current loop with little phase margin
The local loop that forces Vgs across R2 for the tail current had only 0.2 pF at its dominant node, and its closed-loop response peaked by 4.4 dB at tt. A 2 pF capacitor removed the peaking but slowed the tails' start-up to a 2.2% error at 1 us at slow_cold. About 1 pF gives no peaking at any corner and a 0.001% error at 1 us.

## Clock-gate cell drawing current in power-down
With EN low and CLK running, the clock-gate cell's own clock inverter drew about 0.4 uA more than with CLK stopped. A kit AND gate ahead of the clock gate now holds its input still while EN is low, and the difference fell below 0.001 uA at every corner.

## Sequencer state carried across a reset in the power-down bench
The first pdown deck ran its three sequences as three transients with `reset` between them. The d_cosim instance kept its state across the reset, so in the run with the clock stopped FC read low, which the sequencer cannot do without a clock. pdown now holds all three sequences in one transient (EN falls after READY, in mid wake-up, and after a wake-up with the clock stopped) and checks FC and READY in each.

## Bench parameters overridden by the rig
Defaults for the second and third EN pulses and the clock stop, written in the system rig after the deck's own values, replaced them, because ngspice keeps the last `.param` of a name. EN then never rose a second time. The rig now defines none of these, and every deck that includes it sets them.

## Time step collapse at the sequencer's output bridge
In the single-run pdown deck, EN falling with the clock stopped after a clocked wake-up, and once a clock edge that fell on an LO edge, stopped ngspice with "Timestep too small" at the dac bridge of the sequencer's outputs. The clock-stopped wake-up now comes first, before the clock starts, and the LO start is offset by 0.13 ns so that no LO edge falls on a clock or EN edge.

## Quad common-mode sink in triode at slow_cold
At slow_cold the quad gate bias VLOCM sat at 63 mV and MC4, which sinks the common-mode replica, was in triode (65 mV across it against 83 mV of saturation voltage). The tails kept only 38 mV over their saturation voltage. The cause is the supply less a switch's Vsg, about 0.28 V at slow_cold with 60 um switches, which had to hold both the tail's Vsd and MC4's. The tails are now 480 um and the switches 120 um, which lowers the tail's saturation voltage by about 45 mV and the switch's Vsg by about 60 mV. The replicas follow (PBP and PTR at 10 um, SWR at 3 um at the switches' current density), and RH is 7 squares, so that MC4 and the tails each keep about 65 mV at slow_cold and at least 26 mV at every crossing.

## Supply current read from a leakage bench with a quiet LO
The first static-leakage deck set the LO amplitude to zero but kept its 2.43 GHz pulse source, whose edges still set the time step, and a 2 us run took 110 s. The idle LO of that deck, and of the start-up deck, now runs at 1 MHz, and the leakage run takes 10 s.

## Layout shorts and opens in the first drawn core
The first runs of layout/mix_core.tcl shorted RFIN to VSS, because two mirrored wires were given a negative x and ran across the whole core. One IFP filter unit floated, because a metal4 wire stopped 0.04 um short of its via pad, and the tails' SP and SN bars had no via2 to their trunks. DRC also found gate pads under the metal1 minimum area, 0.04 um metal2 gaps and a metal4 notch at the coupling-cap join. Each was mended in the script, and the core now passes DRC in KLayout and Magic and matches in netgen.

## Drawn core overlapping after the resize
When the tails and the quad doubled their fingers, the script's lanes for the trunks, gate straps and FC were still fixed coordinates, so the longer rows ran over them, SP shorted to other ports and DRC reported hundreds of errors. The lanes are now worked out from the row widths, which follow the finger counts.

## Extracted core too slow to simulate
With one device per finger from Magic, the gain bench took 251 s against 72 s for the same netlist with its fingers merged, and pdown did not finish within 30 minutes at tt. The mixer now simulates the merged extraction, the LO of pdown runs only from each EN fall to the end of its averaging window, and the system bench takes a 10 ps time step. pdown then took 443 s and system 213 s at tt, while other runs shared the machine.

## Repeated time point in the system data
With the LO started at 1 us, which is also a clock edge, ngspice saved two points at the same time and tools/gain.py refused the file. The system deck now writes its data on a uniform grid with linearize.

## Time step collapse at coincident clock and LO edges
The whole circuit with EN re-enabled in mid wake-up stopped with "Timestep too small" at 1.75 us at slow_cold and fast_hot, where a clock edge and an LO edge fall together. It did so without the bridges or d_cosim too, and did not with the LO off. This ngspice, built with XSPICE, merges breakpoints only within 1e-10 of the maximum step (4e-22 s at 4 ps), which is below double precision at microseconds, so edges meant to coincide stay a few 1e-22 s apart. Over such steps the branch current of an ideal source on a gate (the dac bridge outputs, the bench supply) does not converge. The bridge outputs now reach their buffers through kit metal-1 wire resistors, and the system rig's supply has 10 mOhm of source resistance. The system and reenable benches run their first 100 ns at a 10 ps step, where a bridge output that drives a gate directly still stops the run at slow_cold, and the reenable bench keeps a clock edge on an LO edge, so the case stays covered.

## IM3 product lost in the settling of the tail-gate filter
After the tails were widened, the iip3 bench printed no figure at tt, fast_hot and the crossing ff_hot_low, because the 40 MHz IM3 product read 17 to 20 dB above the floor against the 21 dB that the measurement needs. A tighter reltol did not move the floor. The floor was the spectral leakage of a slow drift, falling as 1/f from -87 dBV at 15 MHz, because the tail-gate filter (35 kOhm into 2.4 pF, about 85 ns) was still settling in the 100 to 300 ns window. A window of 200 to 400 ns was still short at slow_cold, where the 10 MHz product read 19.8 dB over the floor. The window is now 300 to 500 ns, and the products clear the floor by 28 to 43 dB at the three corners.

## LO beat in the Gm stage's compression run
The first compression block froze the quad but kept the rig's LO running. Its feedthrough at 2.43 GHz reached the RF pin and beat with the 2.44 GHz tone, so the tone's amplitude swung over a 100 ns period, and over the first 14 ns the fundamental current read 45% below the .ac transconductance. The block now quiets the LO (zero amplitude at 1 MHz), and the transient Gm agrees with the .ac figure within 0.1% at every corner.

## Fifth order in the third-order fit
A straight line through fundamental/A against A² at -30 to -10 dBm gave g3 = 0.38 A/V³ at tt, because the -10 dBm level compresses by 9% and its fifth-order term pulls the slope. The fit now takes a fifth-order term as well and drops it, which gives 0.26 A/V³.

## Negative bias delay at fast_hot
At fast_hot the Gm and quad bias quantities start faster than the exponential that passes through their last 10% and 1% crossings, and the fit's delay came out at -20 ns, which the model refused. The fit now holds the delay at zero, so the model settles later than the circuit, never earlier.

## Model refused the Gm stage under the resistor fault
The first release run's fault check found that the multiplier resistor fault did not fail model_conv_gain but stopped the model bench at tt and slow_cold. The Gm devices, biased at a sixth of their current, expand instead of compressing (g3 of -0.20 and -0.33 A/V3), and the model refused a g3 below zero, because its saturating law needs a positive one. A crash is no catch. The model now keeps the plain cubic for an expanding stage, which cannot turn over, and the fault gives a model gain of 5.86 and 5.80 dB at tt and slow_cold.

## Narrow fingers in the first drawn bias
The first cut of layout/mix_bias.tcl split PA, PB, PV1 and PV2 into 2 um fingers, PBP and PTR into 5 um fingers and MC2 into 2 um fingers, with the total widths of the schematic. At slow_cold the tail current fell 9.5% and the VBP start-up error rose to 3.5%, over the 2% limit, because the kit's models are binned by finger width and the narrower fingers moved every mirror ratio. Every finger now keeps the schematic's finger width (8 um in the VGP row with PI at 2 um, 10 um for PBP and PTR, 2.5 um for PZ and PO, 4 um for MC2).

## DRC errors and a renamed cell in the first drawn bias
The first drawn bias had MIM top-plate connections within 1.2 um of the bottom plate and 1.34 um of the MIM layer (capm.2b_a, capm.11), diffusion more than 15 um from a tap (LU.2, LU.3), a lone gate pad under the metal1 minimum area (m1.6) and a 0.02 um metal1 overlap where a pair's gate riser met its strap (m1.1). The landings moved 1.6 um out, tap strips went in between the rows, the spare pad was widened as in the core, and the riser moved onto the first top pad. Magic also named the GDS top cell after the path it was saved under ("build/layout/mix_core"), so each view is now saved from inside its own folder.

## Tail-current loop peaking on the drawn bias
On the first extraction of the drawn bias, bias_loop read 4.0 to 5.3 dB of closed-loop peaking against 0 dB on the schematic, over the 1 dB row. The X net, which runs from R2 to MC1's gate and PO's drain across the block on its own spine, carries about 34 fF of wiring, and with R2 of 70 kohm its pole fell to about 60 MHz, near the loop's crossover. Removing that wiring capacitance in a copy of the netlist removed the peaking, and scaling it showed that the pole alone was the cause. RZ (res_high_po, 0.69 um by 4.2 um, about 2.5 kohm) now sits in series with the 1 pF capacitor at A and puts a zero near the crossover. An ideal resistor swept in copies of the extracted and schematic netlists gave no peaking from 2 to 3 kohm at every corner. The drawn bias with RZ reads at most 0.24 dB.

## Bias mirror ratios moved by the per-finger extraction
With the bias simulated as signoff's extraction, one device a finger, oppoint's copies of PB and MB, which carry one branch current, disagreed by 4.8% at slow_cold and 3.4% at fast_hot, against 0.0004% at tt, and the Gm replica currents moved by 2.5 to 3.7%. The copies follow the schematic's multi-finger devices, and the kit's models give the same fingers drawn as separate devices a different current at those corners. The mixer's benches now simulate the bias's extraction with its fingers merged, as the core's, and the pair agrees within 0.06% at every corner.

## Model compressed too late
The model's Gm current took its limit from a third-order coefficient fitted below -10 dBm, so the model's input 1 dB compression point sat 2.7, 5.7 and 0.7 dB above the transistors' at tt, slow_cold and fast_hot. Device currents saved in the gain deck showed the cause: past about -10 dBm the RF current into each quad source exceeds its tail current, and the switches cut off for part of each cycle, while the Gm devices lose only 0.3 dB. A fourth-power limit on the Gm current, set from the frozen stage's own 1 dB point, brings the model within 0.8 dB. Its first fit interpolated the 1 dB point between -15 and -10 dBm, where the loss bends sharply, and came out 1.2 dB early at fast_hot, so the frozen-stage block now adds levels at -12, -9 and -7 dBm.

## Power sweep stopped before its record
`make power-corners` stopped before writing its record, because `signoff sim --corner` also judged the active-power row, which is bounded at tt only, at fast_hot (11.25 mW against 10) and exited 1. The curve targets now go on past signoff sim's status, and each script refuses a run that wrote no data or printed an error.

## Planted faults timed out behind the reference run
`signoff run signoff/moomix.toml --only faults -j 3` first runs every row without a fault as its reference, and on three cores that reference passed signoff's 60-minute limit, so all four faults ended as errors with no figure. Each fault had already failed its row in that run (bias_clamp at up to 202 uA, the resistor fault at 5.49 dB of gain and 5.48 dB of model gain at slow_cold). The faults are judged in the whole run of each configuration on every core, where the spec check is the reference.

## RF pins shorted to VSS in the first macro
The first assembly failed LVS with RFIN, TP and TN on the substrate's net. Their metal4 runs to the south pins were drawn as centre-line wires, which extend half the 3 um width past each end, so each overran the drop point by 1.5 um into the core's metal4 VSS rail. The same end extension put the metal5 ends 1.1 um from the VDDA ring and a bias VSS stub 0.1 um from a capacitor's top plate. Runs that must stop at a given edge are now drawn as rectangles, and only the corners of multi-segment routes are wires.

## Macro via stacks that landed beside their nets
LVS split VB1, VB2 and both IF outputs between the blocks and the routes, because their via stacks were placed from the bounding boxes of the nets' shapes. VB1's metal4 join and VB2's metal2 are L-shaped, and the IF trunk is a 1.2 um column with one branch, so the boxes held points of no metal of those nets. Each stack now sits on a point that was probed on the net's own polygon, the IF outputs leave from the trunk's branch, and EN's spine extension starts at the spine's real end (78.1 um, not 91.1 um).

## Macro stacks too close to the MIM capacitors
DRC found the FC stack's metal3 pad 0.85 um from the coupling capacitor's bottom plate (the rule asks 1.2 um in KLayout and 1.34 um in Magic), the EN and READY tracks under the bias's top capacitor, and new via3 cuts on top of the LO capacitors' own bottom-plate contacts. The FC stack steps 1 um away on metal2, the logic tracks rise to 128.8 um and above, and the LO routes drop onto the existing metal4 contact strips with via4 alone.

## Boundary cells of the logic block without supplies
With the six boundary cells marked dont_touch, ORFS's global_connect skipped them, and the first flow run left their VPWR and VGND unconnected in the netlist. flow/dont_touch.tcl now connects their supply pins before it marks them.

## Macro stacks with one cut a level
The first assembly passed DRC, LVS and its LEF check with every stack drawn as one cut a level, including the stacks that carry the Gm devices' drain and source currents (RFIN, TP, TN) and the core's VDDA. At fast_hot that put 2.1 to 2.3 mA through one via3 cut, about 4.5 times the kit's 0.48 mA limit, and 1.1 mA through each of the two VDDA via2 and via3 cuts, and a bench copy with the stacks' resistance added lost 1.0 dB of gain at tt. Each of these stacks now covers the whole room that its net leaves (30 to 95 via3 cuts on the RF nets, 306 via2 and via3 cuts in each VDDA stack), and the RF routes are 6 um wide.

## VDDA pin out of reach in the abstract
The first LEF gave VDDA as the inner ring on metal5, which is the top metal. The VSS ring and its obstruction enclosed it on metal5 and the obstruction covered metal4 under it, so a chip's router could not reach it. VDDA now leaves the inner ring on two 6 um metal4 pins at the south edge, under the VSS ring.

## Gates on long macro routes with no diode
EN and CLK reach the logic block's input gates over metal3 tracks of the macro that tie to no diffusion while metal3 is etched. The side-wall antenna ratio came to about 773 for EN and 402 for CLK against the kit's 400, and Magic's antenna check flagged CLK. The logic block now carries a kit diode on each pin, and `make all` runs the check on the macro. The clock pin's diode is placed after the clock tree, because a second load on the clock root made the tree try to buffer the dont_touch clock AND, which the flow refused.

## Bias across the macro's rings after the IBL mirror
PL's three fingers and their dummy made the VGP row 10.16 um longer, and the IBL spine added 1 um, so the first redrawn bias was 11.16 um wider. Its capacitor column and VSS rail then reached x = 260.9 um in the macro, across the VDDA ring's metal4 side at 252 um and the VSS ring, and the westernmost VSS strap at x = 190 um fell short of the moved rail. The resistors now stand in three columns, with RH and RZ above R1, RF2 above R2 and RF1 above RF3, so the bias's metal4 ends at 251.3 um (bias area 12,280 um2). The VSS straps moved to x = 200, 220 and 240 um.

## VLOCM's bias route under the logic block
With the spines 10.16 um further east, VLOCM's spine (x = 215.5 um) sat under the logic block, which starts at 212 um, so it could no longer rise straight to its lane. A first step west on metal5 over the bias with two via4 stacks read 35.4 fF of route, over the 35 fF load of VLOCM in moomix_routes. The step is now drawn on metal4 above the bias's SU spine, to x = 211 um beside VB2's via, and the route reads 33.6 fF (doc/runs/route_loads.md).

## Receiver gain 7 dB short with a small primary
The first receiver used a 5 nH primary, as a tank tuned by a MIM of a few hundred femtofarads, and gave 3 to 7 dB from LNAIN to RFIN against about 14.5 dB. With Q of 10 coils the resonant transformer's transimpedance from the LNA's drain current to the mixer's 44 ohm input is about 50 ohm at a 5 nH primary and grows only with the square root of the primary. The primary is now 25 nH, tuned mostly by the cascode's own drain, with a cascode of half M1L's width.

## Linear LNA device gave the worst receiver IIP3
An M1L of 144 um biased near the kit model's zero of gm3, with a gate-to-source MIM to keep the input step-up, was the most linear LNA tried, but the receiver's IIP3 was worse than with a wide device in moderate inversion. The receiver's IM3 arises in the mixer's input, not in the LNA, so the device's own sweet spot bought nothing. M1L is 432 um at about 4 uA/um, and its own IIP3 of about +1.6 dBm lies far from the receiver's.

## Noise contributors read the deck's own vector
The first rx_noise run failed in tools/noise_parts.py, because the deck computed the RF noise factor with `let` in the noise plot before `wrdata all`, and the script refused the extra column. The deck now writes the plot before it adds to it, and the script still refuses any column it can't place.

## Time step collapse at the LNA's ground meter
The first run of the receiver's start-up bench stopped at 46.9 ns, on a clock edge with EN still low, with "Timestep too small" on the branch of VSSL's 0 V meter. In power-down the LNA draws no DC current, so the meter's branch current is all capacitor current, which does not converge over the tiny steps that ngspice takes at an edge. This is the case that the supply's 10 mOhm source resistance already avoids. The meter in benches/rx_system_rig.spice now joins VSSL to ground through 10 mOhm, and both receiver benches run through.
