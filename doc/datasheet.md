# moomix datasheet

moomix is a 2.44 GHz double-balanced downconversion mixer for the low-IF receiver of an IEEE 802.15.4 sensor node, delivered as a SKY130 hard macro on a 1.5 V supply. You place it after the RF input match or the LNA, and it drives the IF filter with a differential voltage. A merged common-gate and common-source Gm stage gives the 50 ohm match and both RF phases without a balun, MIM capacitors fold its currents into a PMOS switching quad, and res_high_po loads with a filter MIM set the IF gain and bandwidth. A constant-gm bias with power-down and a 32 MHz wake-up sequencer complete the macro. The macro gives about 11.5 dB of voltage gain from the RF pin to the differential IF with more than 170 MHz of IF bandwidth, draws 8.2 mW, and wakes from under 0.5 uA in 35 clock periods.

## Pins

| Pin | Side | Direction | Level | Function |
|---|---|---|---|---|
| RFIN | south, centre | in | 0 V DC, through the input coil | RF input, matched to 50 ohm |
| TP, TN | south, either side of RFIN | in and out | VDDA DC, through the drain tanks | drain tank terminals of the Gm stage |
| LOP, LON | north, 62 um either side of the core axis | in | 400 mV peak per side from 50 ohm, 30 ps edges | differential LO, AC-coupled to the quad gates |
| IFP, IFN | north, 9 um either side of the core axis | out | about 0.22 to 0.31 V DC | differential IF, each side loaded with 0.4 pF |
| CLK | east | in | 0 V to VDDA, from 50 ohm | 32 MHz sequencer clock |
| EN | east | in | 0 V to VDDA | high to operate, low for power-down |
| READY | east | out | 0 V to VDDA | high once the bias has settled |
| VDDA | south, two pins east of TN | supply | 1.42 to 1.58 V | analog and logic supply |
| VSS | outer ring | supply | 0 V | ground |

The macro is 260.2 by 189.0 um (49,178 um2). RFIN, TP, TN and the two VDDA pins are 6 um wide on metal4, the LO and IF pins 1.6 um wide on metal4, CLK, EN and READY 0.4 um wide on metal3 at a 0.8 um pitch, and VSS is the outer ring on metal5 and metal4. The LEF abstract (build/layout/moomix_macro.lef) gives each pin's exact place.

The three coils (10 nH, Q of 10 at 2.44 GHz) are outside the macro: the input coil from RFIN to VSS and the two drain tanks from VDDA to TP and TN. The figures below come from the analog top that the benches simulate, which brings out the core nets SP, SN, GP, GN, VB1, VB2, VBP, VLOCM and FC as test ports and holds the routes between the blocks as loads at least as large as the macro draws.

## Operating conditions

| Condition | Value |
|---|---|
| Supply VDDA | 1.42 to 1.58 V, 1.5 V typical |
| Temperature | -40 to 85 C |
| RF input | 2.400 to 2.4835 GHz, from 50 ohm |
| LO drive | 2.43 GHz for a 10 MHz IF (2.438 GHz for the 2 MHz IF of the gain figure), square wave of 400 mV peak per side from 50 ohm with 30 ps edges |
| Clock | 32 MHz, 0 V to VDDA from 50 ohm with 100 ps edges |
| IF load | 0.4 pF on each of IFP and IFN |
| EN during the supply ramp | low, because the wake-up timing is defined from an EN edge |

The corners are tt (typical, 1.5 V, 25 C), slow_cold (ss, 1.42 V, -40 C, high resistance and capacitance) and fast_hot (ff, 1.58 V, 85 C, low resistance and capacitance).

## Electrical characteristics

Every figure below is from the transistors unless the source says the model. "Extracted" means that the core and the bias are both simulated as their drawn layouts' extractions with every parasitic capacitor, and the top, the coils and the sequencer's cells as schematics. The extracted figures come from `signoff run signoff/moomix.toml` in the CI script on a clean clone of commit b7631d2, with the route loads of the analog top at or above the routes that the macro draws. The schematic figures come from `signoff sim signoff/moomix.toml gain s11 iip3 ifbw --schematic --corner tt,slow_cold,fast_hot` on commit db863d3, before the bias was drawn and RZ was added to it, so the two rows of each pair show what the layout of the core costs. The rows whose source names a make target come from that target's own run with the same circuits, on the commit that its record names (Input compression, and Active power at every corner, among the project's recorded runs).

| Figure | Condition | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|---|
| Conversion gain, 2 MHz IF | RF pin to differential IF, -40 dBm | at least 6 dB | 11.65 | 11.52 | 12.16 | extracted |
| Conversion gain, 2 MHz IF | as above | | 12.90 | 12.73 | 13.34 | schematic |
| S11, 2.400 to 2.4835 GHz, worst | quad frozen in either state | at most -8 dB | -34.4 | -24.1 | -20.2 | extracted |
| S11, 2.400 to 2.4835 GHz, worst | as above | | -27.5 | -22.7 | -20.5 | schematic |
| Two-tone IIP3 | -30 dBm tones, worse side | at least -8 dBm | 3.3 | 5.2 | 1.3 | extracted |
| Two-tone IIP3 | as above | | 2.2 | 2.4 | 0.2 | schematic |
| Input 1 dB compression point (dBm) | one tone, 2 MHz IF, gain 1 dB below its value at -40 dBm | | -9.6 | -7.9 | -11.1 | extracted, make compression |
| IF -3 dB bandwidth | 10 to 640 MHz IF ladder | at least 60 MHz | 211 | 176 | 274 | extracted |
| IF -3 dB bandwidth | as above | | 228 | 188 | 305 | schematic |
| Active power | LO running | at most 10 mW at tt | 8.23 | | | extracted |
| IF DC level | each side | | 0.26 V | | | extracted |
| Active power, every corner (mW) | LO running | | 8.23 | 6.78 | 11.25 | extracted, make power-corners |
| IF DC level, every corner | mean of both sides | | 0.263 V | 0.315 V | 0.224 V | extracted, make power-corners |
| Gain after wake-up, whole circuit with the sequencer | 100 ns after READY, 10 MHz IF | at least 6 dB | 11.65 | 11.51 | 12.17 | extracted |
| Gain after EN re-enabled in mid wake-up | 100 ns after READY | at least 6 dB | 11.66 | 11.53 | 12.17 | extracted |
| DSB noise figure, estimate | .noise, quad frozen | 12 dB, stretch | 9.5 | 10.9 | 8.2 | extracted |
| Ringdown of the RF stage | 10 ns after a current kick | at most -20 dB | -74.3 | -74.3 | -73.9 | extracted |
| Tail-current loop peaking | closed loop in mix_bias | at most 1 dB | 0.10 | 0.0 | 0.49 | extracted |
| Saturation margin of M1, M2, the tails and the switches | LO quiet | at least 0 mV | 81 | 65 | 124 | extracted |
| Saturation margin of the bias devices | LO quiet | at least 0 mV | 239 | 67 | 357 | extracted |
| Each quad tail current (mA) | LO quiet | | 1.13 | 1.19 | 1.12 | extracted |
| Saturation margins, 10 mismatch samples | core devices, bias devices | at least 0 mV | | 27.8 to 71, 6.6 to 104 | | extracted |

The active power exceeds 10 mW at fast_hot, where the specification sets no limit, so budget your supply for 11.25 mW there.

Each quad tail is set by Vgs over a res_high_po resistor, not by the constant-gm current, and holds 1.12 to 1.19 mA over the three corners. Vgs tracks the resistor only where process and resistors move together, so where they cross the tail moves much more (Crossings, among the project's recorded runs). The tightest bias margin in 10 mismatch samples at slow_cold is 6.6 mV.

The DSB noise figure is an estimate from .noise with the quad frozen by DC currents into its gates, referred through the conversion gain, because ngspice has no periodic noise analysis and its devices are silent in a transient. The IIP3 rows use tones of -30 dBm at 2.450 and 2.460 GHz with the LO at 2.430 GHz. Runs with -25 dBm tones give the same IIP3 within 0.9 dB (Model records, in the project's recorded runs, section Compression and IM3).

![Conversion gain against IF frequency](plot_gain_if.png)

Conversion gain against IF frequency on the extracted core at the three corners, from the ifbw and gain benches of the release run of commit db863d3, with the model's curve at tt from `make model-frequency`. `make plots` draws this plot and the three below from a run's folders.

![S11 from 2.2 to 2.7 GHz](plot_s11.png)

S11 on the extracted core with the quad frozen in each of its two states, from the s11 bench of the release run of commit db863d3. The band from 2.400 to 2.4835 GHz is shaded.

## Wake-up

When EN rises the bias starts at once, with the fast-charge switches (FC) closed across every bias filter resistor. The sequencer synchronises EN to the clock, opens the switches on the 11th gated clock edge and raises READY on the 35th, then stops its own clock. When EN falls the macro returns to power-down at once, without the clock. A wake-up that EN cuts short restarts the count from zero.

| Event | Clock edges after EN | Time after EN (tt) |
|---|---|---|
| FC opens | 11 | 332 ns |
| READY rises | 35 | 1082 ns |

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Gm bias error 1 us after EN | at most 2% | 0.0003 | 0.008 | 0.0001 |
| Quad bias error 1 us after EN | at most 2% | 0.022 | 0.19 | 0.010 |
| Quad common-mode error 1 us after EN | at most 2% | 0.004 | 0.008 | 0.002 |
| FC release after EN (ns) | | 332.0 | 332.6 | 331.8 |
| READY after EN (ns) | | 1082.0 | 1082.4 | 1081.8 |
| FC and READY counts after EN re-enabled in mid wake-up, error (clocks) | at most 0 | 0 | 0 | 0 |

![Wake-up](plot_wakeup.png)

EN, FC and READY, and the bias quantities normalised to their final values, at tt on the extracted core, from the startup bench of the release run of commit db863d3. gm_p and gm_n are the drops across the drain coils' loss resistors, quad_sum the sum of the IF DC levels and quad_cm the quad gates' common mode.

## Power-down

| Figure | Condition | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Supply current (uA) | 0.5 us after EN falls, worst of three sequences, specification limit 5 uA | 0.465 | 0.436 | 0.432 |
| Of which the sequencer's gate netlist (nA) | EN and clock low, operating point | 0.28 | 0.25 | 2.46 |
| Charge of one power-down (pC) | drawn in the 0.75 us after EN falls, worst of the three sequences | 18.2 | 19.9 | 19.3 |
| Static leakage (nA) | EN low from power-up, clock and LO stopped, sequencer included | 0.52 | 0.33 | 15.7 |
| Bias block alone (uA) | mix_bias with the core as load, 0.5 us after EN falls on a running loop | 0.37 | 0.35 | 0.37 |

The figures come from the pdown, leakage and bias_pdown benches of the CI run of commit b7631d2, on the extracted core and bias. The power-down current is the specification's row, limited to 5 uA at every corner. It is averaged over 8 clock periods from 0.5 us after EN falls, as the worst of three sequences (EN falling after a wake-up with the clock stopped, after READY, and in mid wake-up), with the LO and the clock running. It is not settled leakage. It is the tail of a slow discharge of the quad's sources through the switches, which falls for tens of microseconds. The charge is what a duty-cycled radio must budget for each power-down, most of it the clamps pulling the bias filters to their rails. The static leakage is read with EN low from power-up and the clock and LO stopped, after the discharge has ended. The sequencer's flops and gates draw nothing in the co-simulation, so their current comes from the sequencer's gate netlist (synthesised from rtl/mix_seq.sv onto sky130_fd_sc_hd cells) at transistor level with EN and the clock low, and it is included in the current and the leakage. The nanoampere figures include the simulator's minimum conductance (gmin, 1e-12 S) across every junction, so they are pessimistic. In a run of the leakage bench outside CI with gmin at 1e-15 S, the sequencer read 0.013 nA at tt and 2.2 nA at fast_hot.

## IF offset and LO feedthrough

These are untrimmed, from 10 fixed-seed mismatch samples at tt on the extracted core, with the LO running and no RF.

| Figure | Least | Greatest |
|---|---|---|
| Differential IF offset (mV) | -8.4 | 1.9 |
| LO power at the RF pin (dBm) | -84.3 | -74.6 |

## Linearity

![Fundamental, IM3 and gain against input power](plot_linearity.png)

The upper panel gives the fundamental and the IM3 product at the IF against the input power per tone, with the model's lines at tt (`make model-power`) and the transistor points on the extracted core at the three corners, at -30 and -25 dBm from `make transistor-iip3` on commit 3dc5e04. The lower panel gives the conversion gain for one tone against its input power on the extracted core at the three corners from `make compression` on commit 0c99811 with the bias as its schematic, with the model's curve at each corner dashed and the transistors' 1 dB compression points marked. `make plots` draws it with PLOTS_MODEL_POWER, PLOTS_MODEL_CORNERS and PLOTS_COMPRESSION set to the files that these targets write (build/model/power_CORNER.csv and build/curves/compression.csv).

The input 1 dB compression point is -9.6 dBm at tt, -7.9 dBm at slow_cold and -11.1 dBm at fast_hot, where the gain has fallen 1 dB below its value at -40 dBm (Input compression, among the recorded runs). It is set by the quad's tail current. Each quad source carries its tail's DC current plus the RF current from its coupling capacitor, and once the peak RF current passes the tail current the switches cut off for part of each RF cycle and the source node is pulled down. In a run of the gain bench at -8 dBm at tt that saved the device currents (extracted core, bias as its schematic, commit 60f9b52), each source carried 1.7 mA of RF current about a tail current of 1.26 mA and was cut off for 31% of the time, so the RF current delivered to the quad fell 1.7 dB below its small-signal share. The Gm devices' combined RF current fell only 0.3 dB, and the IF nodes stayed between 0.03 and 0.49 V. The Gm stage with the quad frozen in one state compresses the same way, by 0.85 dB at -10 dBm at tt in the model bench's compression block (run by `make compression`) against 0.85 dB for the switching mixer, which is why the model takes its limit from that block. At the first point past the compression point the IF harmonics lie at least 25 dB below the fundamental, and runs of the same kind at -8 dBm read the gain over 700 to 1200 ns within 0.03 dB of the bench's 100 to 600 ns window at tt and slow_cold, so the 2 MHz measurement holds there.

The model limits its Gm current to i / (1 + (i / I_lim)^4)^(1/4), with I_lim set where the frozen Gm stage compresses 1 dB, so its input 1 dB compression point is -9.3 dBm at tt, -7.1 dBm at slow_cold and -11.8 dBm at fast_hot, within 0.2, 0.8 and 0.7 dB of the transistors' (`make compression` on commit 2766505, both blocks extracted). Before the limit it was -6.9, -2.2 and -10.4 dBm. The limit's lowest term is of fifth order, so it moved the model's IIP3 by 0.3 dB at most. The model's IIP3 is 2.0, 6.5 and -1.5 dBm from -30 dBm tones, 1.4 to 3.1 dB below the transistors' at tt and fast_hot and 0.5 to 1.9 dB above them at slow_cold. Use the transistor IIP3 of the table for design.

## LO drive

The conversion gain changes little with the LO amplitude above the specified 400 mV peak per side and falls quickly below 300 mV, most at fast_hot. The figures come from the gain bench at -40 dBm and a 2 MHz IF on both extracted blocks (`make lo-drive` on commit 2766505, recorded as Conversion gain against LO drive among the project's recorded runs).

| LO amplitude, peak per side (V) | tt (dB) | slow_cold (dB) | fast_hot (dB) |
|---|---|---|---|
| 0.2 | 10.41 | 10.82 | 10.05 |
| 0.3 | 11.41 | 11.39 | 11.73 |
| 0.4 | 11.65 | 11.52 | 12.15 |
| 0.5 | 11.75 | 11.57 | 12.32 |
| 0.6 | 11.81 | 11.60 | 12.42 |

![Conversion gain against LO amplitude](plot_lo_drive.png)

Conversion gain against the LO amplitude of each side's 50 ohm source at the three corners, drawn by `make plots` with PLOTS_LO_DRIVE=build/curves/lo_drive.csv.

## Real-number model

model/moomix_model.sv models the macro with its pins for system simulation. Its parameters come from block simulations of the extracted core at the corner in use, and the model bench compares its gain with a transistor run of its own at every corner.

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Model gain less transistor gain, 2 MHz IF (dB) | -1 to 1 | 0.02 | 0.01 | 0.04 |
| Model conversion gain, 2 MHz IF (dB) | at least 6 | 11.66 | 11.53 | 12.19 |
| Failed checks of the model's wake-up bench | 0 | 0 | 0 | 0 |
| Model IF -3 dB bandwidth (MHz) | | 200 | 165 | 244 |
| Model IIP3 from -30 dBm tones (dBm) | | 2.0 | 6.5 | -1.5 |
| Model input 1 dB compression point (dBm) | | -9.3 | -7.1 | -11.8 |
| Model less transistor 1 dB compression point (dB) | | +0.2 | +0.8 | -0.7 |

The model's parameters at each corner, its sweeps and the transistor points beside them are in Model records, among the project's recorded runs.

## Layout

The drawn core holds the Gm stage, the quad with its tails, the coupling and LO capacitors, the gate resistors and the IF loads, on 18,598 um2. layout/mix_core.tcl places the kit's device generators in Magic. The quad is a common-centroid array of two rows with end dummies, the tails are interleaved, and the loads and filter capacitors are mirrored. The drawn bias holds the beta multiplier, its start-up and power-down clamps, the replicas, the LNA's bias mirror and the filters on 12,280 um2, drawn by layout/mix_bias.tcl with the same paint helpers. Its VGP mirror row is interleaved with end dummies, MA and MB stand in common centroid, MC2 sits between mirrored halves of MC3 and MC4, and PZ with PO and PBP with PTR are pairs. Both blocks pass DRC in KLayout and Magic and match their schematics in netgen (signoff/mix_core.toml and signoff/mix_bias.toml, SIGNOFF PASS in the CI run of commit b7631d2). The coils are outside the macro.

![Drawn core](mix_core_layout.png)

The drawn core, rendered from the GDS that `make layout` builds (`make layout-png`).

![Drawn bias](mix_bias_layout.png)

The drawn bias, rendered from its GDS (`make bias-layout-png`). The transistor rows are on the left, NMOS below and PMOS above, each net's metal4 spine in the middle, and the resistors and MIM capacitors on the right.

The macro places the core, the bias and the logic block (the sequencer and its six boundary cells, taken through the OpenROAD flow) inside a VSS and VDDA ring on 49,178 um2, with every route between them drawn by layout/moomix_macro.tcl. It passes DRC in KLayout and Magic, matches spice/moomix_macro.spice in netgen, and its LEF abstract matches the layout (signoff/moomix_macro.toml, SIGNOFF PASS in the CI run of commit b7631d2).

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Static supply current of the extracted macro, EN low from power-up, clock and LO stopped (nA) | at most 5000 | 1.06 | 2.12 | 17.8 |

![Assembled macro](moomix_macro_layout.png)

The assembled macro, rendered from its GDS (`make macro-layout-png`). The core is on the left with the RF pins below it and the IF and LO pins above, the bias on the right, and the logic block in the upper right corner with CLK, EN and READY leaving on the east side.

