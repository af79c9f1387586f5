# rkz_core layout

`make layout` draws the core from four Magic Tcl scripts on the kit's device
generators (no router) into build/layout/ and writes docs/rkz_core.png
(`layout/plot.py`); `make gds` draws the GDS alone; `make pex` extracts it through
`signoff extract signoff/core.toml rkz_core` (Magic, C only, netgen's match) and
prints its wiring capacitance (`layout/wirecap.py`). Each script's header gives its
floorplan and prints its ports' positions as it runs; the sizes are Tcl variables
at the top, taken from the cells.

| script | block | drawing |
|---|---|---|
| `rkz_gm.tcl` | input pair, R_DEG, sinks | pair and sinks each ABBA (each device two halves), dummies at the ends; R_DEG two equal units side by side between them; VSS rail along the bottom |
| `rkz_quad.tcl` | stacked switch quad | each layer one row, units interleaved 1 2 3 4 4 3 2 1, a dummy finger at each end; met2 buses of each pair mirror images with VSS shields between them |
| `rkz_load.tcl` | R_L, bleeds, R_CM, C_F | bleeds dummy A B B A dummy; R_L and R_CM as equal stripes, dummy A1 B1 B2 A2 dummy, over an n-well on VDD (their body); the two MIMs side by side |
| `rkz_core.tcl` | the core | gm, quad and load stacked on one axis, joined by mirror-image met2 wires; every port and the inner nets IDP IDN X Y SP SN labelled in the top cell |

Sign-off: `signoff run signoff/core.toml` (DRC in the kit's KLayout deck and Magic's
full rules, LVS, C extraction, and the row core_gain on the extracted core). The
core's size and wiring capacitance are that run's figures rkz_core.area_um2 and
rkz_core.wiring_fF.
