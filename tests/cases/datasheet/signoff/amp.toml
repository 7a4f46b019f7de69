kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "amp_rneg"
figure = "amp_rneg.rneg_kohm"
min = 350
unit = "kohm"
about = "Negative resistance of the amplifier alone"
