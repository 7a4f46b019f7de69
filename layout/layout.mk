DRAWN := core_mirror aux_amp pierce_amp regulator
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout

layout: $(DRAWN:%=build/gds/%.gds)

# a PCell that fails is only reported, KLayout still exits 0 and writes the file, so its log is searched
build/gds/%.gds: layout/%.py layout/draw.py
	@mkdir -p build/gds
	@rm -f $@
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r $< > build/gds/$*.log 2>&1 || { cat build/gds/$*.log; exit 1; }
	@if grep -qi error build/gds/$*.log; then cat build/gds/$*.log; rm -f $@; exit 1; fi
	@test -s $@ || { echo "KLayout wrote no $@"; exit 1; }
