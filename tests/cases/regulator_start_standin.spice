* stand-in regulator for the tests of the start-up bench: MB's branch is a set current from
* vbp through sb and a resistor to vss, which steps to a second value after 1 ms, and MA is a
* resistor on ia
.param branch=40n
.param late=40n

.subckt regulator xi ia vbp vcn vss
ibranch vbp sb pwl(0 {branch} 1m {branch} 1.1m {late})
rb sb vss 1meg
rma ia vss 5meg
rxi xi vss 1g
rcn vcn vss 1g
.ends
