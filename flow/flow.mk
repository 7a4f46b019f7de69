.PHONY: flow

# clk_ready through the stock OpenROAD flow into build/flow, with its figures
flow:
	$(PYTHON) benches/flow.py
