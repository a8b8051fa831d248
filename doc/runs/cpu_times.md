# Bench times

Each figure is the time from the start of a run's ngspice (or command) to the end of its post script, read from the file times of the run folders of one whole `signoff run signoff/moomix.toml` on the 8-core development machine. The core was simulated as its drawn layout's extraction with merged fingers, and the bias, the top and the sequencer's cells as schematics. Every ngspice run uses one thread, and the eight cores were busy for most of the run, so the times approximate the CPU time of each run.

| Bench | tt (s) | slow_cold (s) | fast_hot (s) |
|---|---|---|---|
| oppoint | 1 | 1 | 1 |
| oppoint, each of 10 mismatch samples at slow_cold | 1 to 3 | | |
| gain | 157 | 162 | 156 |
| s11 | 100 | 102 | 103 |
| iip3 | 187 | 174 | 165 |
| ifbw | 511 | 504 | 531 |
| power | 26 | | |
| ringdown | 18 | 28 | 21 |
| noise | 70 | 68 | 55 |
| bias_loop | 4 | 6 | 4 |
| startup | 93 | 97 | 102 |
| pdown | 843 | 788 | 808 |
| system | 437 | 427 | 349 |
| reenable | 528 | 529 | 564 |
| mismatch, each of 10 samples at tt | 114 to 147 | | |
| flow (no corner) | 186 | | |

The spec check took 1,621 s of wall time and about 128 CPU minutes. After this run, three benches were changed to shorten CI. ifbw and mismatch now take a 4 ps time step instead of 2 ps, which halved ifbw to 125 s at slow_cold in a run of its own (176.67 MHz against 176.73 MHz). The iip3 window moved from 100 to 300 ns to 300 to 500 ns, because the tail-gate filter was still settling in the earlier window, and that run now takes 144 to 159 s in runs of its own. pdown's LO bursts now start exactly on the EN edges, with no change of run time (398 to 409 s in runs of their own). On a 2-core machine the whole check would take about 65 minutes, within CI's limit but over the 30-minute aim.

## First extraction

Right after the first cut of the core was drawn (240 um tails and 60 um switches, 164 extracted devices), one gain run and one pdown run at tt were timed on Magic's extraction with one device per finger, through a scratch copy of signoff/moomix.toml. The gain run took 330 s against about 54 s on the schematic, and the pdown run (then with the LO running from the first EN fall to the end) did not finish within signoff's 30 minutes. The same gain deck, run directly in ngspice on the per-finger netlist and on the same netlist with its fingers merged, took 251 s and 72 s and read 11.72 dB and 11.66 dB. The mixer's benches have simulated the merged extraction since.

## Release run with the model

The release run of commit db863d3 (`signoff run signoff/moomix.toml --release` on a clean clone, on the 8-core development machine, with nothing else running) took 1,675 s for its spec check, the planted faults aside. The times below were read the same way, from the file times of its run folders, and the eight cores were busy for most of the run.

| Bench | tt (s) | slow_cold (s) | fast_hot (s) |
|---|---|---|---|
| model (block runs, transistor gain, model benches) | 233 | 238 | 239 |
| seqbench (block runs at tt, then Icarus) | 107 | | |
| pdown (the macro's transient, then the gate netlist's operating point) | 789 | 722 | 790 |
| bias_pdown | 2 | 2 | 1 |
| leakage, gate netlist included | 54 | 56 | 55 |
| gain | 130 | 132 | 130 |
| s11, swept from 2.2 to 2.7 GHz | 88 | 95 | 91 |
| iip3 | 225 | 225 | 227 |
| ifbw | 216 | 215 | 209 |
| system | 351 | 306 | 387 |
| reenable | 729 | 464 | 681 |
| startup | 78 | 75 | 79 |
| noise | 56 | 57 | 55 |

## Both blocks drawn

These times come from the CI script (`CI=true bash .ci/run`) on a clean clone of commit 2766505 on the 8-core development machine, with nothing else running. The core and the bias were both simulated as their merged extractions. The bench times were read from the file times of the run folders of moomix's spec check, as above, and the eight cores were busy for most of it.

| Step | Time |
|---|---|
| Whole CI script | 30 min 36 s wall, 152 CPU minutes |
| Package install, `make clean` and `make all` (both blocks drawn and extracted) | about 1 min |
| pytest, 266 tests | 127 s |
| signoff/mix_bias.toml (DRC, LVS, pex, bias_startup at three corners) | under 30 s |
| signoff/mix_core.toml (DRC, LVS, pex, core_s11 at three corners, layout fault) | under 40 s |
| signoff/moomix.toml, spec check | 1,189 s |
| signoff/moomix.toml, four planted faults with their redraws | 455 s |

| Bench | tt (s) | slow_cold (s) | fast_hot (s) |
|---|---|---|---|
| pdown | 640 | 529 | 653 |
| reenable, 10 ps step | 332 | 316 | 332 |
| model | 226 | 227 | 289 |
| system | 289 | 254 | 266 |
| iip3 | 224 | 226 | 210 |
| ifbw | 190 | 216 | 207 |
| gain | 117 | 115 | 121 |
| s11 | 93 | 83 | 75 |
| noise | 59 | 66 | 55 |
| startup | 55 | 43 | 62 |
| leakage | 44 | 42 | 50 |
| power | 22 | | |
| ringdown | 14 | 17 | 21 |
| bias_loop, bias_pdown, oppoint | 1 to 4 | 1 to 4 | 1 to 4 |
| mismatch, each of 10 samples at tt | 67 to 88 | | |
| seqbench (no corner) | 131 | | |
| flow (no corner) | 127 | | |

The re-enable run took a 4 ps step before this run and about 530 to 730 s a corner. It now takes the 10 ps step of the system bench, and its gain at tt read 11.639 dB against 11.63 dB with 4 ps. Drawing the bias added about 40% to a power run at tt, one device a finger (35 s against 25 s), which is why the mixer's benches simulate its merged extraction. The whole CI script is 36 s over its 30-minute aim. The spec check is bound by CPU time (152 CPU minutes on 8 cores), and pdown's LO bursts, at about 30 CPU minutes over its three corners, are the largest share left to shorten.

## Shorter benches

The spec check and the planted faults were shortened to leave room in CI's 30 minutes for the hard macro's configuration. Every row, corner, mismatch sample, fault and printed figure is kept, and no limit moved. A change was kept only where each figure moved by less than 0.05 dB, or 0.5% for a time, a current or a bandwidth, at tt and at the corner nearest the figure's limit.

Each run below is one bench at one corner, `signoff sim signoff/moomix.toml BENCH --corner CORNER --out build/time/BENCH_CORNER_VARIANT -j 1` under `/usr/bin/time`, and its CPU time is user plus system time. The before runs are of commit c96da02 and the after runs of commit fca8bd4, and the commit that adds this section changes only comments in the decks. Both simulate the core and the bias as their merged extractions from `make all`, with the top, the coils and the sequencer's cells as schematics. Up to three runs shared the 8-core development machine, and one run's CPU time moved by about 10% with that load. A run here took about half the time that the same run took in the CI run above, where all eight cores were busy, so compare fractions rather than seconds. You can repeat any run with the command above at the commit named.

### Changes

| Bench | Corner | Before | After | CPU before (s) | CPU after (s) |
|---|---|---|---|---|---|
| system | tt | 10 ps step limit throughout, LO from 1.0 us, RF tone from 0, end at 1.32 us | 10 ps to 100 ns and from 1.1 us, a fiftieth of the run between, LO and RF tone from 1.1 us, end at 1.3 us | 133 | 39 |
| system | slow_cold | as at tt | as at tt | 120 | 39 |
| reenable | tt | 10 ps step limit throughout, LO from 1.65 us, RF tone from 0, end at 2.01 us | 10 ps to 100 ns and from 1.78125 us, a fiftieth of the run between, LO and RF tone from 1.78125 us, end at 2 us | 190 | 41 |
| reenable | slow_cold | as at tt | as at tt | 183 | 41 |
| pdown | tt | 100 ps step limit | a fiftieth of the run (108 ns), breakpoint merge held at its 100 ps value | 303 | 265 |
| gain | tt | 4 ps | 10 ps | 68 | 35 |
| gain | slow_cold | 4 ps | 10 ps | 62 | 35 |
| model | tt | gain, quad and state blocks at 4 ps | 10 ps | 131 | 91 |
| model | slow_cold | as at tt | as at tt | 134 | 94 |
| seqbench | tt | quad and state blocks at 4 ps | 10 ps | 79 | 53 |
| iip3 | tt | 2 ps | 5 ps, resampled onto the 5 ps grid | 140 | 59 |
| iip3 | fast_hot | 2 ps | 5 ps, resampled onto the 5 ps grid | 123 | 56 |
| ifbw | tt | 4 ps | 20 ps | 112 | 47 |
| ifbw | slow_cold | 4 ps | 20 ps | 115 | 44 |
| s11 | tt | transient at 2 ps | 4 ps | 43 | 24 |
| s11 | fast_hot | transient at 2 ps | 4 ps | 44 | 23 |
| noise | tt | transient at 2 ps | 10 ps | 37 | 12 |
| noise | slow_cold | transient at 2 ps | 10 ps | 32 | 12 |

Every changed bench also ran at its third corner from the same commit, without an error and with its rows met. The before run of seqbench made its block runs from commit c96da02's model/ in a scratch copy. The s11 row itself reads the .ac sweeps, which did not change, and only the printed s11_tran_db comes from the transient.

The whole-circuit benches pause their transient with `stop` and go on with `resume`. ngspice takes the step limit afresh on each resume, and `set nostepsizelimit` lifts it from the print step to a fiftieth of the run. The clock edges before EN rises and the gain window therefore run at 10 ps and the wake-up between them at a loose step. The first 100 ns stay at 10 ps because their clock edges are what stops the run with "Timestep too small" when a bridge output drives a gate directly. With the sequencer's wire resistors removed in a scratch copy, the before reenable deck and both new decks stopped there at 46.9 ns at slow_cold, while a reenable run that was loose from the start went through. Each of these decks and pdown holds the breakpoint merge (minbreak) at its value for the old step, because ngspice derives it from the step limit. The reenable count of clocks is now rounded, because the longer vector of the three-part run left a residue of 7e-15 in count_error_clocks, which its zero limit caught.

The transistor entry of the long-resistor fault now runs startup_quad instead of conv_gain, because the start-up bench is shorter than the gain bench. On a scratch copy with tests/faults/bias_resistor.patch applied and the bias redrawn, startup_quad read 28.6% at slow_cold against its limit of 2% (1.83% at tt and 0.108% at fast_hot), and the 10 ps gain bench read 5.857 dB at tt.

### Figures

Every figure that the benches print is listed, as signoff prints it. The figures come from the extracted core and bias. The largest moves are 0.012 dB in the model bench's gains, 0.046 dB in s11_tran_db at tt, 0.23% in the IF bandwidth, 0.08% in the currents and 0.04% in the times. clock_delta_ua is the difference of two currents that each moved by under 0.02%, so it moved by 0.07 nA. ready_at_enable is a logic low of a few nV, which moved by under 1 nV.

| Bench | Figure | tt before | tt after | Other corner | Before | After |
|---|---|---|---|---|---|---|
| system | fc_at_enable | 1.4999 | 1.5 | slow_cold | 1.4198 | 1.42 |
| system | ready_at_enable | 2.2821e-09 | 2.8242e-09 | slow_cold | 2.3489e-09 | 2.6456e-09 |
| system | en_time | 1.001e-07 | 1.001e-07 | slow_cold | 1.001e-07 | 1.001e-07 |
| system | fc_time | 4.3835e-07 | 4.384e-07 | slow_cold | 4.3887e-07 | 4.39e-07 |
| system | ready_time | 1.1883e-06 | 1.1883e-06 | slow_cold | 1.1887e-06 | 1.1887e-06 |
| system | fc_release_ns | 338.25 | 338.3 | slow_cold | 338.77 | 338.9 |
| system | ready_delay_ns | 1088.2 | 1088.2 | slow_cold | 1088.6 | 1088.6 |
| system | conv_gain_db | 11.641 | 11.645 | slow_cold | 11.509 | 11.509 |
| reenable | fc_at_enable | 1.4999 | 1.5 | slow_cold | 1.4198 | 1.42 |
| reenable | ready_at_enable | 2.2821e-09 | 2.8242e-09 | slow_cold | 2.3489e-09 | 2.6456e-09 |
| reenable | en_first | 1.001e-07 | 1.001e-07 | slow_cold | 1.001e-07 | 1.001e-07 |
| reenable | en_drop | 6.001e-07 | 6.001e-07 | slow_cold | 6.001e-07 | 6.001e-07 |
| reenable | en_second | 8.001e-07 | 8.001e-07 | slow_cold | 8.001e-07 | 8.001e-07 |
| reenable | fc_first | 4.3835e-07 | 4.384e-07 | slow_cold | 4.3887e-07 | 4.39e-07 |
| reenable | fc_second | 1.1258e-06 | 1.1259e-06 | slow_cold | 1.1264e-06 | 1.1265e-06 |
| reenable | ready_second | 1.8757e-06 | 1.8758e-06 | slow_cold | 1.8762e-06 | 1.8762e-06 |
| reenable | fc_clocks_first | 11 | 11 | slow_cold | 11 | 11 |
| reenable | fc_clocks | 11 | 11 | slow_cold | 11 | 11 |
| reenable | ready_clocks | 35 | 35 | slow_cold | 35 | 35 |
| reenable | count_error_clocks | 0 | 0 | slow_cold | 0 | 0 |
| reenable | conv_gain_db | 11.643 | 11.653 | slow_cold | 11.512 | 11.522 |
| pdown | macro_i_pd_noclk_ua | 0.46457 | 0.46458 |  |  |  |
| pdown | q_pd_noclk_pc | 16.53 | 16.53 |  |  |  |
| pdown | macro_i_pd_ready_ua | 0.46488 | 0.46483 |  |  |  |
| pdown | q_pd_ready_pc | 17.11 | 17.11 |  |  |  |
| pdown | macro_i_pd_mid_ua | 0.46426 | 0.46432 |  |  |  |
| pdown | q_pd_mid_pc | 16.819 | 16.82 |  |  |  |
| pdown | clock_delta_ua | 0.0003138 | 0.0002471 |  |  |  |
| pdown | q_pd_pc | 17.11 | 17.11 |  |  |  |
| pdown | macro_i_pd_ua | 0.46488 | 0.46483 |  |  |  |
| pdown | seq_leak_na | 0.28201 | 0.28201 |  |  |  |
| pdown | i_pd_ua | 0.46516 | 0.46511 |  |  |  |
| pdown | i_pd_noclk_ua | 0.46485 | 0.46486 |  |  |  |
| pdown | i_pd_ready_ua | 0.46516 | 0.46511 |  |  |  |
| pdown | i_pd_mid_ua | 0.46454 | 0.4646 |  |  |  |
| gain | conv_gain_db | 11.646 | 11.642 | slow_cold | 11.521 | 11.518 |
| model | gm_ms | 32.466 | 32.466 | slow_cold | 28.491 | 28.491 |
| model | gm_tran_ms | 32.475 | 32.475 | slow_cold | 28.499 | 28.499 |
| model | g3_a_per_v3 | 0.25941 | 0.25941 | slow_cold | 0.078661 | 0.078661 |
| model | i_limit_ma | 4.2849 | 4.2849 | slow_cold | 4.4067 | 4.4067 |
| model | drive_1db_mv | 109.5 | 109.5 | slow_cold | 141.9 | 141.9 |
| model | delivery | 0.77527 | 0.77527 | slow_cold | 0.801 | 0.801 |
| model | commutation | 0.58694 | 0.58613 | slow_cold | 0.59254 | 0.59174 |
| model | r_if_ohm | 201.15 | 201.15 | slow_cold | 223.48 | 223.48 |
| model | f_pole_mhz | 200.13 | 200.13 | slow_cold | 166.28 | 166.28 |
| model | if_cm_v | 0.25965 | 0.25965 | slow_cold | 0.30859 | 0.30859 |
| model | i_off_na | 439.03 | 439.03 | slow_cold | 408.2 | 408.2 |
| model | i_wake_ma | 5.3068 | 5.3043 | slow_cold | 4.5292 | 4.5255 |
| model | i_ready_ma | 5.5039 | 5.502 | slow_cold | 4.7906 | 4.7895 |
| model | gm_delay_ns | 10.102 | 10.102 | slow_cold | 58.07 | 58.07 |
| model | gm_tau_ns | 83.48 | 83.48 | slow_cold | 112.8 | 112.8 |
| model | quad_delay_ns | 211.07 | 211.07 | slow_cold | 333.62 | 333.62 |
| model | quad_tau_ns | 37.837 | 37.837 | slow_cold | 107.26 | 107.26 |
| model | transistor_gain_db | 11.648 | 11.641 | slow_cold | 11.523 | 11.518 |
| model | ready_gain_db | 11.657 | 11.645 | slow_cold | 11.511 | 11.5 |
| model | settled_gain_db | 11.657 | 11.645 | slow_cold | 11.517 | 11.505 |
| model | failures | 0 | 0 | slow_cold | 0 | 0 |
| model | conv_gain_db | 11.67 | 11.658 | slow_cold | 11.533 | 11.521 |
| model | gain_error_db | 0.021793 | 0.016564 | slow_cold | 0.0098609 | 0.0032459 |
| seqbench | gm_ms | 32.466 | 32.466 |  |  |  |
| seqbench | gm_tran_ms | 32.475 | 32.475 |  |  |  |
| seqbench | g3_a_per_v3 | 0.25941 | 0.25941 |  |  |  |
| seqbench | i_limit_ma | 4.2849 | 4.2849 |  |  |  |
| seqbench | drive_1db_mv | 109.5 | 109.5 |  |  |  |
| seqbench | delivery | 0.77527 | 0.77527 |  |  |  |
| seqbench | commutation | 0.58694 | 0.58613 |  |  |  |
| seqbench | r_if_ohm | 201.15 | 201.15 |  |  |  |
| seqbench | f_pole_mhz | 200.13 | 200.13 |  |  |  |
| seqbench | if_cm_v | 0.25965 | 0.25965 |  |  |  |
| seqbench | i_off_na | 439.03 | 439.03 |  |  |  |
| seqbench | i_wake_ma | 5.3068 | 5.3043 |  |  |  |
| seqbench | i_ready_ma | 5.5039 | 5.502 |  |  |  |
| seqbench | gm_delay_ns | 10.102 | 10.102 |  |  |  |
| seqbench | gm_tau_ns | 83.48 | 83.48 |  |  |  |
| seqbench | quad_delay_ns | 211.07 | 211.07 |  |  |  |
| seqbench | quad_tau_ns | 37.837 | 37.837 |  |  |  |
| seqbench | fc_release_clocks | 11 | 11 |  |  |  |
| seqbench | ready_clocks | 35 | 35 |  |  |  |
| seqbench | fc_release_ns | 342.75 | 342.75 |  |  |  |
| seqbench | ready_ns | 1092.8 | 1092.8 |  |  |  |
| seqbench | checks | 9143 | 9143 |  |  |  |
| seqbench | failures | 0 | 0 |  |  |  |
| iip3 | iip3_low_dbm | 3.2881 | 3.2887 | fast_hot | 1.2979 | 1.295 |
| iip3 | iip3_high_dbm | 4.6175 | 4.6245 | fast_hot | 1.5708 | 1.579 |
| iip3 | iip3_dbm | 3.2881 | 3.2887 | fast_hot | 1.2979 | 1.295 |
| ifbw | if_bw_mhz | 211.86 | 211.38 | slow_cold | 176.63 | 176.38 |
| s11 | s11_db | -34.405 | -34.405 | fast_hot | -20.204 | -20.204 |
| s11 | s11_tran_db | -38.966 | -39.012 | fast_hot | -21.029 | -21.025 |
| noise | rf_noise_factor | 4.2058 | 4.2058 | slow_cold | 5.0315 | 5.0315 |
| noise | if_noise_v2hz | 2.928e-17 | 2.928e-17 | slow_cold | 3.3999e-17 | 3.3999e-17 |
| noise | source_kt | 4.1164e-21 | 4.1164e-21 | slow_cold | 3.219e-21 | 3.219e-21 |
| noise | nf_rf_db | 6.2385 | 6.2385 | slow_cold | 7.017 | 7.017 |
| noise | nf_dsb_db | 9.5315 | 9.5316 | slow_cold | 10.9 | 10.899 |

### Tried and not kept

| Bench | Change | Result |
|---|---|---|
| pdown | LO bursts started 100 ns or 50 ns before each averaging window, same phase in the window | i_pd_ua 0.465 uA became 1.171 uA and 1.512 uA at tt, because the LO's start leaves a supply transient that is still there 0.5 us later |
| pdown | average over the first 100 ns, 150 ns or 200 ns of the window | higher by 12% to 13%, 8% to 10% and 3% to 5% at tt and fast_hot, from the supply waveform of one run |
| pdown | 1 ns step limit | 282 s against 274 s with the loose step, at tt |
| iip3 | window of 300 to 400 ns | iip3_dbm 3.288 dBm became 3.067 dBm at tt, from the before run's data |
| iip3 | 4 ps without resampling | tools/iip3.py refused a repeated time point at tt |
| iip3 | 8 ps, resampled | iip3_dbm 1.298 dBm became 1.190 dBm at fast_hot |
| ifbw | window from 40 ns | if_bw_mhz 211.86 became 206.61 at tt, from the before run's data |
| mismatch | 5 ps or 8 ps | lo_feedthrough_dbm moved by 0.05 to 0.08 dB and by 0.12 to 0.13 dB in the first two samples |
| mismatch | window of 100 to 200 ns | lo_feedthrough_dbm moved by 0.13 to 0.15 dB and if_offset_mv by 8% in the second sample, from the before run's data |
| model | cubic block at 4 ps | g3_a_per_v3 rose by 4.6% at tt and 19% at slow_cold |
| startup | loose step | 32 s became 12 to 13 s a corner, but gm_error_pct moved by 9% of its value at tt (0.00024 against 0.00022) |
| leakage | loose step | 31 s became 26 s at tt, too little to keep |
| s11 | as the long-resistor fault's row | s11_db read -10.7, -9.3 and -14.9 dB, which meets its row, and only the stretch row missed |

### Effect on CI

With each bench's fraction applied to its times in the CI run above, the spec check loses about 2,950 CPU-s. The faults lose about 460 CPU-s, from the model bench (three corners), seqbench (one) and the long-resistor entry on the start-up bench. That is about 57 CPU minutes in all. Starting the RF tone with the LO gives about 230 CPU-s of it, in system and reenable. mismatch is unchanged, and pdown, at about 265 s a corner here, is now the longest run, because its LO bursts must start on the EN edges.

## The hard macro

These times come from the CI script (`CI=true /usr/bin/time -v bash .ci/run`) on a clean clone of commit 390be13 on the 8-core development machine, with a copy of shared/ beside it and nothing else running. That commit holds the macro's configuration and the shorter benches above. The mixer's benches simulate the core and the bias as their merged extractions, and the macro's row its own C-only extraction. The bench times were read from the file times of the run folders of moomix's spec check.

| Step | Time |
|---|---|
| Whole CI script | 11 min 57 s wall, 2,961 s user and 67 s system (50.5 CPU minutes) |
| `make all` (logic flow, both blocks drawn and extracted, macro assembled, checked for antennas and extracted) | 84 s wall, 97 CPU-s, timed again on the same clone |
| of which `make logic` (the OpenROAD flow) | 62 s wall, 75 CPU-s |
| of which the macro (assembly, antenna check, extraction) | 11 s wall, 11 CPU-s |
| pytest, 284 tests | 76 s |
| signoff/mix_bias.toml | under 30 s |
| signoff/mix_core.toml | under 30 s |
| signoff/moomix.toml, spec check | 303 s |
| signoff/moomix.toml, four planted faults with their redraws | 182 s |
| signoff/moomix_macro.toml (DRC 12 s, LVS 6 s, pex 6 s, LEF 1 s, spec 38 s, fault 6 s) | about 70 s |

| Bench | tt (s) | slow_cold (s) | fast_hot (s) |
|---|---|---|---|
| pdown | 245 | 230 | 231 |
| model | 83 | 88 | 86 |
| iip3 | 53 | 51 | 51 |
| ifbw | 39 | 40 | 37 |
| gain | 34 | 32 | 34 |
| reenable | 33 | 34 | 33 |
| system | 30 | 31 | 29 |
| startup | 28 | 24 | 28 |
| s11 | 21 | 21 | 24 |
| leakage | 14 | 16 | 13 |
| power | 11 | | |
| ringdown | 9 | 9 | 8 |
| noise | 8 | 8 | 8 |
| bias_loop, bias_pdown, oppoint | 0 to 2 | 0 to 2 | 0 to 2 |
| mismatch, each of 10 samples at tt | 34 to 37 | | |
| seqbench (no corner) | 51 | | |
| flow (no corner) | 56 | | |

A second run of the CI script on a clean clone of commit d646f59, which changed only documents, took 12 min 20 s wall, 3,116 s user and 71 s system (53.1 CPU minutes), with the spec check of signoff/moomix.toml at 318 s and its faults at 192 s. The macro's own row (macro_leakage at three corners) took 38 s of wall time in all, and its run folders were not kept, so it has no row in the table. The whole CI took under half of its 30-minute aim on 8 cores. Each run took less time than the same run in the earlier CI runs above, by more than the fractions of the section above predict. The cause was not measured. The runs of that section, with at most three sharing the machine, also took about half the time that CI had recorded. pdown is the longest run, and it sets the spec check's wall time.


## Receiver benches

The receiver's wake-up and power-down benches simulate moorx_system, which is moorx with the mixer's sequencer, clock gate and buffers. Each run below is one bench at tt, `signoff sim signoff/moorx.toml BENCH --corner tt --out build/time/BENCH_tt -j 1` under `/usr/bin/time`, from the worktree of branch rx-system with the decks of the commit that adds this section. The core and the bias were simulated as their merged extractions from `make all`, and the LNA, the coils and the sequencer's cells as schematics. CPU time is user plus system time. The rx_pdown run shared the 8-core development machine with one other simulation.

| Bench | CPU (s) | Figure | Value |
|---|---|---|---|
| rx_startup | 55 | gain_error_db | 0.0027 dB |
| rx_pdown | 379 | i_pd_ua | 0.474 uA |

In rx_startup, FC fell 338.4 ns and READY rose 1088.2 ns after EN. M1L's gate was 0.31 mV below its settled 0.71844 V at the FC release and 0.005 mV above it at READY, and M1L settled at 1.683 mA. The gain read 26.050 dB from 1.2 to 1.3 us and 26.048 dB from 1.3 to 1.4 us. In rx_pdown the worst supply current was 0.4737 uA, of which the LNA returned 0.014 uA through VSSL and the sequencer's gate netlist 0.28 nA, and the static leakage was 0.64 nA, of which the LNA drew 0.12 nA.

### The receiver's transistor benches

The other five receiver benches were timed the same way, one at a time at tt with `signoff sim signoff/moorx.toml BENCH --corner tt` under `/usr/bin/time` on commit 2d267b6 and its successors, while helpers' runs shared the machine. The step and window comparisons ran as plain ngspice on copies of the decks with the same netlists, the core and the bias as their merged extractions and the LNA as its schematic.

| Bench | CPU (s) | Figure | Value |
|---|---|---|---|
| rx_s11 | 5 | s11_db | -22.47 dB |
| rx_gain | 42 | conv_gain_db | 26.044 dB |
| rx_iip3, 10 ps step | 50 | iip3_dbm | -13.48 dBm |
| rx_noise | 15 | nf_dsb_db | 3.07 dB |
| rx_power | 19 | lna_power_mw | 2.572 mW |

| Bench | Run | Figure before | Figure after | Kept |
|---|---|---|---|---|
| rx_gain | 10 ps step against 5 ps | 26.044 dB | 26.072 dB | 10 ps, 0.03 dB apart |
| rx_gain | 10 ps step against 20 ps | 26.044 dB | 25.942 dB | 10 ps, because 20 ps moves the gain by 0.10 dB |
| rx_gain | window 100 to 600 ns against 20 to 520 ns | 26.044 dB | 26.122 dB | 100 to 600 ns, because the earlier window is not yet settled |
| rx_iip3 | 5 ps step against 2.5 ps | -13.441 dBm | -13.443 dBm | |
| rx_iip3 | 10 ps step against 2.5 ps | -13.480 dBm | -13.443 dBm | 10 ps, 0.04 dB apart, 43 s of CPU against 60 s |
| rx_iip3 | window 300 to 500 ns against 100 to 300 ns | -13.441 dBm | -13.756 dBm | 300 to 500 ns, as the mixer's, because the earlier window is 0.3 dB off |

### Settled window of rx_startup

The settled window of rx_startup (1.3 to 1.4 us) was checked once, outside CI, with a copy of the deck that runs to 2.1 us (`build/time/rx_startup_long.sp` through a scratch copy of signoff/moorx.toml, 147 CPU-s). The gain of every 100 ns window was read from that run with tools/gain.py.

| Window (us) | Gain (dB) |
|---|---|
| 1.2 to 1.3 | 26.0505 |
| 1.3 to 1.4 | 26.0478 |
| 1.4 to 1.5 | 26.0446 |
| 1.5 to 1.6 | 26.0436 |
| 1.6 to 1.7 | 26.0388 |
| 1.7 to 1.8 | 26.0387 |
| 1.8 to 1.9 | 26.0428 |
| 1.9 to 2.0 | 26.0429 |
| 2.0 to 2.1 | 26.0429 |

The settled window and the last one differ by 0.005 dB, and the gain wanders by 0.012 dB at most after READY, so gain_error_db is known to about 0.01 dB, 2% of its limit. M1L's mean gate voltage moved by 0.0009 mV and its drain current by 0.1 uA between the two windows. A longer run is therefore not needed.

## With the receiver's first cut

The CI script on a clean clone of commit b7631d2 (`CI=true /usr/bin/time -v bash .ci/run`, on the 8-core development machine with helpers' runs ended) exited 0 in 16 min 24 s of wall time, with 3,364 s user and 71 s system, 57.3 CPU minutes. pytest passed 309 tests in 72 s. Read from the file times of the logs, signoff/moomix.toml took 8 min 0 s with its faults, signoff/moomix_macro.toml 35 s and signoff/moorx.toml 4 min 55 s, whose longest run is rx_pdown. Every configuration ended in SIGNOFF PASS. A second run on a clean clone of commit 519a260, which changed only the gain and noise scripts' structure, exited 0 in 17 min 32 s, with 3,640 s user and 78 s system (62.0 CPU minutes), and read every receiver figure the same.
