# rakzdemod: benches through signoff sim, the drawn core, tests, and the sign-off run.
# make bench CORNER=tt [TEMP=27] [BENCH=name]   one corner, every bench of both modes side by side (or one)
# make leak [CORNER=tt]                          both modes' offsets and their ratio
# make mc SEED=7                                 offset bench, 30 mismatch samples
# make leak-mc SEED=7                            leak bench, 10 mismatch samples at tt
# make leak-mc-clk SEED=7                        the clocked channel's leak bench, the same
# make vvp / make rtl / make flow                the LO logic: compiled for d_cosim / its Icarus bench / its flow
# make offset-shares SEED=7                      each block's share of the offset variance (schematic)
# make share                                     the bleeds' share of the side current (schematic)
# make crossings                                 each block's shortest bench at every crossing
# make layout / make pex                         draw the core (GDS, PNG) / extract it
# make gds                                       the core's GDS alone (what CI builds)
# make osdi                                      the Verilog-A model compiled (OpenVAF)
# make model [CORNER=tt]                         the model bench: block runs, parameters, card,
#                                                the model's gain and time against the transistors'
# make datasheet [DATASHEET_RUN=build/signoff]   docs/datasheet.md and its plots from a sign-off run
# make test                                      pytest, the model, the core's GDS, then signoff run on each configuration

CONFIG  := signoff/rakzdemod.toml
CORNER  ?= tt
TEMP    ?=
SEED    ?= 7
JOBS    ?= 6
BENCHES := gain demod leak offset compression cmfb startup noise bias
CLOCKED := signoff/clocked.toml
CLK_BENCHES := lodrv gain_clk demod_clk leak_clk startup_clk rtl flow
BENCH   ?= $(BENCHES) $(CLK_BENCHES)
PYTHON  ?= python3
PYTHON_KLAYOUT ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
AT      := $(if $(TEMP),--at temp=$(TEMP))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
OUT     := build/bench/$(CORNER)$(if $(TEMP),_$(TEMP))
GDS     := build/layout/rkz_core.gds
OSDI    := build/model/rakzdemod.osdi
VVP     := build/rtl/rkz_lo.vvp
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# the LO logic compiled for Icarus, for d_cosim in the clocked channel's benches
vvp $(VVP): rtl/rkz_lo.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $(VVP) rtl/rkz_lo.sv

.PHONY: vvp bench leak share mc offset-shares leak-mc leak-mc-clk crossings test pytest signoff layout gds pex osdi model datasheet

# each bench in its own run folder, side by side (JOBS at once); every
# simulation loads the model (the configuration's [spice] osdi)
bench: | $(GDS) $(OSDI) $(VVP)
	@$(MAKE) --no-print-directory -j$(JOBS) $(addprefix bench-,$(BENCH))

# the benches simulate the drawn core: its GDS is drawn first if it is not there
$(GDS):
	@$(MAKE) --no-print-directory gds

bench-%: | $(GDS) $(OSDI) $(VVP)
	@signoff sim $(if $(filter $*,$(CLK_BENCHES)),$(CLOCKED),$(CONFIG)) $* --corner $(CORNER) $(AT) --out $(OUT)/$*

leak: | $(GDS)
	signoff sim $(CONFIG) leak --corner $(CORNER) $(AT) --out $(OUT)/leak
	@$(PYTHON) -m rakz.leaksummary $(OUT)/leak/spec/leak/$(CORNER)/post.log

share:
	@for c in tt ss ff; do signoff sim $(CONFIG) share --corner $$c --schematic --out build/share/$$c | head -n 1; done

mc: | $(GDS)
	signoff sim $(CONFIG) offset --corner tt --samples 30 --seed $(SEED) --out build/mc/offset

offset-shares:
	$(PYTHON) tools/offset_shares.py --work build/shares --seed $(SEED) -j 3

# the summary runs whatever signoff sim's status: it lists every sample, a sample
# that gave no rejection with its error, and exits 1 then
leak-mc: | $(GDS)
	-signoff sim $(CONFIG) leak --corner tt --samples 10 --seed $(SEED) -j $(JOBS) --out build/mc/leak
	@$(PYTHON) -m rakz.leakmc build/mc/leak --record docs/records/leak_mc.csv

# the clocked channel's leak bench over 10 mismatch samples at tt, recorded beside the pin mode's
leak-mc-clk: | $(GDS) $(VVP)
	-signoff sim $(CLOCKED) leak_clk --corner tt --samples 10 --seed $(SEED) -j $(JOBS) --out build/mc/leak_clk
	@$(PYTHON) -m rakz.leakmc build/mc/leak_clk --bench leak_clk --record docs/records/leak_mc_clk.csv

crossings: | $(GDS)
	$(PYTHON) crossings/run.py --jobs $(JOBS)

layout: gds docs/rkz_core.png

# the three blocks, then the core that stacks and wires them, always from the
# scripts; build/layout starts empty (a block script reads a cell it finds there)
gds:
	@rm -rf build/layout && mkdir -p build/layout
	@set -e; for b in gm quad load core; do \
	  $(MAGIC) layout/rkz_$$b.tcl > build/layout/$$b.log 2>&1 || { tail -n 20 build/layout/$$b.log; exit 1; }; \
	  test -s build/layout/rkz_$$b.gds || { echo "make layout: no rkz_$$b.gds (build/layout/$$b.log)"; exit 1; }; \
	done
	@grep "^rkz_core:" build/layout/core.log

docs/rkz_core.png: gds layout/plot.py
	$(PYTHON_KLAYOUT) layout/plot.py build/layout/rkz_core.gds $@

pex: gds
	signoff extract signoff/core.toml rkz_core
	@$(PYTHON) layout/wirecap.py build/extracted/rkz_core.spice

osdi $(OSDI): model/rakzdemod.va
	@mkdir -p build/model
	openvaf model/rakzdemod.va -o $(OSDI)

# the model bench at one corner; its card is kept as build/model/card_CORNER.sp
# for the long records (tools/longrec)
model: $(OSDI) | $(GDS)
	signoff sim $(CONFIG) model --corner $(CORNER) $(AT) --out build/model/run_$(CORNER)
	@cp build/model/run_$(CORNER)/spec/model/$(CORNER)/model.card build/model/card_$(CORNER).sp
	@echo "card: build/model/card_$(CORNER).sp"

test: pytest osdi vvp gds signoff

pytest:
	$(PYTHON) -m pytest tests -q

signoff:
	@set -e; for c in $(CONFIGS); do signoff run $$c; done

include rtl/rtl.mk
include flow/flow.mk
include tools/datasheet.mk
include tools/longrec/longrec.mk
