* garbled fixture, an expression without its closing parenthesis
.param trim_x=0 trim_y=0 phase=0
Vdd vdd 0 {supply}
Rxp vdd vxp {10k*(1+trim_x}
Rxn vxp 0 10k
