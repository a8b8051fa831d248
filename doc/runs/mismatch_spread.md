# Mismatch spread of gain and IIP3

The conversion gain and the IIP3 of moomix depend on how well the two phases of the Gm stage and the four switches of the quad match. CI judges both at tt, slow_cold and fast_hot without mismatch, so their spread at tt was measured once, outside CI, with 10 fixed-seed mismatch samples each.

## On the drawn core

These runs are of commit 34cd866, with the core simulated as its drawn layout's extraction with merged fingers and the bias as its schematic, and with the iip3 window at 300 to 500 ns. Each sample draws the kit's mismatch for every device, the extracted core's included, with the seeds 1 to 10.

```
signoff sim -j 3 signoff/moomix.toml gain --corner tt --samples 10 --out build/me/mc_gain
signoff sim -j 3 signoff/moomix.toml iip3 --corner tt --samples 10 --out build/me/mc_iip3
```

| Sample | Conversion gain (dB) | IIP3 (dBm) |
|---|---|---|
| 1 | 11.93 | 2.34 |
| 2 | 11.71 | 3.30 |
| 3 | 12.61 | 1.43 |
| 4 | 12.48 | 2.11 |
| 5 | 11.82 | 2.01 |
| 6 | 11.62 | 1.09 |
| 7 | 12.77 | 0.91 |
| 8 | 11.50 | 4.61 |
| 9 | 11.02 | 1.02 |
| 10 | 11.53 | 3.69 |

| Statistic | Conversion gain (dB) | IIP3 (dBm) |
|---|---|---|
| Minimum | 11.02 | 0.91 |
| Maximum | 12.77 | 4.61 |
| Mean | 11.90 | 2.25 |
| Standard deviation (n - 1) | 0.56 | 1.25 |
| Without mismatch | 11.64 | 3.37 |

Every sample meets the specification's limits (6 dB and -8 dBm) by more than 5 dB and 8 dB.

## Earlier run on the schematic

Every figure below comes from the schematic, with estimated wire loads (mix_core_wires) and the coils as lumped models. Nothing here comes from an extracted layout.

### Running it

You can run the same samples with

```
signoff sim -j 3 signoff/moomix.toml gain --corner tt --samples 10 --out build/h_cross/gain_mc
signoff sim -j 3 signoff/moomix.toml iip3 --corner tt --samples 10 --out build/h_cross/iip3_mc
```

Neither bench has a row with samples, so `--samples 10` adds a run of 10 samples beside the plain run of the conv_gain or iip3 row. Each sample turns on the kit's mismatch models (MC_MM_SWITCH=1) at the tt process and takes the seeds 1 to 10 (the default `--seed 0`), so a repeat run draws the same devices. Each sample's figure is the last line of its post log, build/h_cross/BENCH_mc/spec/BENCH/tt_sample_N/post.log. The standard deviations below are sample standard deviations (n - 1).

These runs were made on commit ce859de, exported with `git archive` into a clean folder, because the working tree already held the uncommitted bias and layout changes. The gain run took 5 min 32 s of wall time on three cores (899 CPU seconds for 11 runs), and the iip3 run 5 min 34 s (909 CPU seconds).

### Conversion gain

The gain is taken at a 2 MHz IF from the RF pin to the differential IF, with the RF at 2.44 GHz and the LO at 2.438 GHz. The RF amplitude at the pin moves with the input match of each sample, and is listed beside the gain.

| Sample | Seed | Conversion gain (dB) | RF at the pin (mV) | IF (mV) |
|---|---|---|---|---|
| 1 | 1 | 11.96 | 3.267 | 12.94 |
| 2 | 2 | 12.27 | 3.154 | 12.95 |
| 3 | 3 | 12.46 | 3.100 | 13.01 |
| 4 | 4 | 11.21 | 3.347 | 12.16 |
| 5 | 5 | 11.62 | 3.301 | 12.59 |
| 6 | 6 | 11.86 | 3.211 | 12.58 |
| 7 | 7 | 12.21 | 3.237 | 13.20 |
| 8 | 8 | 11.92 | 3.239 | 12.78 |
| 9 | 9 | 12.56 | 3.100 | 13.17 |
| 10 | 10 | 12.61 | 3.135 | 13.38 |

| Statistic | Conversion gain (dB) |
|---|---|
| Minimum | 11.21 |
| Maximum | 12.61 |
| Mean | 12.07 |
| Standard deviation | 0.44 |
| Without mismatch | 12.10 |

Every sample meets the specification's 6 dB, the lowest by 5.2 dB.

### IIP3

The tones are at -30 dBm, 2.450 and 2.460 GHz, with the LO at 2.430 GHz. The IIP3 row takes the lower of the two sides, from the IM3 product at 10 MHz and at 40 MHz.

| Sample | Seed | IIP3 (dBm) | From 10 MHz (dBm) | From 40 MHz (dBm) | IM3 at 10 MHz (dBV) | IM3 at 40 MHz (dBV) |
|---|---|---|---|---|---|---|
| 1 | 1 | 1.49 | 1.49 | 2.03 | -90.77 | -91.89 |
| 2 | 2 | 1.81 | 2.53 | 1.81 | -92.83 | -91.43 |
| 3 | 3 | 2.57 | 2.91 | 2.57 | -93.55 | -92.91 |
| 4 | 4 | 1.24 | 1.82 | 1.24 | -91.95 | -90.83 |
| 5 | 5 | 1.94 | 2.24 | 1.94 | -92.51 | -91.93 |
| 6 | 6 | 2.30 | 2.95 | 2.30 | -93.94 | -92.67 |
| 7 | 7 | 3.37 | 4.73 | 3.37 | -97.08 | -94.39 |
| 8 | 8 | 0.65 | 0.77 | 0.65 | -89.44 | -89.23 |
| 9 | 9 | 4.75 | 6.05 | 4.75 | -99.73 | -97.17 |
| 10 | 10 | 2.88 | 3.07 | 2.88 | -93.65 | -93.29 |

| Statistic | IIP3 (dBm) | From 10 MHz (dBm) | From 40 MHz (dBm) |
|---|---|---|---|
| Minimum | 0.65 | 0.77 | 0.65 |
| Maximum | 4.75 | 6.05 | 4.75 |
| Mean | 2.30 | 2.86 | 2.35 |
| Standard deviation | 1.17 | 1.55 | 1.15 |
| Without mismatch | 2.40 | 2.48 | 2.40 |

Every sample meets the specification's -8 dBm, the lowest by 8.7 dB. The fundamentals stay within 0.8 dB of each other (-28.32 to -27.50 dBV at 20 MHz), so the spread comes from the IM3 products, which move over 10 dB. The IM3 bins also hold the second-order products f2 - f1 (10 MHz) and twice the 20 MHz IF (40 MHz), which mismatch unbalances, and this measurement cannot separate them. The products cleared the numerical floor by 29 to 45 dB.
