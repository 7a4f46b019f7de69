* stand-in regulator for the tests of the power-up bench: the MB branch is a current of
* 100 nA per volt on ia from vbp into sb, and RB is a plain resistor of rbias
.param rbias=2.71meg
.param sign=1

.subckt regulator xi ia vbp vcn vss
gbranch vbp sb ia vss {sign*100n}
rb sb vss {rbias}
rxi xi vss 1g
rcn vcn vss 1g
.ends
