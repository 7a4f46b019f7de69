# made-up limits for the datasheet generator's tests
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.1
temp = 0

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.3
temp = 70

[[spec]]
name = "rneg"
figure = "rneg.rneg_kohm"
min = 350
unit = "kohm"
about = "Negative resistance at start-up"

[[spec]]
name = "bias_line"
figure = "bias_line.line_pct"
max = 2
unit = "%"
about = "Line sensitivity of the core current"

[[spec]]
name = "duty"
figure = "steady.duty_pct"
min = 40
max = 60
unit = "%"
about = "Clock duty cycle"

[[spec]]
name = "duty_mismatch"
figure = "steady.duty_pct"
min = 40
max = 60
samples = 3
unit = "%"
about = "Clock duty cycle under mismatch"

[[spec]]
name = "supply_current"
figure = "steady.idd_ua"
max = 1.0
unit = "uA"
corners = ["tt"]
reason = "typical only"
about = "Steady supply current"

[[spec]]
name = "ready_time"
figure = "startup.ready_s"
max = 1.0
unit = "s"
about = "Time to clock-ready (model)"

[[spec]]
name = "pulling"
figure = "pulling.supply_pulling_ppm"
max = 1
stretch = true
unit = "ppm"
about = "Frequency pulling over the supply range (stretch)"

[[spec]]
name = "flow_setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow times its own corners"
about = "Worst setup slack"
