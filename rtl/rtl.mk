# rkz_lo's Icarus bench, as the rtl bench of signoff/clocked.toml runs it
# make rtl    compile and run rtl/rkz_lo_tb.sv in build/rtl/bench; prints failures = N

.PHONY: rtl
rtl:
	@rm -rf build/rtl/bench && mkdir -p build/rtl/bench
	SIGNOFF_DIR=build/rtl/bench $(PYTHON) rtl/bench.py
