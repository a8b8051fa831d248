# IM3 slope at slow_cold

The iip3 bench was run on the schematic at slow_cold (ss, 1.42 V, -40 C) twice, with tones of -30 dBm and of -25 dBm each, and the two data files were read together by tools/iip3.py with `--second`.

```
signoff sim signoff/moomix.toml iip3 --corner slow_cold --out build/signoff/ip30
signoff sim signoff/moomix.toml iip3 --corner slow_cold --at prf1=-25 --at prf2=-25 --out build/signoff/ip25
python3 tools/iip3.py build/signoff/ip30/spec/iip3/slow_cold/iip3.dat --pin -30 \
    --f1 2.45g --f2 2.46g --f-lo 2.43g --start 100n --stop 300n \
    --second build/signoff/ip25/spec/iip3/slow_cold_prf1_-25.0_prf2_-25.0/iip3.dat -25
```

| Tones | Fundamentals (dBV, 20 and 30 MHz) | IM3 (dBV, 10 and 40 MHz) | IIP3 (dBm) |
|---|---|---|---|
| -30 dBm | -27.5, -27.5 | -91.8, -92.2 | 2.2 |
| -25 dBm | -22.5, -22.5 | -78.0, -77.4 | 2.4 |

The IM3 products rise by 2.77 dB (10 MHz) and 2.95 dB (40 MHz) for each dB of input, close to the slope of 3 of a third-order product, so the -30 dBm reading lies on the IM3 asymptote. The products cleared the numerical floor by 42 to 45 dB. The second-order products that share the IM3 bins (f2 - f1 at 10 MHz, twice the 20 MHz IF at 40 MHz) cannot be separated by this measurement, and the lower slope at 10 MHz may come from them.
