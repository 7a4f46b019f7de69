* The cells of bench rneg
* amp, extracted by Magic
.subckt amp a b
.ends amp
* squarer
.subckt squarer a b
.ends squarer
