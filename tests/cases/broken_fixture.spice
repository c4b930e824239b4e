* broken fixture, an instance of a cell that does not exist
.param trim_x=0 trim_y=0 phase=0
Vdd vdd 0 {supply}
Xxp vxp 0 vdd no_such_cell
