* The cells of bench squarer
* squarer
.subckt squarer a b
.ends squarer
