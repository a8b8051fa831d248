# moomix

moomix is a 2.44 GHz double-balanced downconversion mixer for the low-IF receiver of an IEEE 802.15.4 sensor node, delivered as a SKY130 hard macro of 260.2 by 189.0 um on a 1.5 V supply (1.42 to 1.58 V, -40 to 85 C). You place the macro, connect its 12 pins, and put the three coils (the input coil from RFIN to VSS and the drain tanks from VDDA to TP and TN, 10 nH each) beside it. The macro holds the drawn mixer core, the drawn bias and the sequencer's logic block inside a VSS and VDDA ring.

```
              LOP             IFP   IFN             LON
   north  +----|---------------|-----|---------------|-----------------------+
          |    |  +------------+-----+-----------+   |      +-----------+    |
          |    +--+            mix_core          +---+      | mix_logic |--- CLK
          |       |  CG/CS Gm stage, MIM fold,   |          | sequencer |--- EN     east
          |       |  PMOS quad, IF loads         |          | clock gate|--- READY
          |       |                              |<-- FC ---+-----------+    |
          |       |                              |<-- VB1 VB2 VBP VLOCM --+  |
          |       |                              |      +-----------------+-+|
          |       |                              |      |     mix_bias      ||
          |       +------+--------+--------+-----+      | beta multiplier,  ||
          |              |        |        |            | power-down on EN  ||
          |              |        |        |            +-------------------+|
   south  +--------------|--------|--------|-------|-------|-----------------+
                         TP      RFIN      TN     VDDA    VDDA      VSS: outer ring
```

| Pin | Side | Layer | Direction | Function |
|---|---|---|---|---|
| RFIN | south | metal4, 6 um | in | RF input, matched to 50 ohm, at 0 V DC through the input coil |
| TP, TN | south, either side of RFIN | metal4, 6 um | in and out | drain tank terminals of the Gm stage |
| LOP, LON | north, outer corners | metal4 | in | LO, 400 mV peak per side from 50 ohm, AC-coupled to the quad gates |
| IFP, IFN | north, centre | metal4 | out | differential IF at about 0.25 V DC, each loaded with 0.4 pF of next stage |
| CLK | east | metal3 | in | 32 MHz sequencer clock, 0 V to VDDA |
| EN | east | metal3 | in | enable, low for power-down |
| READY | east | metal3 | out | high once the bias has settled, 34 to 35 clocks after EN |
| VDDA | south, two pins east of TN | metal4, 6 um | supply | 1.5 V analog and logic supply, from the inner ring |
| VSS | outer ring | metal5 and metal4 | supply | ground |

Each pair is mirrored about the core's axis (x = 74 um). The IF pins stand 9 um and the LO pins 62 um either side of it, so 53 um separate an IF pin from the nearer LO pin. The rings' horizontal sides are metal5 and their vertical sides metal4, so a south or north pin leaves on metal4 under the rings and an east pin on metal3. The VSS ring is the outermost metal, and VDDA reaches the south edge from the inner ring on two metal4 pins.

| View | File | Made by |
|---|---|---|
| GDS | build/layout/moomix_macro.gds | `make all`, layout/moomix_macro.tcl in Magic |
| LEF abstract | build/layout/moomix_macro.lef | the same Magic run (`lef write -hide`) |
| Verilog | rtl/moomix_macro.v | a black box of the 12 pins for a chip's netlist |
| Schematic | spice/moomix_macro.spice | mix_core, mix_bias and the logic block's netlist from the flow |

Neither the GDS nor the LEF is committed. `make all` runs the logic block through the OpenROAD flow, draws the core and the bias, and assembles the macro from the three GDS files. signoff/moomix_macro.toml checks the macro for DRC, LVS against its schematic, and its LEF, and simulates its static current on the extraction.

## The circuit

The RF pin drives a merged phase-splitting transconductance stage. A common-gate nfet_01v8 (M1) matches the 50 ohm source, and a common-source nfet_01v8 (M2), whose gate is coupled to the same pin, delivers the opposite phase, so no balun is needed. Each drain sits on its own 2.44 GHz tank to VDDA, and MIM capacitors fold the two RF currents into the sources of a pfet_01v8 switching quad with its own PMOS tails. The quad commutates into res_high_po IF loads with a filter MIM, so the Gm stage and the quad never stack. A constant-gm beta-multiplier bias with power-down sets the Gm devices, a Vgs-over-R branch sets the tails, and a replica sets the quad common mode. The bias also mirrors three times the loop's branch current (about 33 uA at tt) out on IBL, for the LNA of a receiver that puts one ahead of the mixer. The macro leaves IBL open, and PL, the mirror that drives it, then carries no current. A SystemVerilog sequencer wakes the macro from the 32 MHz clock.

```
            VDDA           VDDA                    VDDA       VDDA
             |              |                       |          |
          Lp 10n         Ln 10n                   tail P     tail N    gate VBP
             |TP            |TN                     |SP        |SN
 RFIN --+---M1 (CG)        M2 (CS)      TP --Ccp----+   TN --Ccn--+
        |   gate VB1       gate from RFIN           quad M3..M6, gates GP/GN from
       Lin 10n             via Cb, bias VB2         LOP/LON via MIM, bias VLOCM
        |                                           IFP, IFN: RL and CF to VSS
       VSS
                 mix_bias: beta multiplier, VB1 VB2 VBP VLOCM, power-down on EN
                 mix_seq: EN sync, FC release, READY, clock gate on CLK
```

## Wake-up

When EN rises the bias starts at once, with fast-charge switches (FC) closed across every bias filter resistor. The sequencer synchronises EN, opens the switches on the 11th clock edge (about 330 ns) and raises READY on the 35th (about 1.08 us), then stops its own clock. A kit AND gate and clock-gate cell hold the sequencer's clock still whenever EN is low or READY is high. When EN falls the macro returns to power-down at once, without the clock. Hold EN low while VDDA ramps up, because the wake-up timing is defined from an EN edge. With EN high during the ramp, neither the bias start-up time nor READY is defined, and READY can rise before the bias has started, because only EN low resets the sequencer.

The benches also probe the core nets TP, TN, SP, SN, GP, GN, VB1, VB2, VBP, VLOCM and FC, which the analog top brings out as test ports. The s11 and noise benches freeze the quad by driving DC currents into GP and GN.

## Results

The datasheet, doc/datasheet.md, gives every figure with its conditions, the wake-up, the power-down figures, the compression point, the gain against LO drive, the model and the layout. The figures below come from `signoff run` in the CI script (`bash .ci/run`) on a clean clone of commit b7631d2. The mixer's rows come from signoff/moomix.toml, with the core and the bias both simulated as their drawn layouts' extractions (fingers merged, every parasitic capacitor kept) and the top, the coils, the route loads and the sequencer's cells as schematics. The macro's rows come from signoff/moomix_macro.toml on the assembled macro's extraction. The corners are tt (1.5 V, 25 C), slow_cold (ss, 1.42 V, -40 C, high R and C) and fast_hot (ff, 1.58 V, 85 C, low R and C).

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Conversion gain, 2 MHz IF (dB) | at least 6 | 11.65 | 11.52 | 12.16 |
| S11, 2.400 to 2.4835 GHz (dB) | at most -8 | -34.4 | -24.1 | -20.2 |
| IIP3, -30 dBm tones (dBm) | at least -8 | 3.3 | 5.2 | 1.3 |
| IF -3 dB bandwidth (MHz) | at least 60 | 211 | 176 | 274 |
| Active power (mW) | at most 10 at tt | 8.23 | | |
| Power-down current 0.5 us after EN falls, sequencer included (uA) | at most 5 | 0.465 | 0.436 | 0.431 |
| Gm bias error 1 us after EN (%) | at most 2 | 0.0003 | 0.010 | 0.0001 |
| Quad bias error 1 us after EN (%) | at most 2 | 0.030 | 0.51 | 0.016 |
| Quad common-mode error 1 us after EN (%) | at most 2 | 0.006 | 0.026 | 0.003 |
| Gain after wake-up, whole circuit with sequencer (dB) | at least 6 | 11.65 | 11.51 | 12.17 |
| Model gain less transistor gain (dB) | -1 to 1 | 0.02 | 0.00 | 0.04 |
| Model conversion gain (dB) | at least 6 | 11.66 | 11.52 | 12.20 |
| Bias block alone in power-down (uA) | at most 5 | 0.37 | 0.35 | 0.37 |
| Tail-current loop peaking (dB) | at most 1 | 0.10 | 0.0 | 0.49 |
| DSB noise figure, estimate (dB) | stretch, at most 12 | 9.5 | 10.9 | 8.2 |
| Macro static current, EN low, clock and LO stopped (nA) | at most 5000 | 1.06 | 2.12 | 17.8 |
| Macro area (um2) | at most 60000 | 49178 | | |

Every other row of signoff/moomix.toml is met too, and the datasheet lists them. The sequencer's benches report no failure and no unknown output, and the stock OpenROAD flow routes the logic block with no violation and no negative slack (setup 17.27 ns, hold 0.188 ns). signoff/mix_core.toml passes DRC and LVS on the drawn core (18,598 um2), signoff/mix_bias.toml on the drawn bias (12,280 um2) and signoff/moomix_macro.toml on the assembled macro, with its LEF, and signoff/moorx.toml holds the receiver's rows (The receiver, below). All five configurations ended in SIGNOFF PASS in that run. Five planted faults are caught by signoff's faults check: a multiplier with unclamped gates, a multiplier resistor 2.5 times too long (two entries, on the start-up row and on the model's gain), a dropped quad gate strap, READY raised at the fast-charge release, and a dropped VB2 route in the macro. Each bias fault edits the schematic and layout/mix_bias.tcl together and redraws the bias in signoff's copy. The whole CI script took 16 min 24 s on the 8-core development machine, 57 CPU minutes, and pytest passed 309 tests.

Nothing of the specification is pending. signoff/pending is empty, and CI prints it.

## Using it

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Yosys, Magic, netgen, KLayout with its Python module under `$PYTHON_EXE`, the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with NumPy, pytest and matplotlib, and `signoff`, the project's sign-off command. Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make all` | builds the sequencer's d_cosim library and its gate netlist, runs the logic block through the OpenROAD flow (`make logic`), draws the core and the bias with layout/mix_core.tcl and layout/mix_bias.tcl, extracts each with its fingers merged, and assembles and extracts the macro, with its GDS and LEF, by layout/moomix_macro.tcl |
| `make sim` | runs the mixer's benches at tt in one parallel `signoff sim` call and prints their table (build/sim/spec/table.md) |
| `make test` | runs the tests with pytest, then `signoff run` on each configuration in signoff/, keeping each log in build/logs/ |
| `make crossings` | runs the shortest benches at the four crossings of the supply, temperature and passives ranges, outside CI (doc/runs/crossings.md) |
| `make model-records` | makes the model's parameters at the three corners, sweeps the model against input power and IF, and runs the transistor two-tone points, outside CI (doc/runs/model_records.md) |
| `make compression` | sweeps the gain bench in input power at the three corners, makes the model's parameters and power sweeps again, and writes the compression points, outside CI (doc/runs/compression.md) |
| `make lo-drive` | sweeps the gain bench in LO amplitude at the three corners, outside CI (doc/runs/lo_drive.md) |
| `make power-corners` | runs the power bench at the three corners, outside CI (doc/runs/power_corners.md) |
| `make route-loads` | compares the analog top's route loads with the routes that the macro draws (doc/runs/route_loads.md) |
| `make bias-ibl` | runs benches/bias_ibl.sp, the LNA bias current on IBL into a replica load, on the schematic at the three corners in plain ngspice, outside CI (doc/runs/bias_ibl.md) |
| `make logic-lvs` | extracts the logic block's GDS in Magic and matches it against its netlist in netgen |
| `make plots` | draws the datasheet's plots from a run's folders (`PLOTS_RUN`, default build/signoff/moomix/spec) |
| `make layout-png` | renders doc/mix_core_layout.png from the built GDS |
| `make bias-layout-png` | renders doc/mix_bias_layout.png from the built GDS |
| `make macro-layout-png` | renders doc/moomix_macro_layout.png from the built GDS |

`make sim` took 3 minutes 54 seconds on the 8-core development machine, set by the whole-circuit system bench. It leaves out pdown, reenable, the IF offset samples and the flow, which `make test` runs.

## The real-number model

model/moomix_model.sv is a SystemVerilog real-number model of the macro with its pins, for the radio's system simulation and for records too long for the transistors. It holds the real sequencer RTL behind the macro's clock gate, so READY and FC follow the same counts. The Gm stage gives a current i = I_max tanh(gm v / I_max) from the RF pin voltage, limited to i / (1 + (i / I_lim)^4)^(1/4) because the quad's sources cut off once the RF current passes the tail current, the quad multiplies it by (pi/2) c and the sign of the LO, and a one-pole IF load R/(1 + j f/f_pole) turns it into the differential IF. The bias scales the Gm current and the IF common mode by the product of two exponential settlings after EN rises, and the supply current follows the power state (off, waking, ready).

Every parameter comes from block simulations at the corner in use, which model/blocks.py runs through signoff's corner header and cell netlist, so the core is its extraction. The model bench (`model`) runs them at every corner, runs the model, and compares its gain at a 2 MHz IF with a transistor run of its own. The sequencer's self-checking bench (`seqbench`) runs around the model with block runs of its own at tt.

| Parameter | Block simulation |
|---|---|
| gm | .ac, quad frozen by DC currents into GP and GN, IF nodes shorted at RF by 1 nF probes, both frozen states |
| delivery | .ac, the share of a test current into SP and SN that reaches the probes |
| R, f_pole | .ac, the IF port's impedance with the quad frozen, fitted as one pole |
| c | transient, LO running, a 0.1 mA test current at 2.44 GHz into SP and SN, the 10 MHz IF over Z_if and the delivery |
| g3 | transient, quad frozen, the fundamental current at -30 to -10 dBm, fitted with a fifth-order term that is dropped |
| I_lim | the same transient at -12 to -4 dBm too, set so that the model's fundamental falls 1 dB at the drive where the frozen stage's does |
| supply currents | transients in each power state, off read from 0.5 us after EN falls on a woken macro |
| bias settling | wake-up transient, one delay and time constant for the Gm stage's bias and one for the quad's |

## The drawn core

mix_core (the Gm stage, the quad with its tails, the coupling and LO capacitors, the gate resistors and the IF loads) is drawn by layout/mix_core.tcl, which places the kit's device generators in Magic and wires them with straight metal. The quad is a common-centroid array of two rows with end dummies, the tails are interleaved in two rows, M1 and M2 sit side by side, and the load resistors and filter capacitors are mirrored. signoff/mix_core.toml checks it for DRC in KLayout and Magic, matches it in netgen, and simulates one row of its own on the extraction. A planted fault there drops a quad gate strap from the script and must fail LVS.

Magic extracts one transistor per finger, which made every bench of the mixer about 3.5 times slower. `make layout` therefore also writes build/layout/mix_core.merged.spice, in which tools/merge_fingers.py joins the parallel fingers of each device into one multi-finger device and sums their junction areas and perimeters, keeping every parasitic capacitor. signoff matches that netlist against the schematic before it uses it. At tt the gain read 11.66 dB on the merged netlist against 11.72 dB on the per-finger one, for the same bench on an earlier cut of the core.

## The drawn bias

mix_bias is drawn by layout/mix_bias.tcl with the same generators and paint helpers (layout/paint.tcl) as the core. The transistors stand in rows, NMOS in a VSS tap ring and PMOS in an n-well with a VDDA tap ring, with tap strips between the rows. Each row takes its sources and drains down to metal3 tracks and its gates up to metal2 tracks, and the tracks run out to one vertical metal4 spine a net. The resistors stand in three columns right of the spines, the short ones stacked above the long ones, and the MIM capacitors in a column at the right edge, each joined to its spine by a metal3 stub. Every port and every net that a bench reads is labelled on its spine.

The VGP mirror row interleaves PV1, PV2, PA and PB about its centre with dummies at the ends. PL stands with one finger at the row's west end and two beside PI behind a dummy of their own, so its centroid falls on PB. MA and MB stand in common centroid (B B A B B), and MC2 sits between mirrored halves of MC3 and MC4. PZ with PO and PBP with PTR are pairs on a shared source. Every finger keeps the schematic's finger width, because the kit's models are binned by finger width and a split into narrower fingers moves the mirror ratios. signoff/mix_bias.toml checks the bias for DRC and LVS and simulates its start-up bench on signoff's own extraction, one device a finger. `make layout` also writes build/layout/mix_bias.merged.spice with the fingers merged, which the mixer's benches simulate, because the per-finger form moved the bias's mirror ratios by up to 4.8% at slow_cold and fast_hot against the schematic. The 1 pF capacitor at the tail loop's dominant node sits behind RZ (about 2.5 kohm), whose zero keeps the loop stable with the wiring that the drawn X net carries.

## The logic block

mix_logic (rtl/mix_logic.sv) holds the sequencer and the six kit cells that stand between it and the analog top in spice/moomix_system.spice. They keep the schematic's instance names and nets (xbuf_en, xgate_enable, xclock_enable, xgate, xbuf_fc and xbuf_ready), so the drawn logic is the logic that the benches simulate. A kit antenna diode (sky130_fd_sc_hd__diode_2) sits on each of the en and clk pins, because the macro reaches them over long metal3 tracks, and moomix_system holds the same two diodes. `make logic` runs the block through the stock OpenROAD flow on sky130hd (flow/config.mk, slang front end) in build/logic/flow and writes two files:

| File | Contents |
|---|---|
| build/logic/mix_logic.gds | the flow's 6_final.gds |
| build/logic/mix_logic.spice | the LVS netlist, subcircuit mix_logic with ports clk en fc ready VDD VSS |

flow/dont_touch.tcl marks the six boundary cells and the en diode dont_touch ahead of the floorplan, so no resizing, buffering or removal step changes them, and the ports are not buffered. It connects their supply pins first, because ORFS's global_connect skips a dont_touch instance. The clk diode is added after the clock tree (flow/post_cts.tcl), because a second load on the clock root made the tree try to buffer the dont_touch clock AND. The layout therefore contains the boundary cells, the two diodes, the sequencer's gates with one hold buffer, a clock tree of three buffers on the gated clock, taps and fill. The sky130hd platform places no decap cells. The timing is checked at ss_n40C_1v40 and ff_n40C_1v65 with a 5% derate (flow/timing.tcl), and the clock reaches the flops through xclock_enable and the xgate clock gate.

The die is 35 x 35 um, with the core from (2.76, 2.72) to (32.2, 32.64) um. The platform's PDN draws met1 rails and one met4 and one met5 strap a net, and a smaller core would lose the VDD straps. The met5 straps are the supply pins, which a Magic script can strap to. Coordinates are in um from the die's lower left corner.

| Pin | Layer | Centre x, y | Size x by y |
|---|---|---|---|
| fc | met2 | 9.89, 0.5 | 0.28 by 1.0 |
| en | met2 | 14.95, 0.5 | 0.28 by 1.0 |
| clk | met2 | 20.01, 0.5 | 0.28 by 1.0 |
| ready | met2 | 25.07, 0.5 | 0.28 by 1.0 |
| VDD | met5 strap | 17.48, 29.92 | 29.44 by 1.6 |
| VSS | met5 strap | 17.48, 16.32 | 29.44 by 1.6 |

The met4 straps run from y = 5.2 to 32.88 um for VDD (x from 29.1 to 30.7 um) and from y = 2.48 to 30.16 um for VSS (x from 15.53 to 17.13 um), joined to the met5 straps by vias. Magic reads the GDS's pin shapes (datatype 16) as metal and its labels as the ports clk, en, fc, ready, VDD and VSS.

The LVS netlist is the flow's CDL (ORFS's 6_final.cdl target, written by write_cdl) turned by tools/cdl_spice.py into X lines of kit cells, with the tap cells left out because they hold no device. It holds no copy of a kit cell's subcircuit, so you include the kit's sky130_fd_sc_hd.spice beside it. `make logic-lvs` extracts the GDS flat in Magic and compares it in netgen, with the kit's setup file, against the netlist on the kit's cell netlists.

The figures below come from `make logic` on commit e82a9d9, which runs flow/mix_logic_flow.sh and times the routed layout with its extracted parasitics, as the flow bench of signoff/moomix.toml does. The slacks are the worse of the two Liberty corners. `make logic-lvs` on the same commit found 51 cells in the netlist and a unique match in netgen.

| Figure | Limit | Value |
|---|---|---|
| Route violations (DRC and antenna) | 0 | 0 |
| Setup slack (ns) | at least 0 | 17.26 |
| Hold slack (ns) | at least 0 | 0.188 |

The flow took 64 s of wall time and 76 s of CPU time (`/usr/bin/time make logic`, 2 flow threads), and `make logic-lvs` took 2 s.

## The assembled macro

layout/moomix_macro.tcl reads the GDS of the core, the bias and the logic block in Magic (read-only, so the kit cells are written back as the flow drew them), places them, and draws the rings, the straps and every route in straight metal. The core sits in the west part of the macro with its axis at x = 74 um, the bias east of it, and the logic block above the bias's capacitor column in the north-east corner.

![moomix macro layout](doc/moomix_macro_layout.png)

The blocks leave metal5 free, so the routes run on metal5 and reach a block net through a via stack where the block has room above that net. Every stack that carries a DC current is an array sized for fast_hot: the RF pins take 30 to 95 via3 cuts and 3 to 10 via4 cuts at the core, and the two VDDA stacks on the tail row 306 via2 and via3 cuts each, where the kit allows about 0.48 mA a via3 cut and 2.5 mA a via4 cut. The bias's ports leave on its metal4 spines, each extended straight up out of the bias to a channel above it, and from there VB1, VBP and VLOCM run west over the core to their nets, VB2 and FC down the gap between the core and the bias. Where these routes cross the east LO route they pass under it on short metal4 bridges. EN, FC, CLK and READY join the logic block's south pins on metal3 tracks under the channel. EN and CLK reach only gates there, so the logic block carries a kit antenna diode on each of those pins, and `make all` runs Magic's antenna check on the macro (`make macro-antenna`), because signoff runs no antenna rules. VSS reaches the core through metal4 stubs from its bottom rail and metal5 straps to its west rail, and the bias through stubs from its bottom rail. VDDA reaches the core on a 3 um metal5 strap from the ring up its axis to the tail row, the bias on its spine, and the logic block on its metal5 strap.

signoff/moomix_macro.toml checks the macro for DRC in KLayout and Magic, matches it against spice/moomix_macro.spice in netgen, checks the LEF abstract against the layout, and simulates one row on the macro's C-only extraction: the static supply current with EN low from power-up, clock and LO stopped (benches/macro_leakage.sp, coils and 50 ohm sources on the bench). A planted fault drops the VB2 route from the script and must fail LVS.

The mixer's benches still simulate the analog top (spice/moomix.spice) with its test ports, in which the routes between the blocks are capacitors to VSS. Each of those loads holds at least the route that the macro draws (doc/runs/route_loads.md). IFN carries 30 fF against 15 fF on IFP, because the bias routes cross IFN's filter capacitor.

## The receiver

moorx puts a resonant transformer-coupled LNA ahead of the mixer, for a sensor node whose sensitivity is set by the noise figure at its antenna pin. spice/moorx.spice holds the LNA block (spice/lna.spice), the mixer's core and bias, the LNA's input coils, the transformer and the drain tanks, with the route loads of both parts. The transformer's secondary takes the place of the mixer's input coil: RFIN's own capacitance tunes it, and it returns M1's current to VSS, so the LNA and the Gm stage never stack. Its figures come from this top at tt. The LNA is still a schematic, and the routes between the LNA and the mixer are estimates.

```
            Cb 1.6 pF        GL                      VDDA                 VDDA
 LNAIN --+--||----Lg 9.4n----+                         |                   |
         |                   |                   Lp 25n (Q 10) ==k 0.7== Ls 10n -- RFIN of mix_core
 (50 ohm)|        M2L (cascode, gate VDDA) --LOUT--+   |                   |
         |             |                        Cp ----+                  VSS
         |        M1L (432 um) gate GL
         |             |SL
         |        Ls 0.98n to VSSL
   mix_bias: PL mirrors 3 loop branches out on IBL -> replica diode (4 fingers of M1L)
             -> 21 kohm to GL, fast-charge switch on FC across it, clamps on EN
```

M1L is an inductively degenerated common-source nfet_01v8 of 432 um in 2 um fingers with a cascode of half its width. Its gate bias is a current: PL, one more PMOS in the VGP row of mix_bias, mirrors three of the constant-gm loop's branch currents out on IBL, and a diode-connected replica of four of M1L's fingers in the LNA turns it into M1L's gate voltage, so M1L runs at about 49 times IBL. A 21 kohm res_high_po filters the gate, and the sequencer's FC switch bypasses it during the fast-charge window. The input MIM Cb blocks the source's DC and is part of the series resonance with Lg, Ls and M1L's gate. The LNA's ground, VSSL, is a pin of its own, which the chip joins to VSS off the die and the benches join through a meter, so the LNA's share of the power is read there.

| Pin | Function |
|---|---|
| LNAIN | RF input, matched to 50 ohm, DC-blocked |
| VSSL | the LNA's ground, joined to VSS off the die |
| LOP, LON, IFP, IFN, EN, FC, VDDA, VSS | as the mixer's |
| RFIN, LOUT, GL, SL, IBL | test ports: the mixer's input, the primary, M1L's gate and source, the LNA's bias current |

signoff/moorx.toml simulates the core and the bias as their drawn layouts' merged extractions and the LNA as its schematic, and holds each receiver row at tt, because the corners follow on the drawn LNA.

| Figure | Limit | tt | Bench |
|---|---|---|---|
| S11 at LNAIN, 2.400 to 2.4835 GHz, quad frozen (dB) | at most -10 | -22.5 | rx_s11 |
| Conversion gain, LNAIN to differential IF, 2 MHz IF (dB) | at least 25 | 26.04 | rx_gain |
| Gain from LNAIN into RFIN (dB) | | 14.62 | rx_gain |
| M1L drain current (mA) | | 1.680 | rx_gain |
| IIP3, -40 dBm tones at 2.450 and 2.460 GHz (dBm) | at least -15 | -13.48 | rx_iip3 |
| DSB noise figure, estimate with the quad frozen (dB) | at most 5 | 3.07 | rx_noise |
| LNA's share of the active power (mW) | at most 3 | 2.57 | rx_power |
| Whole active power (mW) | | 10.69 | rx_power |
| Gain over the 100 ns after READY less the settled gain (dB) | at most 0.5 | 0.003 | rx_startup |
| M1L's gate error at the fast-charge release and at READY (mV) | | -0.31, 0.005 | rx_startup |
| Supply current 0.5 us after EN falls, worst of three sequences, sequencer included (uA) | at most 5 | 0.474 | rx_pdown |
| Static leakage, EN low from power-up (nA) | | 0.64 | rx_pdown |

The figures come from `signoff run signoff/moorx.toml` in the same CI run of commit b7631d2, which ended in SIGNOFF PASS. The LNA's share of the power-down current is 0.014 uA, read at VSSL. FC fell 338 ns and READY rose 1088 ns after EN, as in the mixer.

Of the noise at the RF stage's output, the 50 ohm source gives 54%, Lg's loss 16%, M1L 14.5%, M2L 6.6% and the mixer's M1 2.5%, by `.noise` with the summary point that makes ngspice keep each device's share (tools/noise_parts.py). The gain into RFIN and the receiver's IIP3 trade about one for one, and the runs that set the LNA's sizes are in LNA sizing at tt, among the project's recorded runs. The review cases L1 to L3 in the design review table give what the corners must still answer: the gain at 2.48 GHz and at slow_cold, the mixer's IIP3 behind the secondary, and M1L's current spread.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | mix_core, mix_bias, the moomix top with coils and route loads, moomix_system with the sequencer, and the receiver's LNA and moorx top |
| layout/ | the Magic scripts of the core, the bias and the macro, and the paint helpers they share |
| crossings/ | the crossings configuration, outside CI |
| benches/ | plain ngspice decks, the bench rigs of the mixer and the receiver that they include, and the bench-side copies of the core's and the bias's devices |
| model/ | the real-number model, its benches, and the block decks and scripts that make its parameters |
| rtl/, tb/, flow/, make/ | sequencer and logic block, the sequencer's Icarus benches, the logic block's OpenROAD flow, and the make rules |
| tools/ | measurement scripts that the benches run after ngspice |
| tests/ | tests of tools/, the small decks and data they use, and the planted faults |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | datasheet and its plots, design review table, design failures and recorded runs |
