GMID_DEVICES := sg13_lv_nmos sg13_lv_pmos
GMID_TABLES := $(GMID_DEVICES:%=build/gmid/%.npz)

luts: $(GMID_TABLES)

build/gmid/%.npz: tools/gmid_sweep.py benches/measure.py | venv
	@mkdir -p build/gmid
	$(PY) tools/gmid_sweep.py $* --corner tt --temperature 27 --out $@
