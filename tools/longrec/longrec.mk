# Long records and sweeps of the Verilog-A model, outside CI (tools/longrec/longrec.py).
# Included by the Makefile; each writes docs/records/NAME.csv and docs/plots/NAME.png.
#   make respiration     8 s record, R_e moving 0.5 ohm at 0.25 Hz and 0.05 ohm at 1.25 Hz (tt card)
#   make linearity       gain against input amplitude past the 1 dB point (ss card), beside the
#                        extracted channel's ss points (linearity-transistors)
#   make carrier         gain against carrier frequency, 80 to 310 kHz (tt card)
#   make lo              gain against LO amplitude, rejection against LO second harmonic (tt card)
#   make longrec         all four, one after another
# The card is build/model/card_<corner>.sp, made by `make model CORNER=...` when it is not
# there; CARD=path names another, CARD=defaults runs the model's own defaults (the record
# says so).
# Each runs at most two ngspice runs at once.

LONGREC    := $(PYTHON) tools/longrec/longrec.py
LR_CARD     = $(if $(CARD),--card $(CARD))
LR_NEED     = $(if $(CARD),,build/model/card_$(1).sp)
LR_LIN_OUT := build/longrec/lin_ss
LR_LIN_GA  := 7m,29m,58m,87m,116m

.PHONY: longrec respiration linearity linearity-transistors carrier lo

longrec: respiration linearity carrier lo

# a corner's card, from the model bench at that corner
build/model/card_%.sp:
	$(MAKE) --no-print-directory model CORNER=$*

respiration: $(call LR_NEED,tt)
	$(LONGREC) respiration --corner tt $(LR_CARD)

# the transistor points: the gain deck with the board's generator, extracted core, ss;
# generator amplitudes for about 5, 20, 40, 60 and 80 mV peak at the pins
linearity-transistors: | $(GDS) $(OSDI)
	signoff sim tools/longrec/longrec.toml linearity --corner ss --at ga=$(LR_LIN_GA) -j 2 --out $(LR_LIN_OUT)

linearity: linearity-transistors $(call LR_NEED,ss)
	$(LONGREC) linearity --corner ss $(LR_CARD) --transistors $(LR_LIN_OUT)

carrier: $(call LR_NEED,tt)
	$(LONGREC) carrier --corner tt $(LR_CARD)

lo: $(call LR_NEED,tt)
	$(LONGREC) lo --corner tt $(LR_CARD)
