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

## The recorded run

Every figure below comes from the schematic, with estimated wire loads (mix_core_wires) and the coils as lumped models. Nothing here comes from an extracted layout.

This is a run of commit ce859de, the tree as it was before the bias and layout changes that are in progress. While it ran, the working tree already held uncommitted changes to spice/mix_bias.spice (10 lines added, 8 removed) and to several benches, so the commit was exported into a clean folder and run there. The top Makefile did not yet include make/crossings.mk, so the target was called directly.

```
git archive ce859de | tar -x -C EXPORT
cp -r crossings EXPORT/ && cp make/crossings.mk EXPORT/make/
cd EXPORT && make -f Makefile -f make/crossings.mk CROSS_BUILD=/work/main/build/crossings crossings
```

31 of the 32 runs passed. The oppoint bench failed at ss_cold_rlow, so the target ended with an error. It took 11 min 22 s of wall time and 1,662 CPU seconds on three cores.

## Results against the limits

| Figure | Bench | Limit | ss_cold_high | ff_hot_low | ss_cold_rlow | ff_hot_rhigh |
|---|---|---|---|---|---|---|
| Conversion gain, 2 MHz IF (dB) | gain | at least 6 | 12.86 | 11.54 | 11.42 | 12.99 |
| S11, 2.400 to 2.4835 GHz (dB) | s11 | at most -8 | -28.6 | -27.4 | -30.3 | -28.6 |
| IIP3, -30 dBm tones (dBm) | iip3 | at least -8 | 2.54 | 1.04 | 5.47 | -1.93 |
| Active power (mW) | power | at most 10, at tt only | 7.65 | 9.29 | 8.68 | 8.00 |
| Gm bias error 1 us after EN (%) | startup | at most 2 | 0.0016 | 0.00002 | 0.000006 | 0.0035 |
| Quad bias error 1 us after EN (%) | startup | at most 2 | 0.0010 | 0.00004 | 0.000002 | 0.019 |
| Quad common-mode error 1 us after EN (%) | startup | at most 2 | 0.0091 | 0.0015 | 0.0000002 | 0.43 |
| Bias block alone, worst start-up error of VB1, VB2, VBP, VLOCM (%) | bias_startup | at most 2 | 0.0067 | 0.0011 | 0.00007 | 0.35 |
| Bias block alone, worst restart error (%) | bias_startup | at most 2 | 0.0067 | 0.0011 | 0.00007 | 0.35 |
| Tail-current loop peaking (dB) | bias_loop | at most 1 | 0.0 | 0.0 | 0.0 | 0.0 |
| Saturation margin of M1, M2, the tails and the switches, LO quiet (mV) | oppoint | at least 0 | 111.1 | 118.0 | **-9.9, run failed** | 153.2 |

The specification's start-up rows are judged on the startup bench, which runs the whole circuit with its sequencer. The bias_startup errors are the same 2 % bound applied to the bias block alone with the core as its load. The worst IIP3 is at ff_hot_rhigh, 6.1 dB above the limit. At ss_cold_rlow the two IM3 sides differ by 2.6 dB (8.08 dBm at 10 MHz, 5.47 dBm at 40 MHz), against at most 0.6 dB at the other crossings. The active power stays under 10 mW at every crossing, although that bound applies at tt only.

The benches also print these figures, which have no limit here.

| Figure | Bench | ss_cold_high | ff_hot_low | ss_cold_rlow | ff_hot_rhigh |
|---|---|---|---|---|---|
| S11 from the transient run (dB) | s11 | -28.0 | -29.6 | -32.1 | -28.8 |
| FC release after EN (ns) | startup | 332.1 | 331.9 | 332.4 | 331.8 |
| READY after EN (ns) | startup | 1082.0 | 1081.9 | 1082.3 | 1081.8 |
| Tail-loop swing 200 ns after a 1 uA kick, against just after it (dB) | bias_loop | -70.1 | -69.9 | -75.1 | -66.8 |
| Tail headroom VDDA less SP, LO running (V) | power | 0.478 | 0.477 | 0.350 | 0.507 |
| IF common mode, LO running (V) | power | 0.292 | 0.221 | 0.292 | 0.204 |
| Bias block supply current (uA) | bias_startup | 164.8 | 240.8 | 217.4 | 171.0 |
| M1 and M2 currents (mA) | bias_startup | 1.06, 1.06 | 1.91, 2.01 | 1.24, 1.27 | 1.59, 1.63 |
| Both tails together (mA) | bias_startup | 2.37 | 2.28 | 3.04 | 1.57 |
| Power-down current of bias and core, no sequencer (uA) | bias_startup | 0.28 | 0.31 | 0.23 | 0.39 |

The specification's power-down row is judged on the pdown bench, which was not run at the crossings.

## Bias voltages

These are the operating-point voltages that oppoint prints, with the LO quiet.

| Node (figure) | ss_cold_high | ff_hot_low | ss_cold_rlow | ff_hot_rhigh |
|---|---|---|---|---|
| VB1 (vb1_v), V | 0.817 | 0.729 | 0.834 | 0.702 |
| VB2 (vb2_v), V | 0.805 | 0.711 | 0.821 | 0.685 |
| VBP (vbp_v), V | 0.350 | 0.463 | 0.155 | 0.665 |
| VLOCM (vlocm_v), V | 0.146 | 0.338 | 0.057 | 0.573 |
| SP (sp_v), V | 1.291 | 1.091 | 1.223 | 1.247 |
| IFP (ifp_v), V | 0.267 | 0.204 | 0.259 | 0.186 |

The oppoint deck stops at a negative margin before it prints the bias voltages, so at ss_cold_rlow they were read from a second ngspice run of the deck that signoff wrote for that run, with its `quit 1` removed, in a scratch folder. Its margins and currents matched the failed run to every printed digit.

## Saturation margins of the core devices

Each entry is the drain-source voltage less the saturation voltage, with the drain current, at the operating point with the LO quiet. The four switches are equal because the run has no mismatch.

| Device | ss_cold_high | ff_hot_low | ss_cold_rlow | ff_hot_rhigh |
|---|---|---|---|---|
| M1, common gate | 1487.5 mV at 1.022 mA | 1277.2 mV at 1.834 mA | 1316.7 mV at 1.198 mA | 1454.5 mV at 1.535 mA |
| M2, common source | 1498.2 mV at 1.057 mA | 1293.3 mV at 1.998 mA | 1328.2 mV at 1.266 mA | 1469.6 mV at 1.630 mA |
| MTP, tail | 111.1 mV at 1.187 mA | 118.0 mV at 1.142 mA | **-9.9 mV** at 1.518 mA | 153.2 mV at 0.787 mA |
| MTN, tail | 111.1 mV at 1.187 mA | 118.0 mV at 1.142 mA | **-9.9 mV** at 1.518 mA | 153.2 mV at 0.787 mA |
| M3 to M6, switches | 832.3 mV at 0.593 mA | 645.8 mV at 0.571 mA | 750.7 mV at 0.759 mA | 850.9 mV at 0.393 mA |

## What failed

The oppoint bench failed at ss_cold_rlow, and the saturation-margin row (at least 0 mV) is missed there at -9.9 mV. Both PMOS tails, MTP and MTN, sit 9.9 mV below saturation, so the deck ends with an error and signoff voids the run.

```
crossings: FAILED oppoint at ss_cold_rlow (exit 1), see build/crossings/ss_cold_rlow/oppoint.log
  | oppoint ss_cold_rlow: ngspice: ERROR: a core device is out of saturation; see .../run.log
  | row saturation_margin, not measured: 1 of 1 runs gave no value: at ss_cold_rlow, ngspice: ERROR: a core device is out of saturation
  ...
  | mtp_margin_mv = -9.87746
  | mtn_margin_mv = -9.87746
  | saturation_margin_mv = -9.87746
  | ERROR: a core device is out of saturation
```

The tails take Vgs(MC1) over R2, a res_high_po, so low passives raise their current. At ss_cold_rlow each tail carries 1.518 mA, against 1.187 mA at ss_cold_high, and the slow pfet_01v8 at -40 C then needs its gate at 0.155 V. At 1.42 V that leaves 0.197 V from VDDA to SP with the LO quiet. slow_cold has the same transistors, supply and temperature with high passives, and keeps 39 mV of margin in the CI results of the README. With the LO running the power bench reads 0.350 V of tail headroom at this crossing, the least of the four. Gain, S11, IIP3 and start-up still meet their limits at ss_cold_rlow.

The circuit was not changed for this run. No other bench failed, and no other figure missed its limit at any crossing.
