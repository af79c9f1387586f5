# rkz_lo LVS (netgen): the extracted GDS against the flow's netlist
# env: RKZ_LAYOUT (Magic's extraction), RKZ_CELLS (the kit's cell netlists),
# RKZ_NETLIST (the flow's CDL, escaped names renamed), RKZ_SETUP (the kit's netgen setup)
set layout [readnet spice $::env(RKZ_LAYOUT)]
set schem [readnet spice $::env(RKZ_CELLS)]
readnet spice $::env(RKZ_NETLIST) $schem
lvs "$layout rkz_lo" "$schem rkz_lo" $::env(RKZ_SETUP) lvs.out -json
