* algtick analog core with its clock gate

.subckt algtick_core vdd vss vss_xo xi xo iref ready clk clk_sq

* crystal amplifier and its gate bias
xamp xi xo vss_xo vss vdd vbs xo pierce_amp

* amplitude regulator and the core current source
xreg xi ia vbp vcn vss regulator
xmirror vdd vbp ia xo vcp vcas vx iaux core_mirror
xaux vdd vss vx vcas iaux aux_amp

* bias from the reference current, with the regulator's start-up sink on vbp
xbias vdd vss iref vcn vcp vbp isq vbs bias_splitter

* clock squarer and gate
xsquarer vdd vss xi xo isq clk_sq squarer
xgate clk clk_sq ready vdd vss sg13g2_and2_1

.ends algtick_core
