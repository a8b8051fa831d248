# LNA bias current on IBL

mix_bias sources the bias current of a receiver's LNA on its port IBL. PL, three 8 um fingers of PB's size in the VGP row, mirrors the constant-gm loop's branch current at a ratio of three and shares the row's power-down clamp (KGP), so IBL stops when EN falls. In the mixer's tops and in the macro IBL is left open, PL's drain rises to VDDA and PL carries no current.

The figures below come from `make bias-ibl`, which runs benches/bias_ibl.sp in plain ngspice on the schematic (spice/mix_bias.spice with spice/mix_core.spice as load, through benches/bias_rig.spice) at the three corners, with the header that signoff writes for each. The bench is not part of signoff. IBL feeds a diode-connected replica of the LNA's input device (nfet_01v8, four 3 um fingers at L = 0.15 um, body at VSS). The running figures are averaged from 2.5 to 3 us after EN rises, and the power-down current from 2.3 to 2.8 us after EN falls on the running loop.

| Corner | Process | Supply (V) | Temperature (C) | IBL (uA) | Replica gate (V) | IBL over PB's current | IBL with EN low (nA) |
|---|---|---|---|---|---|---|---|
| tt | tt | 1.5 | 25 | 34.45 | 0.691 | 2.92 | 0.103 |
| slow_cold | ss | 1.42 | -40 | 23.57 | 0.743 | 2.86 | 0.087 |
| fast_hot | ff | 1.58 | 85 | 49.15 | 0.653 | 2.97 | 0.110 |

The ratio falls short of three because PL works at a lower source-drain voltage than the diode-connected PB (0.81 V against 1.10 V at tt, 0.68 V against 1.20 V at slow_cold, with VGP read in copies of the same decks). IBL follows the loop current, which is set by R1 and therefore moves with the resistor corner as well as the process.
