# rakzdemod: benches through signoff sim, tests, and the sign-off run.
# make bench CORNER=tt [TEMP=27] [BENCH=name]   one corner, all benches or one
# make leak [CORNER=tt]                          both modes' offsets and their ratio
# make mc SEED=7                                 offset bench, 30 mismatch samples
# make test                                      pytest, then signoff run on each configuration

CONFIG  := signoff/rakzdemod.toml
CORNER  ?= tt
TEMP    ?=
SEED    ?= 7
BENCHES := gain demod leak offset compression cmfb startup noise bias
BENCH   ?= $(BENCHES)
PYTHON  ?= python3
AT      := $(if $(TEMP),--at temp=$(TEMP))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: bench leak mc test pytest signoff layout pex model datasheet

bench:
	@set -e; for b in $(BENCH); do signoff sim $(CONFIG) $$b --corner $(CORNER) $(AT); done

leak:
	signoff sim $(CONFIG) leak --corner $(CORNER) $(AT)
	@$(PYTHON) -m rakz.leaksummary build/signoff/rakzdemod.sim.leak/spec/leak/$(CORNER)/post.log

mc:
	signoff sim $(CONFIG) offset --corner tt --samples 30 --seed $(SEED)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest tests -q

signoff:
	@set -e; for c in $(CONFIGS); do signoff run $$c; done

layout pex model datasheet:
	@echo "make $@: not built yet"; exit 1
