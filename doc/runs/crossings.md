# Crossings of the supply and temperature ranges

CI signs moomix off at tt, slow_cold and fast_hot, where process, supply, temperature and passives move together. The specification's ranges (1.42 to 1.58 V, -40 to 85 C) also let them cross, so each block's shortest testbenches are run once more, outside CI, at the four crossings below. slow_cold already covers slow and cold at the low end of the supply. sky130 takes res and cap both low or both high.

| Corner | Process | Supply (V) | Temperature (C) | res and cap | Crossing |
|---|---|---|---|---|---|
| ss_cold_high | ss | 1.58 | -40 | high | slow and cold at the high end of the supply |
| ff_hot_low | ff | 1.42 | 85 | low | fast and hot at the low end of the supply |
| ss_cold_rlow | ss | 1.42 | -40 | low | slow transistors against low passives |
| ff_hot_rhigh | ff | 1.58 | 85 | high | fast transistors against high passives |

The corners are defined in crossings/crossings.toml, which includes signoff/moomix.toml for its cells, benches and rows and adds nothing else. It is kept out of signoff/ because CI runs every configuration there, so the CI corners stay as they are.

## Running the crossings

```
make crossings
```

The target builds the sequencer library and then runs oppoint, gain, s11, iip3, power, bias_startup, bias_loop and startup at each crossing, three at a time whatever -j you give make. Each run is

```
signoff sim -j 1 crossings/crossings.toml BENCH --corner CORNER --samples 0 --out build/crossings/CORNER/BENCH
```

and crossings/run_bench.sh prints its figures and row verdicts as it ends. A run fails loudly, with the signoff output and the last lines of the ngspice and post logs, when its bench fails or misses a row. The active-power row is bounded at tt alone, so a miss of it at a crossing is printed and not judged. `--samples 0` leaves out the mismatch rows of the included configuration. All the figures are collected in build/crossings/figures.csv.

## The run on both drawn blocks

This run is of commit 2766505, with `make crossings` from the project root on the 8-core development machine, while the curve targets shared the machine. The core and the bias are both simulated as their drawn layouts' merged extractions (build/layout/mix_core.merged.spice and build/layout/mix_bias.merged.spice), and the top and the sequencer's cells as schematics, so every figure below comes from the extracted blocks. All 32 runs passed, and every row held at every crossing except the active-power row, which is bounded at tt alone and is printed here only.

| Figure | Bench | Limit | ss_cold_high | ff_hot_low | ss_cold_rlow | ff_hot_rhigh |
|---|---|---|---|---|---|---|
| Conversion gain, 2 MHz IF (dB) | gain | at least 6 | 12.39 | 11.29 | 11.22 | 12.36 |
| S11, 2.400 to 2.4835 GHz (dB) | s11 | at most -8 | -31.1 | -25.4 | -29.4 | -34.6 |
| IIP3, -30 dBm tones (dBm) | iip3 | at least -8 | 4.57 | 1.81 | 7.07 | -0.56 |
| Active power (mW) | power | at most 10, at tt only | 7.87 | 9.43 | 9.11 | 8.13 |
| Gm bias error 1 us after EN (%) | startup | at most 2 | 0.0021 | 0.00004 | 0.00006 | 0.0045 |
| Quad bias error 1 us after EN (%) | startup | at most 2 | 0.12 | 0.0072 | 0.0001 | 0.67 |
| Quad common-mode error 1 us after EN (%) | startup | at most 2 | 0.017 | 0.0016 | 0.00001 | 0.67 |
| Bias block alone, VBP start-up and restart error (%) | bias_startup | at most 2 | 0.12, 0.12 | 0.0060, 0.0059 | 0.0010, 0.0010 | 0.66, 0.66 |
| Tail-current loop peaking (dB) | bias_loop | at most 1 | 0.0 | 0.14 | 0.08 | 0.0 |
| Saturation margin of M1, M2, the tails and the switches, LO quiet (mV) | oppoint | at least 0 | 79.1 | 106.1 | 45.9 | 136.0 |
| Saturation margin of the bias devices, LO quiet (mV) | oppoint | at least 0 | 228.7 | 207.9 | 26.1 | 421.5 |
| Bias device copies, worst pair difference (%) | oppoint | at most 2 | 0.031 | 0.059 | 0.033 | 0.079 |

| Figure | Bench | ss_cold_high | ff_hot_low | ss_cold_rlow | ff_hot_rhigh |
|---|---|---|---|---|---|
| Each tail (mA) | oppoint | 1.17 | 1.14 | 1.63 | 0.78 |
| Tail headroom VDDA less SP, LO running (V) | power | 0.396 | 0.406 | 0.355 | 0.438 |
| IF common mode, LO running (V) | power | 0.308 | 0.229 | 0.318 | 0.214 |
| VB1, VBP, VLOCM (V) | oppoint | 0.817, 0.409, 0.310 | 0.729, 0.535, 0.509 | 0.834, 0.221, 0.120 | 0.702, 0.730, 0.729 |
| Power-down current of bias and core, no sequencer (uA) | bias_startup | 0.34 | 0.37 | 0.29 | 0.46 |

Each tail carries 1.12 to 1.19 mA over the three CI corners (oppoint in the CI run of commit 2766505) but 0.78 to 1.63 mA at the crossings, because the tail current is Vgs over a res_high_po resistor and the two track only where process and resistors move together. The high-resistance crossing ff_hot_rhigh gives the lowest tail current and with it the lowest IIP3 (-0.56 dBm), and the low-resistance crossing ss_cold_rlow gives the tightest headroom (bias margin 26 mV, core 46 mV). RZ, which the drawn bias added to the tail-current loop, keeps the loop's peaking at 0.14 dB or less at every crossing.

## Earlier run on the drawn core

This run is of the design with the resized tails and switches (commit 43dc668 and the bench changes after it), with `make crossings` from the project root on the development machine. The core is simulated as its drawn layout's extraction with merged fingers (build/layout/mix_core.merged.spice), and the bias, the top and the sequencer's cells as schematics, so every figure below comes from the extracted core. The sequencer rig in the working tree already carried the series resistors at the co-simulation's output bridges.

31 of the 32 runs passed. The iip3 run at ff_hot_low printed no figure, because its 40 MHz IM3 product was only 18.5 dB above the floor, and the measurement refuses a product within 20 dB of the floor. The floor was the leakage of the tail-gate filter still settling in the 100 to 300 ns window, and the bench now measures from 300 to 500 ns. The iip3 run at ff_hot_low was repeated with that window (`crossings/run_bench.sh crossings/crossings.toml ff_hot_low iip3 build/crossings/ff_hot_low/iip3`) and passed with 1.84 dBm. The IIP3 figures of the other three crossings in the table are from the earlier window.

| Figure | Bench | Limit | ss_cold_high | ff_hot_low | ss_cold_rlow | ff_hot_rhigh |
|---|---|---|---|---|---|---|
| Conversion gain, 2 MHz IF (dB) | gain | at least 6 | 12.39 | 11.29 | 11.22 | 12.35 |
| S11, 2.400 to 2.4835 GHz (dB) | s11 | at most -8 | -31.0 | -25.5 | -29.5 | -34.8 |
| IIP3, -30 dBm tones (dBm) | iip3 | at least -8 | -0.30 | 1.84, later window | 2.62 | -3.35 |
| Active power (mW) | power | at most 10, at tt only | 7.88 | 9.43 | 9.13 | 8.14 |
| Gm bias error 1 us after EN (%) | startup | at most 2 | 0.0027 | 0.00004 | 0.00006 | 0.0066 |
| Quad bias error 1 us after EN (%) | startup | at most 2 | 0.094 | 0.0051 | 0.0001 | 0.61 |
| Quad common-mode error 1 us after EN (%) | startup | at most 2 | 0.013 | 0.0010 | 0.00001 | 0.58 |
| Bias block alone, VBP start-up and restart error (%) | bias_startup | at most 2 | 0.096, 0.094 | 0.0046, 0.0046 | 0.0004, 0.0004 | 0.60, 0.60 |
| Tail-current loop peaking (dB) | bias_loop | at most 1 | 0.0 | 0.0 | 0.0 | 0.0 |
| Saturation margin of M1, M2, the tails and the switches, LO quiet (mV) | oppoint | at least 0 | 79.1 | 106.1 | 46.0 | 136.0 |
| Saturation margin of the bias devices, LO quiet (mV) | oppoint | at least 0 | 228.7 | 207.9 | 26.1 | 421.5 |

The tightest crossing is ss_cold_rlow, where the low resistors raise each tail to 1.63 mA. MC4 (the common-mode sink) then keeps 26 mV and the tails 46 mV. The lowest IIP3 is at ff_hot_rhigh, where the high resistors cut each tail to 0.78 mA.

| Figure | Bench | ss_cold_high | ff_hot_low | ss_cold_rlow | ff_hot_rhigh |
|---|---|---|---|---|---|
| S11 from the transient run (dB) | s11 | -30.2 | -27.0 | -31.3 | -34.5 |
| FC release and READY after EN (ns) | startup | 332.2, 1082.0 | 332.0, 1081.9 | 332.6, 1082.4 | 331.9, 1081.8 |
| Tail headroom VDDA less SP, LO running (V) | power | 0.396 | 0.406 | 0.355 | 0.438 |
| IF common mode, LO running (V) | power | 0.309 | 0.230 | 0.319 | 0.215 |
| Each tail (mA) | oppoint | 1.17 | 1.14 | 1.63 | 0.78 |
| VB1, VB2 (V) | oppoint | 0.817, 0.805 | 0.729, 0.711 | 0.834, 0.821 | 0.702, 0.685 |
| VBP, VLOCM, SP (V) | oppoint | 0.409, 0.310, 1.369 | 0.535, 0.509, 1.155 | 0.221, 0.120, 1.221 | 0.730, 0.729, 1.307 |
| Power-down current of bias and core, no sequencer (uA) | bias_startup | 0.34 | 0.37 | 0.29 | 0.45 |

The specification's power-down row is judged on the pdown bench, which was not run at the crossings.

## Earlier run, before the headroom fix

The same target was first run on the schematic of commit ce859de, with 240 um tails and 60 um switches and estimated core wire loads. 31 of its 32 runs passed. The oppoint run failed at ss_cold_rlow, where the tails sat 9.9 mV below saturation at 1.52 mA each, with VBP at 0.155 V and VLOCM at 0.057 V. That miss, and MC4 in triode at slow_cold, led to the wider tails and switches and the resized replicas that the run above carries. Its other figures met every limit, with gain from 11.4 to 13.0 dB, S11 at -27.4 dB or better and IIP3 at -1.9 dBm or better.
