# Route loads against the drawn macro

The analog top (spice/moomix.spice) that every mixer bench simulates holds the routes between the blocks and to the pins as capacitors to VSS in moomix_routes. The macro (layout/moomix_macro.tcl) now draws those routes, so each load was compared with the parasitic capacitance of the same net in the macro's C-only extraction.

The figures come from the extracted layout of commit e82a9d9, whose layout and route loads commit d646f59 holds unchanged. `make all` built and extracted the macro (build/layout/moomix_macro.spice, C only, as signoff extracts it), and `make route-loads` took the core's and the bias's own wiring (their merged extractions) off each net and read each estimate from moomix_routes. Every capacitor of a net counts, the couplings to other nets included, so the drawn route reads as a load to ground. The estimate column shows the loads as they now stand.

| Net | Estimate (fF) | Macro (fF) | Blocks (fF) | Drawn route (fF) | Estimate holds |
|---|---|---|---|---|---|
| RFIN | 60.0 | 120.9 | 94.4 | 26.4 | yes |
| TP | 30.0 | 163.0 | 143.0 | 20.0 | yes |
| TN | 30.0 | 159.4 | 143.5 | 15.8 | yes |
| LOP | 20.0 | 66.3 | 54.8 | 11.6 | yes |
| LON | 20.0 | 69.0 | 55.1 | 13.9 | yes |
| IFP | 15.0 | 229.4 | 217.8 | 11.5 | yes |
| IFN | 30.0 | 247.3 | 217.9 | 29.4 | yes |
| VB1 | 60.0 | 212.8 | 159.4 | 53.4 | yes |
| VB2 | 40.0 | 118.5 | 80.5 | 38.0 | yes |
| VBP | 55.0 | 220.4 | 171.0 | 49.3 | yes |
| VLOCM | 35.0 | 116.0 | 84.4 | 31.7 | yes |
| FC | 55.0 | 71.9 | 22.0 | 49.9 | yes |
| EN | 25.0 | 49.8 | 28.6 | 21.1 | yes |

The estimates for the RF, LO and IF nets were written before the macro was drawn. All but IFN hold the drawn route. IFN read 29.4 fF against 15 fF, because the VB1, VBP and VLOCM routes from the bias cross the top plate of its filter capacitor on metal5, about 7.6 fF each. The IFN load is now 30 fF. IFP keeps 15 fF, so the benches carry the same 18 fF imbalance as the layout, about 0.5% of the capacitance on each IF output with its filter capacitors and 0.4 pF of next stage.

moomix_routes had no load on the bias and logic nets. It now holds VB1, VB2, VBP, VLOCM, FC and EN with the loads in the table, each at or above the drawn route. VB1, VBP and FC were raised to 60, 55 and 55 fF once the RF routes grew to 6 um, because VB1 then read 53.4 fF. FC and EN include the logic block's own wiring of those nets, because the logic block has no extraction of its own here. Every bench of signoff/moomix.toml simulates the raised loads.

## Route resistance

The extraction is C only, as for the core and the bias, so no bench sees the routes' resistance. It was worked out by hand from the drawn geometry with the kit's sheet and via resistances (metal5 about 0.029 ohm a square, metal4 0.047, via3 3.4 ohm and via4 0.38 ohm a cut). Each RF pin's route (its via3 and via4 arrays at the core, 6 um of metal5 down to the ring, the via4 array there and 6 um of metal4 to the pin) comes to about 0.6 ohm for TP and TN and 0.45 ohm for RFIN, against the 15.3 ohm loss of each 10 nH coil at Q = 10. The core's VDDA feed (two stacks of 306 cuts a level and a 3 um metal5 strap) comes to about 0.5 ohm, so its tail current drops the feed by about 1 mV. A first cut of the macro had single cuts in these stacks, about 3.8 ohm in each RF route and 4 ohm in the VDDA feed. A bench copy with those resistors added, run outside CI by the macro's review, lost 1.0 dB of gain at tt, so the present routes should cost roughly 0.15 dB. That figure is an estimate scaled from that run, not a simulation of the present layout.

