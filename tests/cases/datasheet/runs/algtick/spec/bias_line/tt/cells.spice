* The cells of bench bias_line
* amp, extracted by Magic
.subckt amp a b
.ends amp
* squarer
.subckt squarer a b
.ends squarer
