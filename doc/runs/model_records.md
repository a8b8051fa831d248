# Model records

The real-number model was swept with the block parameters that the model bench made at each corner on the extracted core, and the transistor two-tone points were run beside it. Every figure here comes from the following commands, run on the development machine after the model's settling and saturating Gm law were last changed.

```
make model-params       # signoff sim signoff/moomix.toml model --corner tt,slow_cold,fast_hot
make model-power        # model/sweep.py power, -40 to 0 dBm a tone in 2 dB steps
make model-frequency    # model/sweep.py frequency, 1 to 500 MHz IF at -40 dBm
make transistor-iip3    # the iip3 bench at -30 dBm, and at -25 dBm with --at prf1=-25 --at prf2=-25
```

The model's Gm current limit was added afterwards. The parameters, the power sweep and the compression rows below come from `make compression` on commit 0c99811, which runs model-params and model-power again beside the transistor sweep. The frequency sweep runs at -40 dBm, where the limit moves the gain by less than 0.001 dB, and stands as it was.

The transistor levels below were read from each run's iip3.dat with the functions of tools/iip3.py over the bench's 300 to 500 ns window, with the input power of that run. The -25 dBm runs print an iip3_dbm about 5 dB low in their own table, because the bench's post line gives tools/iip3.py an input power of -30 dBm.

## Model parameters

| Parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| gm, quad frozen (mS) | 32.45 | 28.48 | 39.79 |
| g3 (A/V3) | 0.263 | 0.080 | 0.727 |
| Pin amplitude of the frozen stage's 1 dB compression (mV) | 109.6 | 142.1 | 81.9 |
| Current limit I_lim (mA) | 4.31 | 4.42 | 4.38 |
| Delivery to the quad | 0.775 | 0.801 | 0.735 |
| Commutation factor | 0.587 | 0.593 | 0.579 |
| IF resistance (ohm) | 201.1 | 223.5 | 176.9 |
| IF pole (MHz) | 200.1 | 166.3 | 245.3 |
| Off current, 0.5 us after EN falls (nA) | 436 | 405 | 435 |
| Ready current (mA) | 5.51 | 4.80 | 7.14 |
| Gm bias delay and time constant (ns) | 9.3, 84.8 | 58.0, 111.5 | 4.0, 83.5 |
| Quad bias delay and time constant (ns) | 209.6, 37.4 | 323.7, 85.2 | 140.5, 52.7 |

## Gain and IF bandwidth

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Model gain at a 2 MHz IF, -40 dBm (dB) | 11.67 | 11.53 | 12.19 |
| Transistor gain in the model bench's own run (dB) | 11.64 | 11.52 | 12.15 |
| Model gain at 500 MHz IF (dB) | 3.07 | 1.51 | 5.07 |
| Model IF -3 dB bandwidth (MHz) | 199.6 | 165.2 | 244.1 |
| Transistor IF -3 dB bandwidth, whole run before the model (MHz) | 212 | 177 | 276 |

The model's one-pole IF load gives a bandwidth 6 to 11% below the transistors'. The IF port's impedance was read with the quad frozen, and the switching quad loads the IF nodes less than a switch held on.

## Compression and IM3

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Model input 1 dB compression point (dBm) | -9.3 | -7.1 | -11.8 |
| Transistor input 1 dB compression point (dBm) | -9.6 | -7.9 | -11.1 |
| Model gain at 0 dBm, single tone (dB) | 5.21 | 6.50 | 3.92 |
| Model IIP3 from -30 dBm tones (dBm) | 2.0 | 6.5 | -1.5 |
| Model IIP3 from -10 dBm tones (dBm) | -0.2 | 1.4 | -1.5 |
| Transistor IIP3, -30 dBm tones, lower and upper (dBm) | 3.4, 4.7 | 5.5, 5.2 | 1.3, 1.6 |
| Transistor IIP3, -25 dBm tones, lower and upper (dBm) | 3.4, 4.0 | 4.6, 6.0 | 1.3, 1.3 |

At -30 dBm a tone the model's fundamental and IM3 are -28.4 and -92.4 dBV at tt, against -28.4 and -95.2 to -97.8 dBV on the transistors. The transistor points at -30 and -25 dBm give the same IIP3 within 0.9 dB, so both lie on the IM3 asymptote. The model's third-order term is that of the frozen Gm stage alone, so it leaves out the quad's nonlinearity. Its IIP3 lies 1.4 to 3.1 dB below the transistors' at tt and fast_hot and 0.5 to 1.9 dB above it at slow_cold. The current limit's lowest term is of fifth order, so it moved the model's IIP3 from -30 dBm tones by 0.3 dB at most, and the IIP3 from -10 dBm tones falls below that figure because those tones reach the limit's knee. The IIP3 in the datasheet comes from the transistors.
