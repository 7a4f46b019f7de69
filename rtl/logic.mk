LOGIC_COUNTS := 8 8192

logic: $(LOGIC_COUNTS:%=build/logic/clk_ready_%.vvp)

# co-simulation builds for ngspice's d_cosim; COUNT = 8 serves the steady bench
build/logic/clk_ready_%.vvp: rtl/clk_ready.sv
	@mkdir -p build/logic
	iverilog -g2012 -P clk_ready.COUNT=$* -o $@ $<
