# Route loads against the drawn macro

The analog top (spice/moomix.spice) that every mixer bench simulates holds the routes between the blocks and to the pins as capacitors to VSS in moomix_routes. The macro (layout/moomix_macro.tcl) now draws those routes, so each load was compared with the parasitic capacitance of the same net in the macro's C-only extraction.

The figures come from the extracted layout of commit ea5078b. `make all` built and extracted the macro (build/layout/moomix_macro.spice, C only, as signoff extracts it), and `make route-loads` took the core's and the bias's own wiring (their merged extractions) off each net and read each estimate from moomix_routes. Every capacitor of a net counts, the couplings to other nets included, so the drawn route reads as a load to ground. The estimate column shows the loads as they now stand.

| Net | Estimate (fF) | Macro (fF) | Blocks (fF) | Drawn route (fF) | Estimate holds |
|---|---|---|---|---|---|
| RFIN | 60.0 | 110.2 | 94.4 | 15.8 | yes |
| TP | 30.0 | 154.5 | 143.0 | 11.5 | yes |
| TN | 30.0 | 153.7 | 143.5 | 10.2 | yes |
| LOP | 20.0 | 66.3 | 54.8 | 11.6 | yes |
| LON | 20.0 | 69.0 | 55.1 | 13.9 | yes |
| IFP | 15.0 | 229.4 | 217.8 | 11.5 | yes |
| IFN | 30.0 | 247.1 | 217.9 | 29.3 | yes |
| VB1 | 50.0 | 209.2 | 159.4 | 49.8 | yes |
| VB2 | 40.0 | 118.5 | 80.5 | 38.0 | yes |
| VBP | 50.0 | 219.3 | 171.0 | 48.3 | yes |
| VLOCM | 35.0 | 116.0 | 84.4 | 31.7 | yes |
| FC | 50.0 | 70.9 | 22.0 | 48.9 | yes |
| EN | 25.0 | 48.8 | 28.6 | 20.1 | yes |

The estimates for the RF, LO and IF nets were written before the macro was drawn. All but IFN hold the drawn route. IFN read 29.3 fF against 15 fF, because the VB1, VBP and VLOCM routes from the bias cross the top plate of its filter capacitor on metal5, about 7.6 fF each. The IFN load is now 30 fF. IFP keeps 15 fF, so the benches carry the same 18 fF imbalance as the layout, about 2% of the capacitance on each IF output with its 0.4 pF of next stage.

moomix_routes had no load on the bias and logic nets. It now holds VB1, VB2, VBP, VLOCM, FC and EN with the loads in the table, each at or above the drawn route. FC and EN include the logic block's own wiring of those nets, because the logic block has no extraction of its own here. Every bench of signoff/moomix.toml simulates the raised loads.
