# Route loads against the drawn macro

The analog top (spice/moomix.spice) that every mixer bench simulates holds the routes between the blocks and to the pins as capacitors to VSS in moomix_routes. The macro (layout/moomix_macro.tcl) now draws those routes, so each load was compared with the parasitic capacitance of the same net in the macro's C-only extraction.

The figures come from the extracted layout of the commit on branch bias-ibl that adds the LNA bias port IBL to mix_bias. `make layout` built and extracted the macro (build/layout/moomix_macro.spice, C only, as signoff extracts it), and `make route-loads` took the core's and the bias's own wiring (their merged extractions) off each net and read each estimate from moomix_routes. Every capacitor of a net counts, the couplings to other nets included, so the drawn route reads as a load to ground. The estimate column shows the loads as they now stand.

| Net | Estimate (fF) | Macro (fF) | Blocks (fF) | Drawn route (fF) | Estimate holds |
|---|---|---|---|---|---|
| RFIN | 60.0 | 120.9 | 94.4 | 26.4 | yes |
| TP | 30.0 | 163.0 | 143.0 | 20.0 | yes |
| TN | 30.0 | 159.4 | 143.5 | 15.8 | yes |
| LOP | 20.0 | 66.3 | 54.8 | 11.6 | yes |
| LON | 20.0 | 69.0 | 55.1 | 13.9 | yes |
| IFP | 15.0 | 229.4 | 217.8 | 11.5 | yes |
| IFN | 30.0 | 247.3 | 217.9 | 29.4 | yes |
| VB1 | 60.0 | 210.3 | 154.4 | 55.8 | yes |
| VB2 | 40.0 | 115.7 | 83.2 | 32.5 | yes |
| VBP | 55.0 | 221.9 | 171.3 | 50.6 | yes |
| VLOCM | 35.0 | 125.2 | 91.6 | 33.6 | yes |
| FC | 55.0 | 73.2 | 23.3 | 49.9 | yes |
| EN | 25.0 | 51.3 | 31.6 | 19.7 | yes |

The estimates for the RF, LO and IF nets were written before the macro was drawn. All but IFN hold the drawn route. IFN read 29.4 fF against 15 fF, because the VB1, VBP and VLOCM routes from the bias cross the top plate of its filter capacitor on metal5, about 7.6 fF each. The IFN load is now 30 fF. IFP keeps 15 fF, so the benches carry the same 18 fF imbalance as the layout, about 0.5% of the capacitance on each IF output with its filter capacitors and 0.4 pF of next stage.

moomix_routes had no load on the bias and logic nets. It now holds VB1, VB2, VBP, VLOCM, FC and EN with the loads in the table, each at or above the drawn route. VB1, VBP and FC were raised to 60, 55 and 55 fF once the RF routes grew to 6 um, because VB1 then read 53.4 fF. FC and EN include the logic block's own wiring of those nets, because the logic block has no extraction of its own here. Every bench of signoff/moomix.toml simulates the raised loads.

The IBL port made the bias's VGP row 10.16 um longer, so every bias spine moved 10.16 um east and the metal5 runs from the bias to the core grew by as much. VB1 now reads 55.8 fF (53.4 fF before) and VBP 50.6 fF. VB2 reads 5.5 fF less, because its spine now rises to 80.5 um inside the bias (RF2 stands above R2) and the macro's part of the route starts there. VLOCM's spine now ends under the logic block, and its route steps 4.5 um west before it rises. Drawn as a metal5 step with two via4 stacks, it read 35.4 fF against its 35 fF load, so the step is drawn on metal4 above the bias's SU spine and VLOCM reads 33.6 fF. IBL has no route in the macro and no load in moomix_routes.

## Route resistance

The extraction is C only, as for the core and the bias, so no bench sees the routes' resistance. It was worked out by hand from the drawn geometry with the kit's sheet and via resistances (metal5 about 0.029 ohm a square, metal4 0.047, via3 3.4 ohm and via4 0.38 ohm a cut). Each RF pin's route (its via3 and via4 arrays at the core, 6 um of metal5 down to the ring, the via4 array there and 6 um of metal4 to the pin) comes to about 0.6 ohm for TP and TN and 0.45 ohm for RFIN, against the 15.3 ohm loss of each 10 nH coil at Q = 10. The core's VDDA feed (two stacks of 306 cuts a level and a 3 um metal5 strap) comes to about 0.5 ohm, so its tail current drops the feed by about 1 mV. A first cut of the macro had single cuts in these stacks, about 3.8 ohm in each RF route and 4 ohm in the VDDA feed. A bench copy with those resistors added, run outside CI by the macro's review, lost 1.0 dB of gain at tt, so the present routes should cost roughly 0.15 dB. That figure is an estimate scaled from that run, not a simulation of the present layout.

