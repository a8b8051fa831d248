# Measurement scripts

The benches write their data with ngspice `wrdata` and a script in this folder turns it into figures. Every script prints its figures on stdout as `name = number`, reports progress on stderr, and exits with status 1 when anything fails, so a missing file or an unreadable value never becomes a figure. Run a script from the project root. When signoff runs it as a bench's `post`, a relative file name is taken inside `$SIGNOFF_DIR`, so the deck and the script can both use a bare name such as `gain.txt`.

## Writing data from a deck

Write every file with a single scale and a header of vector names:

```
set wr_singlescale
set wr_vecnames
wrdata gain.txt v(rfin) v(ifp) v(ifn)
```

ngspice 45 writes a complex .ac vector as two columns (real, then imaginary) with the name repeated, and the reader joins them into one complex vector. The first column must be `time` for a transient and `frequency` for an .ac sweep, and it must increase on every row. A column can be named as written (`v(ifp)`, quoted in a shell) or by the bare name inside `v()` or `i()` (`ifp`, `vgm1`).

## Tones

`spectrum.py` resamples the transient by linear interpolation onto a uniform grid over a whole number of periods of the base frequency, which is the greatest common divisor of the tones present, and takes an FFT. A tone is refused when it is less than 20 dB above the numerical floor. The floor is the median of the 32 bins nearest the tone that hold no mixing product of the RF tones up to third order with any LO harmonic. The window is cut down to whole base periods from its start, and it is refused when it holds less than one period or reaches outside the data.

Linear interpolation loses about (2 pi f dt)^2 / 12 of a tone's amplitude, so cap the simulator's step near 5 ps (`tran 2p 620n 0 5p`) for 2.44 GHz tones. That keeps the RF reading within 0.01 dB.

## Scripts

| Script | Command | Columns | Figures |
|---|---|---|---|
| gain.py | `python3 tools/gain.py gain.txt --f-rf 2.44g --f-lo 2.438g --start 100n --stop 600n` | `--rf rfin --pos ifp --neg ifn` (defaults) | conv_gain_db |
| iip3.py | `python3 tools/iip3.py iip3.txt --pin -30 --f1 2.45g --f2 2.46g --f-lo 2.43g --start 50n --stop 150n` | `--pos ifp --neg ifn` | iip3_dbm, iip3_low_dbm, iip3_high_dbm |
| s11.py | `python3 tools/s11.py s11_a.txt s11_b.txt` | `--node rfin`, and `--source NODE` or `--vs 1` | s11_db |
| ifbw.py | `python3 tools/ifbw.py --table ifbw.txt` | `if_hz amplitude` | if_bw_mhz |
| settle.py | `python3 tools/settle.py startup.txt --enable 100n --group gm_error_pct vgm1 vgm2` | any | one `LABEL_error_pct` per signal and one figure per group |
| tone.py | `python3 tools/tone.py FILE --signal ifp --minus ifn --freq 2meg --start 100n --stop 600n` | any | amplitude, phase_deg, margin_db |
| wrdata.py | `python3 tools/wrdata.py FILE...` | any | a summary line a file |
| with_sequencer.py | `python3 tools/with_sequencer.py benches/pdown.sp --add i_pd_ua:ua` | the deck's figures | the deck's figures, each added one with the sequencer's current, macro_FIGURE and seq_leak_na |
| gates_spice.py | `python3 tools/gates_spice.py GATES.json GATES.spice --top mix_seq --name mix_seq_gates --kit KIT.spice` | Yosys JSON | the gate netlist as a SPICE subcircuit of kit cells |
| cdl_spice.py | `python3 tools/cdl_spice.py 6_final.cdl mix_logic.spice --kit KIT.spice --top mix_logic --ports clk en fc ready VDD VSS` | the flow's CDL netlist | the logic block's LVS netlist as a SPICE subcircuit of kit cells |
| datasheet_plots.py | `make plots` | a run's folders | the datasheet's PNG plots |
| compression.py | `python3 tools/compression.py build/curves/compression --csv build/curves/compression.csv` | a `signoff sim` sweep of prf1 on the gain bench | p1db_dbm_CORNER, model_p1db_dbm_CORNER |
| lo_drive.py | `python3 tools/lo_drive.py build/curves/lo_drive --csv build/curves/lo_drive.csv` | a `signoff sim` sweep of lo_amp on the gain bench | gain_db_CORNER_MVmv |
| power_corners.py | `python3 tools/power_corners.py build/curves/power` | a `signoff sim` run of the power bench | p_active_mw_CORNER |

Numbers take SPICE suffixes (`2.44g`, `100n`, `1meg`), so `m` means milli.

### gain.py

The gain is 20 log10 of the differential IF amplitude at |f_RF - f_LO| over the RF pin amplitude at f_RF, both taken over the same window.

### iip3.py

`--pin` is the available power of the 50 ohm source per tone, in dBm. Each IM3 product is paired with its neighbouring fundamental at the IF (2 f1 - f2 with f1, 2 f2 - f1 with f2), each side gives P_in + (P_fund - P_IM3) / 2, and iip3_dbm is the lower of the two. Add `--second FILE PIN` with a run at another input power to print im3_slope_low and im3_slope_high, which should read 3.

With the bench's frequencies the IM3 products at 10 and 40 MHz share their bins with second-order products (f2 - f1 at 10 MHz, and twice the 20 MHz IF at 40 MHz). A double-balanced output rejects both, but an imbalance adds them to the IM3 reading, so compare the two sides when they differ.

### s11.py

The source has EMF VS behind 50 ohm into `rfin`, so the pin sees VS Zin / (Zin + 50) and S11 = 2 v(rfin) / VS - 1. Give VS as a column (`--source`, the node between the source and its 50 ohm) or as the source's ac amplitude (`--vs`, default 1). s11_db is the largest |S11| over 2.400 to 2.4835 GHz in every file, with the band edges interpolated, and the sweep must cover the band. `--tran FILE --f-rf 2.44g --f-lo ... --start ... --stop ...` adds s11_tran_db from a transient, taking the source tone from `--tran-source` (default `rfsrc`).

### ifbw.py

The table has a header `if_hz amplitude` and one row a step in increasing IF. The first row is the reference. The script finds the first row 3 dB or more below it and interpolates the crossing with dB linear in log f between that row and the one before. It fails when no row falls 3 dB. For one transient a step, use `--step IF_HZ FILE` for each step with `--start`, `--stop` and `--f-rf` (LO below RF unless `--lo-above`). `--rf rfin` then divides each IF amplitude by the RF pin tone.

### settle.py

The check time is `--after` (default 1 us) after enable, and the final value is the time average over the last `--final` (default 0.5 us) of the run. Give the enable time with `--enable` or let the script find the first rise of `--enable-column`. Each signal prints its signed error in percent of its final value, under a label given as `label=column` or made from the column name. Each group prints the largest magnitude of its signals. The script fails when the check time falls inside the final window or a final value is zero.

### with_sequencer.py

pdown runs under this script as a command bench, because the sequencer's gate netlist (about 420 transistors) would make its transient several times slower. The script inlines the deck's project includes, fills in `$ROOT`, runs it through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, then runs benches/seq_gates.sp, an operating point of the gate netlist with EN and the clock low, the same way. Each figure named by `--add` is printed as the macro's value plus the gate netlist's current in that figure's unit (`ua` or `na`), and the macro's own value stays printed as `macro_FIGURE`. A missing figure, an ngspice error line or a failed run stops the script with status 1.

### gates_spice.py

The script reads the Yosys JSON netlist of the sequencer (make seq-gates) and writes one subcircuit that instantiates the kit cells with the pin order of the kit's own SPICE subcircuits, VPWR and VPB on VDD and VGND and VNB on VSS. It fails on a cell that the kit file lacks, a pin left unconnected, or a garbled file.

### cdl_spice.py

`make logic` runs this script on the CDL netlist that OpenROAD's write_cdl writes at the end of the logic block's flow. The script keeps the X line of every cell whose kit subcircuit holds a device, leaves out the tap and fill cells, and writes the ports in the order given, which must be the CDL's ports. Net and instance names are made SPICE-safe (`xseq.count\[3\]` becomes `xseq_count_3`), and an instance whose name does not begin with x gets one. The script fails on a cell that the kit file lacks, a cell with the wrong number of nodes, two names that become one, or a garbled file.

### compression.py, lo_drive.py and power_corners.py

These read the folders of a `signoff sim` run (its `--out` folder) and write a CSV and, with `--record`, a markdown record that names the command, the commit and whether each cell was simulated from its extracted layout or as its schematic, as the run's cells.spice says. A swept point's folder is named CORNER_PARAMETER_VALUE (`slow_cold_prf1_-10.0`), and a folder of any other name, a corner with fewer than two points or a missing file stops the script. gain_sweep.py holds the reading that the first two share. Each point's gain is measured as gain.py measures it, with the 2nd and 3rd harmonics of the IF and the drift of the IF common mode over the window beside it.

compression.py finds the input power at which the gain falls 1 dB below its value at -40 dBm, interpolated linearly in dB between the two points around the crossing. A sweep that never falls 1 dB fails, because the point is never extrapolated. `--model CORNER=CSV` adds the model's point from a `model/sweep.py power` table.

### ngspice.py

The shared runner of the command benches: a deck of a title, the corner's header and netlist and the bench's lines, run with one thread, refused on any error line, and its `name = number` lines returned.

## Tests

Run `python3 -m pytest -q tests` from the project root. The tests build signals with known answers on non-uniform time steps and check each figure tightly enough to catch a 6 dB or sign error. The ngspice tests run small decks from tests/cases/ in a few seconds, and they fail when ngspice is missing.
