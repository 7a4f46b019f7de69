LAYOUT_PNGS := $(DRAWN:%=doc/layout/%.png)

.PHONY: layout-png

layout-png: $(LAYOUT_PNGS)

$(LAYOUT_PNGS): doc/layout/%.png: build/gds/%.gds tools/layout_png.py | venv
	$(PY) tools/layout_png.py $< $@
