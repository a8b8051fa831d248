# LNA sizing at tt

The LNA of the receiver's first cut was sized at tt by scratch runs of plain ngspice, outside signoff and outside CI, with the kit's tt models at 1.5 V and 25 C. No script of these runs is kept in the project. The exploration ran on the schematics of the core and the bias, with mix_bias given its IBL mirror, and the last four rows on the merged extractions of the drawn core and bias (build/layout/mix_core.merged.spice and build/layout/mix_bias.merged.spice of commit 2d267b6) with the LNA as its schematic. Each .ac row re-tuned Lg and Ls so that the input impedance read 50 ohm at 2.44 GHz before it was read.

## The transformer

An .ac sweep with the quad at its DC state, LO quiet, measured the admittances that the transformer sees: RFIN (the mixer's input with its routes) is 22.8 mS in parallel with 0.342 pF, and LOUT (M2L's drain, 72 fingers of 3 um) 0.4 mS with 0.128 pF. With Q of 10 coils and a 10 nH secondary, a hand model of the coupled tanks gave the largest transimpedance from M2L's drain current to RFIN over the band as below.

| Primary (nH) | k | Primary tank (pF) | Transimpedance (ohm) |
|---|---|---|---|
| 10 | 0.7 | 0.63 | 60 |
| 15 | 0.7 | 0.42 | 71 |
| 20 | 0.7 | 0.32 | 79 |
| 25 | 0.7 | 0.25 | 85 |
| 25 | 0.5 | 0.21 | 92 |

M1L's drain current into an AC short read 0.043 times the voltage at LNAIN (648 um of M1L at 1.7 mA), so about 120 ohm was needed for 14.5 dB into RFIN. The primary is therefore 25 nH, which M2L's drain and a 5 by 5 um tuning MIM tune, and a smaller cascode keeps that node's capacitance low.

## M1L

The -30 dBm column is the two-tone transient at -30 dBm tones, and the -40 dBm column the same at the row's -40 dBm. The gains are to a 20 MHz IF (2.45 GHz against a 2.43 GHz LO), from the -30 dBm transient. These runs had a 30 by 30 um blocking MIM and a 7 by 7 um tuning MIM.

| M1L | Gate MIM | Into RFIN (dB) | Receiver gain (dB) | Receiver IIP3 at -30 dBm (dBm) | Receiver IIP3 at -40 dBm (dBm) |
|---|---|---|---|---|---|
| 648 um, 3 um fingers, 2.7 uA/um | none | 12.7 | 25.0 | -10.5 | -8.2 |
| 432 um, 2 um fingers, 3.9 uA/um | none | 15.8 | 27.4 | -16.9 | -10.1 |
| 144 um, 0.6 um fingers, 12 uA/um | 0.37 pF gate to source | 14.9 | 26.7 | -14.9 | not run |

At -30 dBm the tones at RFIN are 56 mV and the readings lie 2 to 7 dB under the -40 dBm ones, so only the -40 dBm column, the row's condition, is taken. The 144 um device sits near the kit model's zero of gm3 (about 15 uA/um at 0.7 V of drain), where its own IM3 at the source coil read -59 dBc at -30 dBm, but the receiver's IIP3 was the worst of the three. With a linear 43.9 ohm and 0.342 pF load in place of the mixer, the 432 um LNA's own IM3 at RFIN read -83 dBc at -40 dBm tones, an IIP3 of its own of about +1.6 dBm. The receiver's IM3 therefore comes from the mixer's input, which the secondary drives harder than a 50 ohm source does. The 432 um device was kept, with a 28 by 28 um blocking MIM and a 5 by 5 um tuning MIM, and Lg and Ls tuned again.

## On the drawn core and bias

| Change from the first cut | S11 (dB) | Receiver gain, 2 MHz IF (dB) | Into RFIN (dB) | IIP3 (dBm) |
|---|---|---|---|---|
| none | -22.5 | 26.04 | 14.62 | -13.44 |
| tuning MIM 3 by 3 um | -22.9 | 25.93 | 14.51 | -13.41 |
| k of 0.8 | -24.5 | 25.04 | 13.61 | -12.41 |
| primary of 18 nH, tuning MIM 8 by 8 um | -25.5 | 25.09 | 13.66 | -12.61 |

These IIP3 runs took a 5 ps step. rx_iip3 now takes 10 ps and reads -13.48 dBm for the first cut, 0.04 dB lower (Bench times, among the recorded runs). Gain and IIP3 trade about one for one, and their sum stays near 12.6 dB against the 10 dB that the two rows need together. The mixer alone reads 11.65 dB and +3.3 dBm on the same blocks, a sum of 14.95 dB, so the mixer loses about 2.3 dB of it behind the transformer. The first cut keeps the primary of 25 nH, k of 0.7 and the 5 by 5 um MIM, which leaves 1.0 dB on the gain row and 1.6 dB on the IIP3 row.
