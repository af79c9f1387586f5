# make datasheet: docs/datasheet.md, docs/summary.md and the plots docs/plots/leak.png and
# docs/plots/startup.png, from a finished sign-off run (make test, or signoff run on each
# configuration in signoff/; its folders build/signoff/rakzdemod and build/signoff/core) and
# the records in docs/records/. Included by the Makefile; DATASHEET_RUN names another run.
DATASHEET_RUN ?= build/signoff

datasheet:
	$(PYTHON) tools/datasheet.py --signoff $(DATASHEET_RUN)
