* shorted fixture, two sources fight over the supply so no operating point exists
.param trim_x=0 trim_y=0 phase=0
Vdd vdd 0 {supply}
Vshort vdd 0 0
Rxp vdd vxp 10k
Rxn vxp 0 10k
