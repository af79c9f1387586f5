# Long records and sweeps of the Verilog-A model, outside CI (tools/longrec/longrec.py).
# Included by the Makefile; each writes docs/records/NAME.csv and docs/plots/NAME.png.
#   make respiration     8 s record, R_e moving 0.5 ohm at 0.25 Hz and 0.05 ohm at 1.25 Hz (tt card)
#   make linearity       gain against input amplitude past the 1 dB point (ss card), beside the
#                        extracted channel's ss points (linearity-transistors)
#   make carrier         gain against carrier frequency, 80 to 310 kHz (tt card)
#   make lo              gain against LO amplitude, rejection against LO second harmonic (tt card)
#   make longrec         all four, one after another
# The card is build/model/card_<corner>.sp (make model CORNER=...); a missing card fails.
# CARD=path names another, CARD=defaults runs the model's own defaults (the record says so).
# Each runs at most two ngspice runs at once.

LONGREC    := $(PYTHON) tools/longrec/longrec.py
LR_CARD     = $(if $(CARD),--card $(CARD))
LR_LIN_OUT := build/longrec/lin_ss
LR_LIN_GA  := 7m,29m,58m,87m,116m

.PHONY: longrec respiration linearity linearity-transistors carrier lo

longrec: respiration linearity carrier lo

respiration:
	$(LONGREC) respiration --corner tt $(LR_CARD)

# the transistor points: the gain deck with the board's generator, extracted core, ss;
# generator amplitudes for about 5, 20, 40, 60 and 80 mV peak at the pins
linearity-transistors: | $(GDS) $(OSDI)
	signoff sim tools/longrec/longrec.toml linearity --corner ss --at ga=$(LR_LIN_GA) -j 2 --out $(LR_LIN_OUT)

linearity: linearity-transistors
	$(LONGREC) linearity --corner ss $(LR_CARD) --transistors $(LR_LIN_OUT)

carrier:
	$(LONGREC) carrier --corner tt $(LR_CARD)

lo:
	$(LONGREC) lo --corner tt $(LR_CARD)
