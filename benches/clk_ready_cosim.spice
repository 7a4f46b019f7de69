* clk_ready in Icarus through d_cosim, behind threshold and drive bridges
* the deck that includes this file defines the models clk_ready_vvp8 and clk_ready_vvp8192,
* because only the deck knows where the build lies

.subckt clk_ready_count8 clk_sq rst_n ready vdd vss
aadc [clk_sq rst_n] [clk_sq_d rst_n_d] clk_ready_threshold
adut [clk_sq_d rst_n_d] [ready_d] clk_ready_vvp8
adac [ready_d] [ready] clk_ready_drive
.ends clk_ready_count8

.subckt clk_ready_count8192 clk_sq rst_n ready vdd vss
aadc [clk_sq rst_n] [clk_sq_d rst_n_d] clk_ready_threshold
adut [clk_sq_d rst_n_d] [ready_d] clk_ready_vvp8192
adac [ready_d] [ready] clk_ready_drive
.ends clk_ready_count8192

* one threshold at mid-supply: a band between two would turn a slow edge into 0, X, 1, which
* Verilog counts as two rising edges
.model clk_ready_threshold adc_bridge in_low={vdd/2} in_high={vdd/2}
.model clk_ready_drive dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
