# rkz_lo through OpenROAD-flow-scripts on sky130hd, as the flow bench of
# signoff/clocked.toml runs it (flow/run.py), in build/flow
# make flow       the flow to a routed GDS, its timing at both corners, DRC and LVS
# make flow-lvs   the LVS alone (Magic extraction, netgen) on what make flow left
# make docs/rkz_lo.png   the routed layout plotted (layout/plot.py)

.PHONY: flow flow-lvs
flow:
	@rm -rf build/flow && mkdir -p build/flow
	SIGNOFF_DIR=build/flow $(PYTHON) flow/run.py

flow-lvs:
	SIGNOFF_DIR=build/flow $(PYTHON) flow/run.py --lvs

# the routed layout's plot for the docs, from what make flow left
FLOW_GDS := build/flow/orfs/results/sky130hd/rkz_lo/base/6_final.gds
docs/rkz_lo.png: $(FLOW_GDS) layout/plot.py
	$(PYTHON_KLAYOUT) layout/plot.py $(FLOW_GDS) $@
