.PHONY: datasheet

# the run folders of the last signoff run, and the name by which the docs cite that run
DATASHEET_RUNS ?= build/signoff
DATASHEET_RUN ?=
DATASHEET_OPTIONS ?=
DATASHEET_SWEEPS := build/datasheet
DATASHEET_SWEEPS_NAME ?= the runs of make datasheet on commit \
  $(shell git describe --always --abbrev=7 --dirty=' with local changes'), $(shell date -u +%F)

# the two sweeps have no row, so signoff run leaves them out. The run folders are read
# first, so that a missing curve fails before the sweeps' minutes are spent
datasheet: all
	@test -n "$(DATASHEET_RUN)" || { echo "datasheet: name the run, make datasheet DATASHEET_RUN='...'"; exit 1; }
	$(PY) tools/datasheet.py $(DATASHEET_RUNS) "$(DATASHEET_RUN)" --check $(DATASHEET_OPTIONS)
	signoff sim signoff/algtick.toml rneg_sweep --corner tt,slow_cold,fast_hot -j 1 \
	  --out $(DATASHEET_SWEEPS)/rneg_sweep
	signoff sim signoff/algtick.toml steady --corner tt --at vdd=1.1,1.3 --samples 0 -j 2 \
	  --out $(DATASHEET_SWEEPS)/steady
	$(PY) tools/datasheet.py $(DATASHEET_RUNS) "$(DATASHEET_RUN)" $(DATASHEET_OPTIONS) \
	  --sweeps $(DATASHEET_SWEEPS) --sweeps-name "$(DATASHEET_SWEEPS_NAME)"
