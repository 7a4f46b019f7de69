include = "signoff/algtick.limits.toml"

[[cell]]
name = "amp"
layout = "build/gds/amp.gds"
parasitics = "c"

[[cell]]
name = "squarer"

[[bench]]
name = "rneg"
deck = "benches/rneg.spice"

[[bench]]
name = "bias_line"
deck = "benches/bias_line.spice"

[[bench]]
name = "steady"
command = "$PYTHON benches/steady.py"

[[bench]]
name = "squarer"
deck = "benches/squarer.spice"

[[bench]]
name = "flow"
command = "$PYTHON benches/flow.py"
no_corners = "the flow times its own corners"

[[spec]]
name = "squarer_skew"
figure = "squarer.sq_skew_us"
min = -1.5
max = 1.5
unit = "us"
about = "Rising less falling delay"
